"""Figures of the release bench: stress over the run, and the output beyond its rails after the release."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import burst_measure  # noqa: E402
import rawfile  # noqa: E402
import spice_netlist  # noqa: E402
from burst_measure import ENABLES, MeasureError, vector  # noqa: E402


def release_time(vectors, vdd):
    """Time at which the last enable falls; every enable must be low from then on."""
    edges = burst_measure.enable_edges(vectors, vdd)
    if not any(up for _, _, up in edges):
        raise MeasureError("no enable ever rises")
    for name in ENABLES:
        if vector(vectors, name)[-1] > vdd / 2:
            raise MeasureError(f"{name} is still on at the end of the run")
    return max(when for when, _, up in edges if not up)


def after(vectors, start):
    mask = vector(vectors, "time") >= start
    return {name: values[mask] for name, values in vectors.items()}


def release_figures(vectors, devices, vdd):
    released = release_time(vectors, vdd)
    tail = after(vectors, released)
    if len(tail["time"]) < 2:
        raise MeasureError("the run ends at the release")
    out, vhigh = vector(tail, "out"), vector(tail, "vhigh")
    figures = {
        "release_ns": released * 1e9,
        "out_above_high_v": float(np.max(out - vhigh)),
        "out_below_low_v": float(np.max(-out)),
    }
    figures.update(burst_measure.stress_figures(vectors, devices, burst_measure.DIODES))
    for name, value in burst_measure.stress_figures(tail, devices).items():
        figures[name[:-len("_v")] + "_after_v"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.vdd is None:
        raise MeasureError("supply value missing (SIGNOFF_VDD)")
    folder = Path(args.dir)
    vectors = rawfile.read(folder / "release.raw")
    devices = burst_measure.pulser_devices(folder)
    figures = release_figures(vectors, devices, args.vdd)
    figures.update(burst_measure.run_cost(folder / "run.log"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, rawfile.RawError, spice_netlist.NetlistError, OSError) as error:
        print(f"release_measure: {error}", file=sys.stderr)
        sys.exit(1)

"""Figures of the startup bench, from its rawfiles (one per ramp case) and its netlist.

Each case is a rawfile startup_<case>.raw in the bench folder. Printed, worst
over the cases and then for each case:
  lv_stress_v   largest voltage between two terminals of a 1.8 V device, bulk included
  hv_vgs_v      largest gate-source voltage of a g5v0d10v5 device
  settle_us     from the moment the last of vhigh, vmid and vdd has reached its
                final value (within 1%) until every bias rail stays within 50 mV
                of its final value; 0 if the bias rails had settled by then
and, against the designed operating point (bias_op.raw, every rail at its final value):
  rail_error_v       largest distance of a bias rail at the end of a case from its designed value
  clamp_offset_min_v, clamp_offset_max_v
                     the four clamp offsets (Vc) at the end of every case, least and largest
  reference_min_v    least voltage across the reference resistor R0 (I1 R0) at the end of a case,
                     which is near zero if the reference never starts; reference_op_v is its design
and, for each deep n-well tie source (a vector i(vtie_NAME), or i(v.PATH.vtie_NAME)
inside a subcircuit), its largest absolute current over every case as tie_NAME_ua.

A final value is the value at the end of the run, so a signal counts as settled
only once it has stayed in its band for SETTLE_HOLD_S before the end: the run
must go on that long after the last bias rail settles.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import burst_measure  # noqa: E402
import rawfile  # noqa: E402
import spice_netlist  # noqa: E402
from burst_measure import BIAS_RAILS, MeasureError, vector  # noqa: E402

SUPPLIES = ("vhigh", "vmid", "vdd")
SUPPLY_TOLERANCE = 0.01      # of the final value
BIAS_TOLERANCE_V = 0.05
SETTLE_HOLD_S = 5e-6         # a band held for less than this before the end is not settled
CASE_FILE = re.compile(r"^startup_(?P<case>.+)\.raw$")
REFERENCE = "xdut.xbias.s1"
# each clamp rail's reference rail and the sign that makes its offset positive
CLAMPS = {"clamp_high": ("vhigh", -1), "clamp_low": (None, 1), "clamp_sink": ("vmid", 1),
          "clamp_source": ("vmid", -1)}
TIE = re.compile(r"^i\((?:v\.(?P<path>[^()]+)\.)?vtie_(?P<name>[^().]+)\)$")


def settle_instant(time, values, tolerance):
    """Start of the final stretch in which values stay within tolerance of their last value.

    None if that stretch is shorter than SETTLE_HOLD_S."""
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        when = time[0]
    else:
        i = outside[-1]                      # the last sample out of band; i + 1 is in it
        edge = final + tolerance if values[i] > final else final - tolerance
        fraction = (edge - values[i]) / (values[i + 1] - values[i])
        when = time[i] + fraction * (time[i + 1] - time[i])
    if time[-1] - when < SETTLE_HOLD_S:
        return None
    return float(when)


def settle_figure(vectors):
    """Settling time of the bias rails after the supplies, in seconds."""
    time = vector(vectors, "time")
    supplies = []
    for name in SUPPLIES:
        values = vector(vectors, name)
        when = settle_instant(time, values, SUPPLY_TOLERANCE * abs(values[-1]))
        if when is None:
            raise MeasureError(f"rail {name} never settles within the run "
                               f"(1% band held {SETTLE_HOLD_S * 1e6:g} us before the end)")
        supplies.append(when)
    rails = []
    for rail in BIAS_RAILS:
        when = settle_instant(time, vector(vectors, f"xdut.{rail}"), BIAS_TOLERANCE_V)
        if when is None:
            raise MeasureError(f"bias rail {rail} has not settled by the end of the run "
                               f"(50 mV band held {SETTLE_HOLD_S * 1e6:g} us before the end)")
        rails.append(when)
    return max(0.0, max(rails) - max(supplies))


def end_values(vectors):
    """Each bias rail, the four clamp offsets and the reference voltage at the last time point."""
    values = {rail: float(vector(vectors, f"xdut.{rail}")[-1]) for rail in BIAS_RAILS}
    offsets = {}
    for clamp, (reference, sign) in CLAMPS.items():
        base = float(vector(vectors, reference)[-1]) if reference else 0.0
        offsets[clamp] = sign * (values[clamp] - base)
    return values, offsets, float(vector(vectors, REFERENCE)[-1])


def tie_currents(vectors):
    """Largest absolute current of each deep n-well tie source, in A."""
    currents = {}
    for name, values in vectors.items():
        match = TIE.match(name)
        if match:
            path = match["path"]
            label = f"{path.replace('.', '_')}_{match['name']}" if path else match["name"]
            currents[label] = float(np.max(np.abs(values)))
    return currents


def case_files(folder):
    files = {}
    for path in sorted(Path(folder).glob("startup_*.raw")):
        match = CASE_FILE.match(path.name)
        case = re.sub(r"[^a-z0-9_]", "_", match["case"].lower())
        if case in files:
            raise MeasureError(f"cases {files[case].name} and {path.name} share the name {case}")
        files[case] = path
    if not files:
        raise MeasureError(f"no startup_<case>.raw in {folder}")
    return files


def startup_figures(cases, devices, designed=None):
    """cases: (case name, vectors) pairs, read one at a time; designed: the vectors of the
    designed operating point, or None. Worst figures first, then each case's, then the tie
    currents."""
    worst = {"lv_stress_v": 0.0, "hv_vgs_v": 0.0, "settle_us": 0.0}
    least = {}
    if designed is not None:
        design_rails, _, design_reference = end_values(designed)
        worst.update({"rail_error_v": 0.0, "clamp_offset_max_v": 0.0})
        least = {"clamp_offset_min_v": float("inf"), "reference_min_v": float("inf")}
    each = {}
    ties = {}
    for case, vectors in cases:
        stress = burst_measure.stress_figures(vectors, devices)
        figures = {"lv_stress_v": stress["lv_stress_v"], "hv_vgs_v": stress["hv_vgs_v"],
                   "settle_us": settle_figure(vectors) * 1e6}
        if designed is not None:
            rails, offsets, reference = end_values(vectors)
            figures["rail_error_v"] = max(abs(rails[r] - design_rails[r]) for r in BIAS_RAILS)
            figures["reference_v"] = reference
            worst["clamp_offset_max_v"] = max(worst["clamp_offset_max_v"], max(offsets.values()))
            least["clamp_offset_min_v"] = min(least["clamp_offset_min_v"], min(offsets.values()))
            least["reference_min_v"] = min(least["reference_min_v"], reference)
        for name, value in figures.items():
            if name in worst:
                worst[name] = max(worst[name], value)
            stem, unit = name.rsplit("_", 1)
            each[f"{stem}_{case}_{unit}"] = value
        for label, current in tie_currents(vectors).items():
            ties[label] = max(ties.get(label, 0.0), current)
    worst.update(least)
    if designed is not None:
        worst["reference_op_v"] = design_reference
    worst.update(each)
    worst.update({f"tie_{label}_ua": current * 1e6 for label, current in sorted(ties.items())})
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    files = case_files(folder)
    devices = burst_measure.pulser_devices(folder)
    designed = rawfile.read(folder / "bias_op.raw", operating_point=True)
    cases = ((case, rawfile.read(path)) for case, path in files.items())
    for name, value in startup_figures(cases, devices, designed).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, rawfile.RawError, spice_netlist.NetlistError, OSError) as error:
        print(f"startup_measure: {error}", file=sys.stderr)
        sys.exit(1)

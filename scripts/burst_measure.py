"""Figures of the burst bench, from its rawfile and its netlist."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
import spice_netlist  # noqa: E402

ENABLES = ("high_on", "mid_sink_on", "mid_source_on", "low_on")
PERIODS = 4
LEVEL_TOLERANCE_V = 1.0      # a plateau reaches its level within 20% of a 5 V step
PLATEAU_WINDOW_S = 5e-9      # averaged at the end of each segment
CHARGE_LEAD_S = 1e-9         # a transition's window opens this far ahead of its edge
SETTLE_AFTER_RELEASE_S = 2e-6
QUIET_BAND_V = 0.01

# Segment of each breaking edge, and the switch whose turn-on makes it
SEGMENTS = {
    ("mid_sink_on", False): ("high", "high_on"),
    ("high_on", False): ("mid", "mid_sink_on"),
    ("mid_source_on", False): ("low", "low_on"),
    ("low_on", False): ("mid", "mid_source_on"),
}

# Cascode of each switch: gate rail and source node below the pulser instance
CASCODES = {
    "high_on": ("gate_high", "xhigh.drain"),
    "mid_sink_on": ("gate_sink", "xmid.sink_drain"),
    "low_on": ("gate_low", "xlow.drain"),
    "mid_source_on": ("gate_source", "xmid.source_drain"),
}

BIAS_RAILS = ("clamp_high", "gate_high", "clamp_low", "gate_low",
              "clamp_sink", "gate_sink", "clamp_source", "gate_source")


class MeasureError(Exception):
    pass


def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise MeasureError(f"vector {name} missing from the rawfile") from None


def crossings(time, values, level):
    """Times where values cross level, with the direction (+1 rising, -1 falling)."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        result.append((time[i] + fraction * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return result


def first_crossing(time, values, level, start, stop):
    for when, _ in crossings(time, values, level):
        if start <= when <= stop:
            return when
    return None


def enable_edges(vectors, vdd):
    time = vector(vectors, "time")
    edges = []
    for name in ENABLES:
        for when, direction in crossings(time, vector(vectors, name), vdd / 2):
            edges.append((when, name, direction > 0))
    edges.sort()
    return edges


def segments_of(edges, periods=PERIODS):
    """Breaking edges that open the periods x 4 segments, and the opening mid segment."""
    rising = {name: [t for t, n, up in edges if n == name and up] for name in ENABLES}
    if not rising["mid_sink_on"] or not rising["mid_source_on"]:
        raise MeasureError("no opening mid segment")
    opening = max(rising["mid_sink_on"][0], rising["mid_source_on"][0])
    segments = []
    for when, name, up in edges:
        if up or when < opening or (name, up) not in SEGMENTS:
            continue
        kind, maker = SEGMENTS[(name, up)]
        made = [t for t in rising[maker] if t >= when]
        segments.append({"start": when, "kind": kind, "maker": maker,
                         "made": made[0] if made else None})
    order = ["high", "mid", "low", "mid"] * periods
    # after the last period only the closing falls of sink and source may follow,
    # and they make no segment: a switch turning on after them is a longer burst
    if (len(segments) < len(order) or [s["kind"] for s in segments[:len(order)]] != order
            or any(s["made"] is not None for s in segments[len(order):])):
        raise MeasureError(f"enable sequence is not {periods} periods of high, mid, low, mid")
    segments = segments[:len(order)]
    for this, following in zip(segments, segments[1:]):
        this["end"] = following["start"]
    segments[-1]["end"] = segments[-1]["start"] + (segments[-3]["end"] - segments[-3]["start"])
    for segment in segments:
        if segment["made"] is None or segment["made"] >= segment["end"]:
            raise MeasureError(f"segment at {segment['start']:.3e} s is never made")
    return opening, segments


def window_mean(time, values, start, stop):
    """Mean of the linearly interpolated values over exactly [start, stop].

    The window's ends are interpolated, not rounded to the nearest time points:
    callers multiply the mean by stop - start to get a charge."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    area = np.sum(np.diff(points) * (samples[1:] + samples[:-1])) / 2   # np.trapezoid is numpy 2 only
    return float(area / (stop - start))


def burst_figures(vectors, vhigh, vmid, vdd, periods=PERIODS):
    time = vector(vectors, "time")
    out = vector(vectors, "out")
    edges = enable_edges(vectors, vdd)
    opening, segments = segments_of(edges, periods)
    targets = {"high": vhigh, "mid": vmid, "low": 0.0}

    # PLATEAUS
    first_start = segments[0]["start"]
    opening_level = window_mean(time, out, first_start - PLATEAU_WINDOW_S, first_start)
    for segment in segments:
        segment["level"] = window_mean(time, out, segment["end"] - PLATEAU_WINDOW_S, segment["end"])
    reached = sum(abs(s["level"] - targets[s["kind"]]) <= LEVEL_TOLERANCE_V for s in segments)
    highs = [s["level"] for s in segments if s["kind"] == "high"]
    lows = [s["level"] for s in segments if s["kind"] == "low"]
    mids = [s["level"] for s in segments if s["kind"] == "mid"] + [opening_level]
    figures = {
        "plateaus": reached,
        "swing_v": min(highs) - max(lows),
        "mid_error_v": max(abs(level - vmid) for level in mids),
    }

    # EDGES
    previous = opening_level
    slowest = 0.0
    delays = {name: [] for name in CASCODES}
    cascode_vgs = {name: [] for name in CASCODES}
    for segment in segments:
        low_level, high_level = sorted((previous, segment["level"]))
        step = high_level - low_level
        if step < 1.0:
            raise MeasureError(f"no step into the segment at {segment['start']:.3e} s")
        ten = low_level + 0.1 * step
        ninety = low_level + 0.9 * step
        half = low_level + 0.5 * step
        rising = segment["level"] > previous
        start, stop = segment["start"], segment["end"]
        t10 = first_crossing(time, out, ten if rising else ninety, start, stop)
        t90 = first_crossing(time, out, ninety if rising else ten, start, stop)
        t50 = first_crossing(time, out, half, start, stop)
        if t10 is None or t90 is None or t50 is None or t90 < t10:
            raise MeasureError(f"edge into the segment at {start:.3e} s not measured")
        slowest = max(slowest, t90 - t10)
        maker = segment["maker"]
        delays[maker].append(t50 - segment["made"])
        gate, source = CASCODES[maker]
        vgs = vector(vectors, f"xdut.{gate}") - vector(vectors, f"xdut.{source}")
        cascode_vgs[maker].append(abs(float(np.interp(t10, time, vgs))))
        previous = segment["level"]
    figures["edge_ns"] = slowest * 1e9
    labels = {"high_on": "high", "mid_sink_on": "sink", "low_on": "low", "mid_source_on": "source"}
    for maker, label in labels.items():
        figures[f"delay_{label}_ns"] = max(delays[maker]) * 1e9
        figures[f"cascode_vgs_{label}_v"] = min(cascode_vgs[maker])

    # EDGE BALANCE
    # Entering edges (high rise, low fall) and leaving edges (high fall, low rise) are compared
    # period by period; each figure keeps its sign and is the largest in magnitude.
    high_rise, high_fall = np.array(delays["high_on"]), np.array(delays["mid_sink_on"])
    low_fall, low_rise = np.array(delays["low_on"]), np.array(delays["mid_source_on"])
    balance = {
        "entering_skew_ns": high_rise - low_fall,
        "leaving_skew_ns": high_fall - low_rise,
        "width_difference_ns": (high_rise - high_fall) - (low_fall - low_rise),
    }
    for name, values in balance.items():
        figures[name] = float(values[np.argmax(np.abs(values))]) * 1e9

    # CHARGE PER TRANSITION
    supply = -vector(vectors, "i(vpulser)")
    quiet = window_mean(time, supply, opening - 60e-9, opening - 10e-9)
    switch_edges = [t for t, _, _ in edges if t >= opening - CHARGE_LEAD_S]
    groups = []
    for when in switch_edges:
        if groups and when - groups[-1][-1] < 1e-9:
            groups[-1].append(when)
        else:
            groups.append([when])
    largest = 0.0
    for index, group in enumerate(groups):
        start = group[0] - CHARGE_LEAD_S
        stop = groups[index + 1][0] - CHARGE_LEAD_S if index + 1 < len(groups) else group[-1] + 30e-9
        charge = window_mean(time, supply, start, stop) * (stop - start) - quiet * (stop - start)
        largest = max(largest, charge / len(group))
    figures["charge_pc"] = largest * 1e12

    # BIAS RAILS
    # read to the end of the closing hold, the last fall of an enable
    hold_end = max(when for when, _, up in edges if not up)
    worst_excursion = 0.0
    for rail in BIAS_RAILS:
        values = vector(vectors, f"xdut.{rail}")
        reference = window_mean(time, values, opening - 60e-9, opening - 10e-9)
        mask = (time >= opening) & (time <= hold_end)
        excursion = float(np.max(np.abs(values[mask] - reference)))
        figures[f"{rail}_excursion_v"] = excursion
        figures[f"{rail}_drift_v"] = float(np.interp(hold_end, time, values)) - reference
        worst_excursion = max(worst_excursion, excursion)
    figures["rail_excursion_v"] = worst_excursion
    return figures


def rest_figures(vectors, vmid, vdd):
    """Idle level and its return after the burst.

    The rest is out at the operating point. The release is the first rise of recharge after the
    last enable edge, and the quiet time runs from that edge until out stays within 10 mV of rest."""
    time = vector(vectors, "time")
    out = vector(vectors, "out")
    rest = float(out[0])
    edges = enable_edges(vectors, vdd)
    if not edges:
        raise MeasureError("no enable edge")
    last_edge = edges[-1][0]
    releases = [when for when, direction in crossings(time, vector(vectors, "recharge"), vdd / 2)
                if direction > 0 and when > last_edge]
    if not releases:
        raise MeasureError("recharge never rises after the last enable edge")
    settle_at = releases[0] + SETTLE_AFTER_RELEASE_S
    if settle_at > time[-1]:
        raise MeasureError(f"the run ends before {settle_at:.3e} s, 2 us after the release")

    distance = np.abs(out - rest)
    outside = np.nonzero(distance > QUIET_BAND_V)[0]
    if outside.size and outside[-1] == len(time) - 1:
        raise MeasureError("out is not within 10 mV of its rest at the end of the run")
    if outside.size and time[outside[-1]] >= last_edge:
        i = outside[-1]
        fraction = (distance[i] - QUIET_BAND_V) / (distance[i] - distance[i + 1])
        quiet = time[i] + fraction * (time[i + 1] - time[i])
    else:
        quiet = last_edge
    return {
        "idle_offset_v": rest - vmid,
        "release_settle_v": abs(float(np.interp(settle_at, time, out)) - rest),
        "quiet_after_edge_us": (quiet - last_edge) * 1e6,
    }


def mim_figures(vectors, devices):
    """Largest voltage across the MIMs of each block, and over all of them."""
    mims = [d for d in devices if d.model.startswith(spice_netlist.KIT_PREFIX + "cap_mim")]
    if not mims:
        raise MeasureError("netlist holds no MIM capacitor")
    blocks = {}
    for device in mims:
        first, second = (net_voltage(vectors, n) for n in device.nets[:2])
        largest = float(np.max(np.abs(first - second)))
        block = device.name.split(".")[1].removeprefix("x")
        blocks[block] = max(blocks.get(block, 0.0), largest)
    figures = {f"mim_{block}_v": value for block, value in sorted(blocks.items())}
    figures["mim_v"] = max(blocks.values())
    return figures


def net_voltage(vectors, net):
    if net == "0":
        return np.zeros_like(vectors["time"])
    return vector(vectors, net)


def stress_figures(vectors, devices, diodes=()):
    """Largest terminal-pair voltage of the 1.8 V devices, and g5v0d10v5 Vgs and Vds."""
    low = [d for d in devices if d.is_low_voltage]
    high = [d for d in devices if d.is_high_voltage]
    if not low or not high:
        raise MeasureError("netlist holds no 1.8 V or no g5v0d10v5 device")
    lv_stress = 0.0
    for device in low:
        terminals = [net_voltage(vectors, n) for n in device.nets]
        stack = np.vstack(terminals)
        lv_stress = max(lv_stress, float(np.max(stack.max(axis=0) - stack.min(axis=0))))
    hv_vgs = hv_vds = 0.0
    figures = {}
    for device in high:
        # An extracted finger has drain and source in either order, so the source is taken
        # as the diffusion that is conducting as one: the lower for an nfet, the higher for a pfet.
        first, gate, second = (net_voltage(vectors, n) for n in device.nets[:3])
        source = np.maximum(first, second) if device.is_p_type else np.minimum(first, second)
        vgs = float(np.max(np.abs(gate - source)))
        vds = float(np.max(np.abs(first - second)))
        hv_vgs, hv_vds = max(hv_vgs, vgs), max(hv_vds, vds)
        if device.name in diodes:
            label = diodes[device.name]
            figures[f"{label}_vgs_v"] = vgs
            figures[f"{label}_vds_v"] = vds
    figures.update({"lv_stress_v": lv_stress, "hv_vgs_v": hv_vgs, "hv_vds_v": hv_vds})
    return figures


DIODES = {"xdut.xmid.xmsd": "sink_diode", "xdut.xmid.xmod": "source_diode"}


def pulser_devices(folder):
    """Kit devices of the pulser instance, from the cells and the deck that the bench ran."""
    netlists = [p for p in (folder / "cells.spice", folder / "run.sp") if p.exists()]
    if not netlists:
        raise MeasureError(f"no netlist (cells.spice, run.sp) in {folder}")
    return spice_netlist.devices_of("\n".join(p.read_text() for p in netlists), "pulser")


def run_cost(log_path):
    """ngspice's own count of transient time points and its analysis time, from rusage."""
    patterns = {"timepoints": r"^Transient timepoints\s*=\s*(\S+)",
                "analysis_time_s": r"^Transient analysis time\s*=\s*(\S+)"}
    text = Path(log_path).read_text(errors="replace")
    figures = {}
    for name, pattern in patterns.items():
        found = re.findall(pattern, text, flags=re.MULTILINE)
        if not found:
            raise MeasureError(f"{log_path}: no '{name}' from rusage")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"{log_path}: garbled {name} {found[-1]!r}") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vhigh", type=float, default=os.environ.get("SIGNOFF_VHIGH"))
    parser.add_argument("--vmid", type=float, default=os.environ.get("SIGNOFF_VMID"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--no-release", action="store_true",
                        help="the bench ends before the release, so the idle figures are not taken")
    args = parser.parse_args(argv)
    if None in (args.vhigh, args.vmid, args.vdd):
        raise MeasureError("rail values missing (SIGNOFF_VHIGH, SIGNOFF_VMID, SIGNOFF_VDD)")
    folder = Path(args.dir)
    vectors = rawfile.read(folder / "burst.raw")
    devices = pulser_devices(folder)
    figures = burst_figures(vectors, args.vhigh, args.vmid, args.vdd, args.periods)
    figures.update(stress_figures(vectors, devices, DIODES))
    figures.update(mim_figures(vectors, devices))
    if not args.no_release:
        figures.update(rest_figures(vectors, args.vmid, args.vdd))
    figures.update(run_cost(folder / "run.log"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, rawfile.RawError, spice_netlist.NetlistError, OSError) as error:
        print(f"burst_measure: {error}", file=sys.stderr)
        sys.exit(1)

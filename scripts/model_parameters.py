"""Switch parameters of the pulser model, read from the model_switches and model_edges benches."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from burst_measure import MeasureError, crossings, vector  # noqa: E402

# Switch: enable pin, output voltage at which it turns on (edges bench)
SWITCHES = ("high", "sink", "low", "source")
ENABLE = {"high": "high_on", "sink": "mid_sink_on", "low": "low_on", "source": "mid_source_on"}

# TIMING OF THE SWITCHES BENCH
# Offsets from each enable's rise, as benches/model_switches.sp drives them
STEADY_ON_NS = (25.0, 38.0)      # output held, switch fully on
SWEEP_NS = (52.0, 178.0)         # output swept through the drain-source range
STEADY_OFF_NS = (192.0, 199.8)   # output held 1 V (2 V for sink and source) from the rail
CAPACITANCE_NS = (-38.0, -22.0)  # all switches off, the output ramping (before the source only)
HELD_MID_NS = (-47.0, -41.0)     # all switches off, the output held at vmid
HELD_ZERO_NS = (-18.0, -4.0)     # all switches off, the output held at 0 V
TABLE_STEP_V = 0.25
KNEE_A = 0.5e-3                  # blocking-diode drop read at this branch current
IDLE_NS = 20.0                   # idle output averaged this long before the opening edge


def _mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    points, samples = time[inside], values[inside]
    area = np.sum(np.diff(points) * (samples[1:] + samples[:-1])) / 2
    return float(area / (points[-1] - points[0]))


def enable_times(vectors, name, vdd):
    time = vector(vectors, "time")
    rises = [when for when, direction in crossings(time, vector(vectors, name), vdd / 2) if direction > 0]
    falls = [when for when, direction in crossings(time, vector(vectors, name), vdd / 2) if direction < 0]
    return rises, falls


def switch_voltage(switch, out, vhigh, vmid):
    """Voltage across the conducting branch, positive in its conducting direction."""
    if switch == "high":
        return vhigh - out
    if switch == "sink":
        return out - vmid
    if switch == "low":
        return out
    if switch == "source":
        return vmid - out
    raise MeasureError(f"unknown switch {switch}")


def switch_sign(switch):
    """+1 where the switch's current flows into the output node."""
    return 1.0 if switch in ("high", "source") else -1.0


def bleeder_conductance(vectors, source_on, vmid):
    """Conductance from the output to vmid with every switch off, from the output held at vmid and at 0 V.

    i(vforce) is the current that enters the output from the circuit, so the bleeder gives
    (vmid - out) G and nothing at vmid; the off switches' leakage is the same in both windows to
    within nanoamperes."""
    time = vector(vectors, "time")
    out = vector(vectors, "out")
    current = vector(vectors, "i(vforce)")
    held = {}
    for name, (start, stop) in (("vmid", HELD_MID_NS), ("zero", HELD_ZERO_NS)):
        start, stop = source_on + start * 1e-9, source_on + stop * 1e-9
        held[name] = (_mean(time, out, start, stop), _mean(time, current, start, stop))
    (v_mid, i_mid), (v_zero, i_zero) = held["vmid"], held["zero"]
    if abs(v_mid - vmid) > 0.05 or abs(v_zero) > 0.05:
        raise MeasureError(f"the output is not held at vmid and 0 V ({v_mid:.3f}, {v_zero:.3f} V)")
    conductance = (i_zero - i_mid) / (v_mid - v_zero)
    if not 1e-8 < conductance < 1e-2:
        raise MeasureError(f"bleeder conductance {conductance:g} S is not plausible")
    return conductance


def output_capacitance(vectors, source_on, vmid, bleeder_s):
    """Capacitance at the output with every switch off, from a forced ramp, less the bleeder's current."""
    time = vector(vectors, "time")
    out = vector(vectors, "out")
    current = vector(vectors, "i(vforce)") - bleeder_s * (vmid - out)
    start, stop = (source_on + offset * 1e-9 for offset in CAPACITANCE_NS)
    slope = np.gradient(out, time)
    mean_slope = _mean(time, slope, start, stop)
    if abs(mean_slope) < 1e6:
        raise MeasureError("the output does not ramp in the capacitance window")
    # i(vforce) is the current leaving the circuit into the forcing source
    capacitance = -_mean(time, current, start, stop) / mean_slope
    if not 0.0 < capacitance < 1e-9:
        raise MeasureError(f"output capacitance {capacitance:g} F is not plausible")
    return capacitance


def _edge_profile(time, fraction, enable, rising):
    """50% delay and 0 to 100% ramp of a conduction fraction after an enable edge."""
    level_cross = [(when, direction) for when, direction in crossings(time, fraction, 0.5)
                   if when > enable and direction == (1 if rising else -1)]
    if not level_cross:
        raise MeasureError("conduction never crosses 50% after its enable")
    middle = level_cross[0][0]
    before = [when for when, _ in crossings(time, fraction, 0.1 if rising else 0.9) if enable < when <= middle]
    after = [when for when, _ in crossings(time, fraction, 0.9 if rising else 0.1) if when >= middle]
    if not before or not after:
        raise MeasureError("conduction edge has no 10% or 90% point")
    return middle - enable, (after[0] - before[-1]) / 0.8


def switch_parameters(vectors, switch, vhigh, vmid, vdd, capacitance, bleeder_s=0.0):
    time = vector(vectors, "time")
    out = vector(vectors, "out")
    rises, falls = enable_times(vectors, ENABLE[switch], vdd)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"{ENABLE[switch]}: expected one pulse, got {len(rises)} rises and {len(falls)} falls")
    on, off = rises[0], falls[0]

    # current into the output from this switch alone, less the bleeder's
    into_out = (vector(vectors, "i(vforce)") + capacitance * np.gradient(out, time)
                - bleeder_s * (vmid - out))
    current = switch_sign(switch) * into_out
    across = switch_voltage(switch, out, vhigh, vmid)

    # conduction profiles with the output held
    steady_on = _mean(time, current, on + STEADY_ON_NS[0] * 1e-9, on + STEADY_ON_NS[1] * 1e-9)
    steady_off = _mean(time, current, on + STEADY_OFF_NS[0] * 1e-9, on + STEADY_OFF_NS[1] * 1e-9)
    if steady_on <= 1e-3 or steady_off <= 1e-3:
        raise MeasureError(f"{switch}: conducts {steady_on * 1e3:.3g} and {steady_off * 1e3:.3g} mA when on")
    window = (time > on - 5e-9) & (time < on + STEADY_ON_NS[1] * 1e-9)
    on_delay, on_ramp = _edge_profile(time[window], current[window] / steady_on, on, True)
    window = (time > off - 10e-9) & (time < off + 40e-9)
    off_delay, off_ramp = _edge_profile(time[window], current[window] / steady_off, off, False)

    # current against voltage, from the sweep
    inside = (time >= on + SWEEP_NS[0] * 1e-9) & (time <= on + SWEEP_NS[1] * 1e-9)
    order = np.argsort(across[inside])
    swept_v = across[inside][order]
    swept_i = current[inside][order]
    if swept_v[0] > 0.1 or swept_v[-1] < 4.0:
        raise MeasureError(f"{switch}: sweep covers {swept_v[0]:.2f} to {swept_v[-1]:.2f} V only")
    result = {"on_delay_s": on_delay, "on_ramp_s": on_ramp, "off_delay_s": off_delay, "off_ramp_s": off_ramp}
    if switch in ("sink", "source"):
        knee = np.nonzero(swept_i > KNEE_A)[0]
        if len(knee) == 0:
            raise MeasureError(f"{switch}: branch never conducts {KNEE_A * 1e3} mA")
        drop = float(swept_v[knee[0]])
        grid = np.arange(drop, swept_v[-1], TABLE_STEP_V)
        table_i = np.interp(grid, swept_v, swept_i)
        table_i[0] = 0.0
        result.update(vds_v=list(grid - drop), current_a=list(table_i), diode_drop_v=drop)
    else:
        grid = np.arange(0.0, swept_v[-1], TABLE_STEP_V)
        table_i = np.interp(grid, swept_v, swept_i)
        table_i[0] = 0.0
        result.update(vds_v=list(grid), current_a=list(table_i))
    if np.any(np.diff(result["current_a"]) < -2e-3):
        raise MeasureError(f"{switch}: current falls with rising drain-source voltage")
    return result


def switches_bench(vectors, vhigh, vmid, vdd):
    """Each switch's parameters, the output capacitance and the bleeder's conductance to vmid."""
    rises, _ = enable_times(vectors, ENABLE["source"], vdd)
    if not rises:
        raise MeasureError("the source switch never turns on")
    bleeder_s = bleeder_conductance(vectors, rises[0], vmid)
    capacitance = output_capacitance(vectors, rises[0], vmid, bleeder_s)
    switches = {name: switch_parameters(vectors, name, vhigh, vmid, vdd, capacitance, bleeder_s)
                for name in SWITCHES}
    return switches, capacitance, bleeder_s


# EDGES INTO THE LOAD
# Each making edge and the output level it crosses at 50%
MAKING = {"high": ("high_on", +1), "sink": ("mid_sink_on", -1), "low": ("low_on", -1), "source": ("mid_source_on", +1)}


def making_delays(time, out, enables, vhigh, vmid, start):
    """Delay from each making enable's rise after start to the output's 50% crossing.

    enables maps a switch to its rise times; returns the first delay of each switch.
    """
    delays = {}
    for switch, (_, direction) in MAKING.items():
        level = (vhigh + vmid) / 2 if switch in ("high", "sink") else vmid / 2
        rises = [when for when in enables[switch] if when > start]
        if not rises:
            raise MeasureError(f"{switch}: no making edge after the opening segment")
        passes = [when for when, sense in crossings(time, out, level) if when > rises[0] and sense == direction]
        if not passes:
            raise MeasureError(f"{switch}: the output never crosses {level:.2f} V after its enable")
        delays[switch] = passes[0] - rises[0]
    return delays


def edges_bench(vectors, vhigh, vmid, vdd):
    """Making-edge delays into the load, and the output's idle level before the opening edge."""
    time = vector(vectors, "time")
    out = vector(vectors, "out")
    enables = {switch: enable_times(vectors, ENABLE[switch], vdd)[0] for switch in SWITCHES}
    _, sink_falls = enable_times(vectors, "mid_sink_on", vdd)
    if not enables["sink"] or not sink_falls:
        raise MeasureError("the sink never turns on and off")
    idle = _mean(time, out, enables["sink"][0] - IDLE_NS * 1e-9, enables["sink"][0] - 1e-9)
    return making_delays(time, out, enables, vhigh, vmid, sink_falls[0]), idle

#!/usr/bin/env python3
import argparse
import bisect
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

SWITCHES = ("high", "sink", "source", "low")
DIODE_SWITCHES = ("sink", "source")
STEP_S = 20e-12                  # integrator step
RESAMPLE_S = 10e-12              # uniform grid of the HD2 window
MARGIN_CLOCKS = 2                # run past the last period
EDGE_OFFSET = 1e-6               # of a step, see simulate


class ModelError(ValueError):
    pass


class ParameterError(ModelError):
    pass


# PARAMETERS
@dataclass(frozen=True)
class Rails:
    vhigh: float
    vmid: float
    idle_v: float   # output at rest before the burst


@dataclass(frozen=True)
class Load:
    clamped_f: float
    output_f: float
    motional_ohm: float
    motional_f: float
    motional_h: float
    bleeder_ohm: float = math.inf   # output to vmid; none where absent

    @property
    def node_f(self):
        return self.clamped_f + self.output_f


@dataclass(frozen=True)
class Sequence:
    clock_s: float
    dead_clocks: int
    high_low_clocks: int
    mid_clocks: int
    periods: int

    @property
    def period_s(self):
        return (2 * self.high_low_clocks + 2 * self.mid_clocks) * self.clock_s

    @property
    def window_start_s(self):
        return self.mid_clocks * self.clock_s

    @property
    def stop_s(self):
        return self.window_start_s + self.periods * self.period_s + MARGIN_CLOCKS * self.clock_s


@dataclass(frozen=True)
class Switch:
    ideal: bool
    vds_v: tuple = ()
    current_a: tuple = ()
    on_delay_s: float = 0.0
    on_ramp_s: float = 0.0
    off_delay_s: float = 0.0
    off_ramp_s: float = 0.0
    diode_drop_v: float = 0.0

    def current(self, vds):
        """Fully-on current at a non-negative vds, from the table."""
        j = min(max(bisect.bisect_right(self.vds_v, vds) - 1, 0), len(self.vds_v) - 2)
        v0, v1 = self.vds_v[j], self.vds_v[j + 1]
        i0, i1 = self.current_a[j], self.current_a[j + 1]
        return i0 + (i1 - i0) * (vds - v0) / (v1 - v0)


@dataclass(frozen=True)
class Parameters:
    rails: Rails
    load: Load
    sequence: Sequence
    switches: dict


def check_sequence(sequence):
    if not sequence.clock_s > 0:
        raise ParameterError("sequence.clock_s must be positive")
    if sequence.periods < 1:
        raise ParameterError("sequence.periods must be at least 1")
    if sequence.dead_clocks < 0:
        raise ParameterError("sequence.dead_clocks must not be negative")
    shortest = min(sequence.high_low_clocks, sequence.mid_clocks)
    if sequence.dead_clocks >= shortest:
        raise ParameterError(f"dead time of {sequence.dead_clocks} clocks does not fit a "
                             f"segment of {shortest} clocks")
    return sequence


# JSON LOADER
def _section(data, where, required, optional=()):
    if not isinstance(data, dict):
        raise ParameterError(f"{where} must be an object")
    missing = [key for key in required if key not in data]
    if missing:
        raise ParameterError(f"{where} is missing {', '.join(missing)}")
    extra = [key for key in data if key not in required and key not in optional]
    if extra:
        raise ParameterError(f"{where} has unknown field {', '.join(extra)}")
    return data


def _number(data, key, where, minimum=None, above=None):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}.{key} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where}.{key} must be finite, not {value!r}")
    if minimum is not None and value < minimum:
        raise ParameterError(f"{where}.{key} must not be below {minimum:g}, not {value!r}")
    if above is not None and not value > above:
        raise ParameterError(f"{where}.{key} must be above {above:g}, not {value!r}")
    return value


def _count(data, key, where):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{where}.{key} must be a whole number of clocks, not {value!r}")
    return value


def _table(data, where):
    tables = {}
    for key in ("vds_v", "current_a"):
        values = data[key]
        if not isinstance(values, list) or len(values) < 2:
            raise ParameterError(f"{where}.{key} must be a list of at least two numbers")
        tables[key] = [_number({key: value}, key, where) for value in values]
    vds, current = tables["vds_v"], tables["current_a"]
    if len(vds) != len(current):
        raise ParameterError(f"{where}: vds_v has {len(vds)} points, current_a {len(current)}")
    if vds[0] < 0:
        raise ParameterError(f"{where}.vds_v must not be negative")
    if any(b <= a for a, b in zip(vds, vds[1:])):
        raise ParameterError(f"{where}.vds_v must be strictly increasing")

    # A switch carries no current at zero vds, so a table starting above zero gets that point.
    if vds[0] > 0:
        vds, current = [0.0] + vds, [0.0] + current
    return tuple(vds), tuple(current)


def _switch(data, name):
    where = f"switches.{name}"
    delays = ("on_delay_s", "off_delay_s")
    ramps = ("on_ramp_s", "off_ramp_s")
    diode = ("diode_drop_v",) if name in DIODE_SWITCHES else ()
    if isinstance(data, dict) and "ideal" in data:
        _section(data, where, ("ideal",), delays + diode)
        if data["ideal"] is not True:
            raise ParameterError(f"{where}.ideal must be true when given")
        values = {key: _number(data, key, where, minimum=0.0) for key in delays + diode
                  if key in data}
        return Switch(ideal=True, **values)
    _section(data, where, ("vds_v", "current_a") + delays + ramps + diode)
    vds, current = _table(data, where)
    values = {key: _number(data, key, where, minimum=0.0) for key in delays + ramps + diode}
    return Switch(ideal=False, vds_v=vds, current_a=current, **values)


def parse_parameters(data):
    _section(data, "parameters", ("rails", "load", "sequence", "switches"))

    rails = _section(data["rails"], "rails", ("vhigh", "vmid"), ("idle_v",))
    vmid = _number(rails, "vmid", "rails", above=0.0)
    vhigh = _number(rails, "vhigh", "rails", above=vmid)
    idle = _number(rails, "idle_v", "rails", minimum=0.0) if "idle_v" in rails else vmid
    if idle > vhigh:
        raise ParameterError("rails idle_v lies above vhigh")

    load = _section(data["load"], "load", ("clamped_f", "output_f", "motional_ohm",
                                           "motional_f", "motional_h"), ("bleeder_ohm",))
    load = Load(clamped_f=_number(load, "clamped_f", "load", above=0.0),
                output_f=_number(load, "output_f", "load", minimum=0.0),
                motional_ohm=_number(load, "motional_ohm", "load", above=0.0),
                motional_f=_number(load, "motional_f", "load", above=0.0),
                motional_h=_number(load, "motional_h", "load", above=0.0),
                bleeder_ohm=(_number(load, "bleeder_ohm", "load", above=0.0)
                             if "bleeder_ohm" in load else math.inf))

    sequence = _section(data["sequence"], "sequence", ("clock_s", "dead_clocks",
                                                       "high_low_clocks", "mid_clocks", "periods"))
    sequence = Sequence(clock_s=_number(sequence, "clock_s", "sequence"),
                        dead_clocks=_count(sequence, "dead_clocks", "sequence"),
                        high_low_clocks=_count(sequence, "high_low_clocks", "sequence"),
                        mid_clocks=_count(sequence, "mid_clocks", "sequence"),
                        periods=_count(sequence, "periods", "sequence"))

    switches = _section(data["switches"], "switches", SWITCHES)
    switches = {name: _switch(switches[name], name) for name in SWITCHES}
    return Parameters(Rails(vhigh, vmid, idle), load, check_sequence(sequence), switches)


def load_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return parse_parameters(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# SEQUENCE
def enable_edges(sequence):
    """Each switch's enable as (rise, fall) pairs, from the opening edge at t = 0."""
    clock = sequence.clock_s
    dead = sequence.dead_clocks * clock
    high_low = sequence.high_low_clocks * clock
    mid = sequence.mid_clocks * clock
    rises = {name: [] for name in SWITCHES}
    falls = {name: [] for name in SWITCHES}

    rises["sink"].append(0.0)
    rises["source"].append(0.0)
    for period in range(sequence.periods):
        high_start = sequence.window_start_s + period * sequence.period_s
        mid_high_start = high_start + high_low
        low_start = mid_high_start + mid
        mid_low_start = low_start + high_low
        for breaker, maker, start in (("sink", "high", high_start),
                                      ("high", "sink", mid_high_start),
                                      ("source", "low", low_start),
                                      ("low", "source", mid_low_start)):
            falls[breaker].append(start)
            rises[maker].append(start + dead)

    # Sink and source stay on through the closing hold.
    falls["sink"].append(math.inf)
    falls["source"].append(math.inf)
    return {name: list(zip(rises[name], falls[name])) for name in SWITCHES}


# CONDUCTION
def conduction(switch, edges, times):
    """Conduction s(t) of a switch with linear ramps centred on edge plus delay."""
    result = np.zeros_like(times)
    for rise, fall in edges:
        on = _ramp(times - (rise + switch.on_delay_s), switch.on_ramp_s)
        off = 1.0 - _ramp(times - (fall + switch.off_delay_s), switch.off_ramp_s)
        result = np.maximum(result, np.minimum(on, off))
    return result


def _ramp(offset, width):
    if width == 0:
        return (offset >= 0).astype(float)
    return np.clip(offset / width + 0.5, 0.0, 1.0)


def ideal_conducting(switch, edges, times):
    result = np.zeros(times.shape, dtype=bool)
    for rise, fall in edges:
        result |= (times >= rise + switch.on_delay_s) & (times < fall + switch.off_delay_s)
    return result


def ideal_bounds(parameters, edges, times):
    """Lower and upper limits that the ideal switches put on vout."""
    rails, switches = parameters.rails, parameters.switches
    lower = np.full(times.shape, -math.inf)
    upper = np.full(times.shape, math.inf)
    pinned = {}
    for name in SWITCHES:
        switch = switches[name]
        if switch.ideal:
            pinned[name] = ideal_conducting(switch, edges[name], times)
    if "high" in pinned:
        lower[pinned["high"]] = rails.vhigh
        upper[pinned["high"]] = rails.vhigh
    if "low" in pinned:
        lower[pinned["low"]] = np.maximum(lower[pinned["low"]], 0.0)
        upper[pinned["low"]] = np.minimum(upper[pinned["low"]], 0.0)
    # Behind their diodes the mid switches only clamp, the sink from above and the source
    # from below, so an ideal source left on through a high segment does not pin vout.
    if "sink" in pinned:
        level = rails.vmid + switches["sink"].diode_drop_v
        upper[pinned["sink"]] = np.minimum(upper[pinned["sink"]], level)
    if "source" in pinned:
        level = rails.vmid - switches["source"].diode_drop_v
        lower[pinned["source"]] = np.maximum(lower[pinned["source"]], level)

    clash = np.flatnonzero(lower > upper)
    if clash.size:
        on = [name for name in pinned if pinned[name][clash[0]]]
        raise ModelError(f"ideal switches {', '.join(on)} conduct together "
                         f"at {times[clash[0]] * 1e9:.3f} ns")
    return lower, upper


# INTEGRATOR
def simulate(parameters, step_s=STEP_S):
    """Fixed-step RK4 of vout and the motional branch. Returns time and vout."""
    rails, load, sequence = parameters.rails, parameters.load, parameters.sequence
    switches = parameters.switches
    steps = int(math.ceil(sequence.stop_s / step_s))
    times = np.arange(steps + 1) * step_s

    # Conduction and ideal limits at the three stage times of every step. The first and last
    # are moved just inside the step, so a step edge that lands on the grid acts from the
    # start of the step after it and never on the step before.
    inside = EDGE_OFFSET * step_s
    starts = times[:-1]
    stages = np.column_stack([starts + inside, starts + step_s / 2,
                              starts + step_s - inside]).ravel()
    edges = enable_edges(sequence)
    level = {name: conduction(switches[name], edges[name], stages).tolist()
             if not switches[name].ideal else [0.0] * stages.size for name in SWITCHES}
    lower, upper = ideal_bounds(parameters, edges, stages)
    lower, upper = lower.tolist(), upper.tolist()

    high, sink, source, low = (switches[name] for name in SWITCHES)
    s_high, s_sink, s_source, s_low = (level[name] for name in SWITCHES)
    vhigh, vmid = rails.vhigh, rails.vmid
    sink_level = vmid + sink.diode_drop_v
    source_level = vmid - source.diode_drop_v
    node_f = load.node_f
    resistance, inductance, capacitance = load.motional_ohm, load.motional_h, load.motional_f
    bleeder_s = 1.0 / load.bleeder_ohm

    def derivative(index, vout, current, vcap):
        into = (vmid - vout) * bleeder_s
        s = s_high[index]
        if s:
            vds = vhigh - vout
            into += s * (high.current(vds) if vds >= 0 else -high.current(-vds))
        s = s_low[index]
        if s:
            into -= s * (low.current(vout) if vout >= 0 else -low.current(-vout))
        s = s_sink[index]
        if s and vout > sink_level:
            into -= s * sink.current(vout - sink_level)
        s = s_source[index]
        if s and vout < source_level:
            into += s * source.current(source_level - vout)

        dvout = (into - current) / node_f
        if (dvout > 0 and vout >= upper[index]) or (dvout < 0 and vout <= lower[index]):
            dvout = 0.0
        dcurrent = (vout - resistance * current - vcap) / inductance
        return dvout, dcurrent, current / capacitance

    vout, current, vcap = rails.idle_v, 0.0, rails.idle_v
    trace = [0.0] * (steps + 1)
    half = step_s / 2
    for n in range(steps):
        m = 3 * n
        vout = min(max(vout, lower[m]), upper[m])
        trace[n] = vout
        k1 = derivative(m, vout, current, vcap)
        k2 = derivative(m + 1, vout + half * k1[0], current + half * k1[1], vcap + half * k1[2])
        k3 = derivative(m + 1, vout + half * k2[0], current + half * k2[1], vcap + half * k2[2])
        k4 = derivative(m + 2, vout + step_s * k3[0], current + step_s * k3[1],
                        vcap + step_s * k3[2])
        vout += step_s / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        current += step_s / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        vcap += step_s / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])
        if not math.isfinite(vout):
            raise ModelError(f"vout diverged at {(n + 1) * step_s * 1e9:.3f} ns, the step is "
                             "too long for this load or switch table")
    trace[steps] = min(max(vout, lower[-1]), upper[-1])
    return times, np.array(trace)


# MEASUREMENTS
def hd2_dbc(time, volts, window_start, period, periods):
    """Second harmonic against the fundamental, in dBc, over a rectangular window."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ModelError("time and volts must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ModelError("time and volts must be finite")
    if np.any(np.diff(time) < 0):
        raise ModelError("time must not decrease")
    if not (math.isfinite(period) and period > 0 and math.isfinite(window_start)):
        raise ModelError(f"period {period!r} and window start {window_start!r} must be finite, "
                         "period positive")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ModelError(f"periods must be a whole number from 1, not {periods!r}")

    periods = int(periods)
    window = period * periods
    tolerance = 1e-3 * RESAMPLE_S
    if window_start < time[0] - tolerance or window_start + window > time[-1] + tolerance:
        raise ModelError(f"window {window_start:.4e} to {window_start + window:.4e} s is not "
                         f"covered by data from {time[0]:.4e} to {time[-1]:.4e} s")

    count = max(int(round(window / RESAMPLE_S)), 16 * periods)
    position = np.arange(count) / count
    samples = np.interp(window_start + window * position, time, volts)
    phase = 2 * np.pi * periods * position
    fundamental = abs(np.sum(samples * np.exp(-1j * phase)))
    second = abs(np.sum(samples * np.exp(-2j * phase)))
    if fundamental == 0:
        raise ModelError("no fundamental in the window")
    if second == 0:
        return -math.inf
    return 20 * math.log10(second / fundamental)


def _crossings(time, volts, level, rising):
    above = volts > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def half_pulse_widths(time, volts, rails, window_start, period, periods):
    """Widths of the high pulses at (vmid + vhigh)/2 and the low pulses at vmid/2."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    stop = window_start + period * periods
    widths = {}
    for name, level, sign in (("high", (rails.vmid + rails.vhigh) / 2, 1.0),
                              ("low", rails.vmid / 2, -1.0)):
        starts = _crossings(time, sign * volts, sign * level, rising=True)
        ends = _crossings(time, sign * volts, sign * level, rising=False)
        starts = starts[(starts >= window_start) & (starts < stop)]
        pulses = []
        for start in starts:
            later = ends[ends > start]
            if later.size == 0:
                raise ModelError(f"{name} pulse from {start:.4e} s does not end")
            pulses.append(later[0] - start)
        if len(pulses) != periods:
            raise ModelError(f"{len(pulses)} {name} pulses in the window, expected {periods}")
        widths[name] = np.array(pulses)
    return widths["high"], widths["low"]


# MODEL RUNS
def model_hd2(parameters, step_s=STEP_S):
    sequence = parameters.sequence
    time, vout = simulate(parameters, step_s)
    return hd2_dbc(time, vout, sequence.window_start_s, sequence.period_s, sequence.periods)


def with_sequence(parameters, **changes):
    sequence = check_sequence(replace(parameters.sequence, **changes))
    return replace(parameters, sequence=sequence)


def sweep_high_low(parameters, high_low_clocks_list, step_s=STEP_S):
    """HD2 for each high and low length, with the mid length set to keep a 200 ns period."""
    results = []
    for high_low in high_low_clocks_list:
        varied = with_sequence(parameters, high_low_clocks=high_low, mid_clocks=20 - high_low)
        results.append(model_hd2(varied, step_s))
    return results


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="HD2 of the pulser burst from its switch model")
    parser.add_argument("parameters", help="parameter file (JSON)")
    parser.add_argument("--high-low-clocks", type=int)
    parser.add_argument("--mid-clocks", type=int)
    parser.add_argument("--dead-clocks", type=int)
    parser.add_argument("--step-s", type=float, default=STEP_S)
    parser.add_argument("--waveform", help="write time and vout to this CSV file")
    args = parser.parse_args(argv)

    parameters = load_parameters(args.parameters)
    changes = {key: value for key, value in (("high_low_clocks", args.high_low_clocks),
                                             ("mid_clocks", args.mid_clocks),
                                             ("dead_clocks", args.dead_clocks))
               if value is not None}
    if changes:
        parameters = with_sequence(parameters, **changes)
    if not (math.isfinite(args.step_s) and args.step_s > 0):
        raise ParameterError(f"step {args.step_s!r} must be positive")

    sequence = parameters.sequence
    time, vout = simulate(parameters, args.step_s)
    hd2 = hd2_dbc(time, vout, sequence.window_start_s, sequence.period_s, sequence.periods)
    if args.waveform:
        np.savetxt(args.waveform, np.column_stack([time, vout]), delimiter=",",
                   header="time_s,vout_v", comments="", fmt="%.9e")
    print(f"hd2_dbc = {hd2:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError) as error:
        print(f"pulser_model: {error}", file=sys.stderr)
        sys.exit(1)

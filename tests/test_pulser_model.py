import cmath
import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from pulser_model import (ModelError, ParameterError, Switch, conduction,  # noqa: E402
                          enable_edges, half_pulse_widths, hd2_dbc, load_parameters, model_hd2,
                          parse_parameters, simulate, sweep_high_low)

MODEL = ROOT / "model" / "pulser_model.py"
TYPICAL = ROOT / "tests" / "cases" / "model_typical.json"
PERIOD = 200e-9


def typical():
    return json.loads(TYPICAL.read_text())


def ideal(data, **fields):
    """Every switch ideal, with optional fields per switch, e.g. high={"on_delay_s": 1e-9}."""
    data["switches"] = {name: {"ideal": True, **fields.get(name, {})}
                        for name in ("high", "sink", "source", "low")}
    return data


def quiet_motional(data):
    # A 1 kH motional inductance lets at most about 10 nA build up over the burst, so the
    # output holds its level through every dead time and the wave is exactly three-level.
    # A large motional resistance would do the same but is too stiff for the fixed step.
    data["load"]["motional_h"] = 1e3
    return data


def run(data):
    parameters = parse_parameters(data)
    sequence = parameters.sequence
    time, vout = simulate(parameters)
    hd2 = hd2_dbc(time, vout, sequence.window_start_s, sequence.period_s, sequence.periods)
    high, low = half_pulse_widths(time, vout, parameters.rails, sequence.window_start_s,
                                  sequence.period_s, sequence.periods)
    return hd2, high, low


def fourier_hd2(pulses, period, periods=1):
    """HD2 of a sum of rectangular pulses (amplitude, start, end) over a window of whole periods."""
    omega = 2 * math.pi / period
    window = period * periods

    def coefficient(k):
        return sum(amplitude * (cmath.exp(-1j * k * omega * start)
                                - cmath.exp(-1j * k * omega * end))
                   / (1j * k * omega * window) for amplitude, start, end in pulses)

    return 20 * math.log10(abs(coefficient(2)) / abs(coefficient(1)))


def run_model(*args):
    return subprocess.run([sys.executable, str(MODEL), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# SEQUENCE
def test_enable_edges_of_the_default_sequence():
    edges = enable_edges(load_parameters(TYPICAL).sequence)
    ns = {name: [(round(rise * 1e9, 6), round(fall * 1e9, 6)) for rise, fall in pairs]
          for name, pairs in edges.items()}
    assert ns["sink"][:2] == [(0, 30), (105, 230)]
    assert ns["high"][:2] == [(35, 100), (235, 300)]
    assert ns["source"][:2] == [(0, 130), (205, 330)]
    assert ns["low"][:2] == [(135, 200), (335, 400)]
    assert ns["sink"][-1] == (705, math.inf) and ns["source"][-1] == (805, math.inf)
    assert all(len(pairs) == 4 for name, pairs in ns.items() if name in ("high", "low"))


def test_conduction_ramps_are_centred_on_edge_plus_delay():
    switch = Switch(ideal=False, vds_v=(0.0, 1.0), current_a=(0.0, 1.0), on_delay_s=2e-9,
                    on_ramp_s=4e-9, off_delay_s=3e-9, off_ramp_s=6e-9)
    ns = np.array([9.9, 10.0, 12.0, 13.0, 14.0, 30.0, 50.0, 53.0, 56.0, 56.1])
    expected = [0.0, 0.0, 0.5, 0.75, 1.0, 1.0, 1.0, 0.5, 0.0, 0.0]
    assert conduction(switch, [(10e-9, 50e-9)], ns * 1e-9) == pytest.approx(expected, abs=1e-9)


def test_ideal_switches_that_overlap_are_refused():
    data = ideal(typical(), high={"off_delay_s": 6e-9})
    with pytest.raises(ModelError, match="high, sink"):
        simulate(parse_parameters(data))


# HD2 OF THE MODEL AGAINST HAND RESULTS
def test_ideal_switches_on_equal_rails_give_no_second_harmonic():
    assert model_hd2(parse_parameters(ideal(typical()))) < -60


@pytest.mark.parametrize("switch, high_width_ns", [("high", 69.0), ("sink", 71.0)])
def test_one_ns_width_error_matches_the_fourier_series(switch, high_width_ns):
    # A late high switch starts the high level 1 ns late, a late sink ends it 1 ns late.
    data = quiet_motional(ideal(typical(), **{switch: {"on_delay_s": 1e-9}}))
    hd2, high, low = run(data)
    assert high * 1e9 == pytest.approx([high_width_ns] * 4, abs=1e-3)
    assert low * 1e9 == pytest.approx([70.0] * 4, abs=1e-3)

    start = 6e-9 if switch == "high" else 5e-9
    end = 76e-9 if switch == "sink" else 75e-9
    pulses = [(5.0, start, end), (-5.0, 105e-9, 175e-9)]
    assert hd2 == pytest.approx(fourier_hd2(pulses, PERIOD), abs=0.1)


@pytest.mark.parametrize("vhigh, vmid, sink_drop, source_drop",
                         [(10.1, 5.0, 0.0, 0.0), (10.0, 5.2, 0.0, 0.0), (10.0, 5.0, 1.0, 0.5)])
def test_level_offset_matches_the_fourier_series(vhigh, vmid, sink_drop, source_drop):
    data = quiet_motional(ideal(typical(), sink={"diode_drop_v": sink_drop},
                                source={"diode_drop_v": source_drop}))
    data["rails"] = {"vhigh": vhigh, "vmid": vmid}
    hd2, _, _ = run(data)

    # Plateaus against vmid, from each making edge to the next. The ideal sink stops the fall
    # from vhigh at vmid plus its drop and the source stops the rise from vss at vmid less its
    # own, while the opening mid rests at vmid.
    pulses = []
    for period in range(4):
        base = period * PERIOD
        if period:
            pulses.append((-source_drop, base, base + 5e-9))
        pulses += [(vhigh - vmid, base + 5e-9, base + 75e-9),
                   (sink_drop, base + 75e-9, base + 105e-9),
                   (-vmid, base + 105e-9, base + 175e-9),
                   (-source_drop, base + 175e-9, base + PERIOD)]
    assert hd2 == pytest.approx(fourier_hd2(pulses, PERIOD, 4), abs=0.1)


@pytest.mark.parametrize("switch, start, final", [("high", 5.0, 10.0), ("sink", 10.0, 6.0),
                                                  ("low", 5.0, 0.0), ("source", 0.0, 4.5)])
def test_switch_table_sets_the_edge_time_constant(switch, start, final):
    # The switch under test is a resistor with step conduction, every other switch is ideal,
    # so its edge is a single exponential with the resistor and the output node's 56 pF.
    resistance = {"high": 200.0, "sink": 150.0, "low": 100.0, "source": 300.0}[switch]
    data = quiet_motional(ideal(typical()))
    data["switches"][switch] = {"vds_v": [0.0, 5.0], "current_a": [0.0, 5.0 / resistance],
                                "on_delay_s": 0.0, "on_ramp_s": 0.0,
                                "off_delay_s": 0.0, "off_ramp_s": 0.0}
    if switch in ("sink", "source"):
        data["switches"][switch]["diode_drop_v"] = {"sink": 1.0, "source": 0.5}[switch]
    time, vout = simulate(parse_parameters(data))

    # Making edge in the second period, and 10 ns after it
    making = {"high": 235e-9, "sink": 305e-9, "low": 335e-9, "source": 405e-9}[switch]
    tau = resistance * 56e-12
    assert np.interp(making, time, vout) == pytest.approx(start, abs=1e-3)
    expected = final + (start - final) * math.exp(-10e-9 / tau)
    assert np.interp(making + 10e-9, time, vout) == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("bleeder_ohm", [2500.0, 10000.0])
def test_bleeder_pulls_the_output_to_vmid_in_the_dead_time(bleeder_ohm):
    # Every switch ideal and the motional branch quiet: between the high switch's fall and the
    # sink's rise only the bleeder moves the output, an exponential to vmid with R and 56 pF.
    data = quiet_motional(ideal(typical()))
    data["load"]["bleeder_ohm"] = bleeder_ohm
    parameters = parse_parameters(data)
    time, vout = simulate(parameters)
    edges = enable_edges(parameters.sequence)
    high_off = edges["high"][1][1]
    sink_on = edges["sink"][2][0]
    assert sink_on - high_off == pytest.approx(5e-9)
    assert np.interp(high_off - 0.1e-9, time, vout) == pytest.approx(10.0, abs=1e-4)
    late = sink_on - 0.1e-9
    expected = 5.0 + 5.0 * math.exp(-(late - high_off) / (bleeder_ohm * 56e-12))
    assert np.interp(late, time, vout) == pytest.approx(expected, abs=1e-3)


def test_no_bleeder_holds_the_output_in_the_dead_time():
    data = quiet_motional(ideal(typical()))
    parameters = parse_parameters(data)
    assert math.isinf(parameters.load.bleeder_ohm)
    time, vout = simulate(parameters)
    edges = enable_edges(parameters.sequence)
    high_off, sink_on = edges["high"][1][1], edges["sink"][2][0]
    assert np.interp(sink_on - 0.1e-9, time, vout) == pytest.approx(10.0, abs=1e-4)


def test_swapped_entering_delays_flip_the_width_difference_not_hd2():
    # High and low, and sink and source, share one table and one timing, so only the two
    # entering delays break the symmetry. Zero diode drops bring every mid plateau back to vmid.
    data = quiet_motional(typical())
    switches = data["switches"]
    switches["sink"]["diode_drop_v"] = 0.0
    switches["low"] = copy.deepcopy(switches["high"])
    switches["source"] = copy.deepcopy(switches["sink"])
    swapped = copy.deepcopy(data)
    switches["high"]["on_delay_s"], switches["low"]["on_delay_s"] = 5.5e-9, 3.0e-9
    swapped["switches"]["high"]["on_delay_s"] = 3.0e-9
    swapped["switches"]["low"]["on_delay_s"] = 5.5e-9

    hd2, high, low = run(data)
    hd2_swapped, high_swapped, low_swapped = run(swapped)
    assert (high - low) * 1e9 == pytest.approx([-2.5] * 4, abs=0.05)
    assert (high_swapped - low_swapped) * 1e9 == pytest.approx([2.5] * 4, abs=0.05)
    assert hd2 == pytest.approx(hd2_swapped, abs=0.1)


def test_typical_step_is_converged():
    parameters = load_parameters(TYPICAL)
    hd2 = model_hd2(parameters)
    assert -50 < hd2 < -20
    assert model_hd2(parameters, step_s=10e-12) == pytest.approx(hd2, abs=0.1)


# HD2 FUNCTION
def synthetic(second, shift=37e-9):
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(-20e-9, 4 * PERIOD + 20e-9, 6000)) + shift
    omega = 2 * np.pi / PERIOD
    phase = omega * (time - shift)
    volts = (3.0 + np.sin(phase) + second * np.sin(2 * phase + 0.4) + 0.2 * np.sin(phase / 2)
             + 0.3 * np.sin(3 * phase) + 0.1 * np.sin(4 * phase))
    return time, volts


@pytest.mark.parametrize("second, expected", [(0.01, -40.0), (0.02, -33.979)])
def test_hd2_of_a_known_signal_on_uneven_points(second, expected):
    time, volts = synthetic(second)
    assert hd2_dbc(time, volts, 37e-9, PERIOD, 4) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("window_start", [37e-9 - 25e-9, 37e-9 + 25e-9])
def test_hd2_refuses_a_window_outside_the_data(window_start):
    time, volts = synthetic(0.01)
    with pytest.raises(ModelError, match="not covered"):
        hd2_dbc(time, volts, window_start, PERIOD, 4)


def test_hd2_refuses_garbled_data():
    time, volts = synthetic(0.01)
    volts[100] = np.nan
    with pytest.raises(ModelError):
        hd2_dbc(time, volts, 37e-9, PERIOD, 4)
    with pytest.raises(ModelError):
        hd2_dbc(time[::-1], volts[::-1], 37e-9, PERIOD, 4)


# SWEEP AND COMMAND LINE
def test_sweep_keeps_the_period_and_matches_the_command_line():
    parameters = load_parameters(TYPICAL)
    sweep = sweep_high_low(parameters, [12, 14])
    assert sweep[1] == pytest.approx(model_hd2(parameters), abs=1e-9)

    result = run_model(TYPICAL, "--high-low-clocks", 12, "--mid-clocks", 8)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "hd2_dbc"
    assert float(value) == pytest.approx(sweep[0], abs=1e-3)


def test_command_line_writes_the_waveform(tmp_path):
    waveform = tmp_path / "vout.csv"
    result = run_model(TYPICAL, "--dead-clocks", 2, "--waveform", waveform)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 1
    rows = np.loadtxt(waveform, delimiter=",", skiprows=1)
    assert rows[0, 0] == 0 and rows[-1, 0] >= 830e-9
    assert rows[0, 1] == pytest.approx(5.0) and rows[:, 1].max() > 9.0


def test_command_line_refuses_a_dead_time_longer_than_a_segment():
    result = run_model(TYPICAL, "--dead-clocks", 6)
    assert result.returncode != 0
    assert "dead time" in result.stderr


# PARAMETER FILE
def set_field(data, path, value):
    *parents, key = path
    for parent in parents:
        data = data[parent]
    if value is KeyError:
        del data[key]
    else:
        data[key] = value


GARBLED = [
    (("load", "motional_f"), KeyError, "missing motional_f"),
    (("switches", "sink", "diode_drop_v"), KeyError, "missing diode_drop_v"),
    (("rails", "vmid"), "5.0", "must be a number"),
    (("sequence", "mid_clocks"), 6.5, "whole number"),
    (("switches", "high", "on_ramp_s"), float("nan"), "finite"),
    (("switches", "low", "off_ramp_s"), -1e-9, "must not be below"),
    (("switches", "source", "on_delay_s"), -1e-9, "must not be below"),
    (("switches", "high", "vds_v"), [0.0, 2.0, 1.0], "increasing"),
    (("switches", "low", "vds_v"), [-1.0, 1.0, 2.0], "negative"),
    (("load", "spare_f"), 1e-12, "unknown field"),
    (("load", "bleeder_ohm"), 0.0, "must be above"),
    (("load", "bleeder_ohm"), "5k", "must be a number"),
]


@pytest.mark.parametrize("path, value, reason", GARBLED)
def test_garbled_parameter_file_fails(tmp_path, path, value, reason):
    data = typical()
    set_field(data, path, value)
    if path[-1] == "vds_v":
        data["switches"][path[1]]["current_a"] = [0.0, 0.02, 0.04]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=reason):
        load_parameters(bad)

    result = run_model(bad)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load_parameters(tmp_path / "none.json")
    result = run_model(tmp_path / "none.json")
    assert result.returncode != 0 and "none.json" in result.stderr

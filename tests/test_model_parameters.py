import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import model_bench  # noqa: E402
import model_parameters as parameters  # noqa: E402
import pulser_model  # noqa: E402
from burst_measure import MeasureError  # noqa: E402

NS = 1e-9
VHIGH, VMID, VDD = 10.0, 5.0, 1.8
CAPACITANCE = 20e-12  # large, so a wrong sign of its correction shows in the tables
BLEEDER_OHM = 4000.0  # output to vmid, as the pulser's bleeder

# Switch: enable rise, on delay, on ramp, off delay, off ramp, saturation current, diode drop
TRUTH = {
    "high": (300, 0.30, 0.20, 0.25, 0.30, 0.048, 0.0),
    "sink": (600, 0.45, 0.15, 0.20, 0.10, 0.040, 0.6),
    "low": (900, 0.35, 0.25, 0.40, 0.20, 0.055, 0.0),
    "source": (1200, 0.25, 0.30, 0.15, 0.25, 0.036, 0.7),
}
SIGN = {"high": 1.0, "sink": -1.0, "low": -1.0, "source": 1.0}  # current into the output
FORCED = [  # the output as benches/model_switches.sp forces it at 10 V and 5 V
    (0, 5), (340, 5), (350, 4), (480, 10), (490, 9), (540, 9), (560, 5), (570, 5), (580, 10),
    (640, 10), (650, 10.3), (780, 5), (790, 7), (840, 7), (860, 5), (940, 5), (950, 6), (1080, 0),
    (1090, 1), (1140, 1), (1150, 5), (1160, 5), (1180, 0), (1240, 0), (1250, -0.3), (1380, 5),
    (1390, 3), (1440, 3), (1460, 5)]


def pwl(points, time):
    t, v = zip(*points)
    return np.interp(time, np.array(t) * NS, np.array(v, dtype=float))


def ramp(time, centre, width):
    return np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def curve(volts, saturation):
    """A switch that is 25 ohm at small voltage and saturates."""
    return saturation * np.tanh(np.maximum(volts, 0.0) / (25.0 * saturation))


def switches_vectors():
    time = np.arange(0, 1460.0, 0.02) * NS
    out = pwl(FORCED, time)
    vectors = {"time": time, "out": out}
    into_out = np.zeros_like(time)
    for name, (rise, on_delay, on_ramp, off_delay, off_ramp, saturation, drop) in TRUTH.items():
        enable = pwl([(0, 0), (rise, 0), (rise + 0.2, VDD), (rise + 200, VDD), (rise + 200.2, 0), (1460, 0)], time)
        vectors[parameters.ENABLE[name]] = enable
        on, off = (rise + 0.1) * NS, (rise + 200.1) * NS
        conducting = ramp(time, on + on_delay * NS, on_ramp * NS) * (1 - ramp(time, off + off_delay * NS, off_ramp * NS))
        across = {"high": VHIGH - out, "sink": out - VMID, "low": out, "source": VMID - out}[name] - drop
        into_out += SIGN[name] * conducting * curve(across, saturation)
    vectors["recharge"] = np.zeros_like(time)
    vectors["i(vforce)"] = into_out + (VMID - out) / BLEEDER_OHM - CAPACITANCE * np.gradient(out, time)
    return vectors


@pytest.fixture(scope="module")
def measured():
    return parameters.switches_bench(switches_vectors(), VHIGH, VMID, VDD)


def test_output_capacitance(measured):
    _, capacitance, _ = measured
    assert capacitance == pytest.approx(CAPACITANCE, rel=0.02)


def test_bleeder_conductance(measured):
    *_, bleeder_s = measured
    assert bleeder_s == pytest.approx(1 / BLEEDER_OHM, rel=0.02)


def test_bleeder_of_the_wrong_sign_fails():
    vectors = switches_vectors()
    vectors["i(vforce)"] = vectors["i(vforce)"] - 2 * (VMID - vectors["out"]) / BLEEDER_OHM
    with pytest.raises(MeasureError, match="bleeder"):
        parameters.switches_bench(vectors, VHIGH, VMID, VDD)


def test_output_not_held_for_the_bleeder_fails():
    vectors = switches_vectors()
    vectors["out"] = vectors["out"] + 0.2
    with pytest.raises(MeasureError, match="not held"):
        parameters.switches_bench(vectors, VHIGH, VMID, VDD)


@pytest.mark.parametrize("name", list(TRUTH))
def test_conduction_edges(measured, name):
    switches, _, _ = measured
    _, on_delay, on_ramp, off_delay, off_ramp, _, _ = TRUTH[name]
    switch = switches[name]
    assert switch["on_delay_s"] == pytest.approx(on_delay * NS, abs=0.02 * NS)
    assert switch["off_delay_s"] == pytest.approx(off_delay * NS, abs=0.02 * NS)
    assert switch["on_ramp_s"] == pytest.approx(on_ramp * NS, rel=0.15)
    assert switch["off_ramp_s"] == pytest.approx(off_ramp * NS, rel=0.15)


@pytest.mark.parametrize("name", list(TRUTH))
def test_current_table(measured, name):
    switches, _, _ = measured
    *_, saturation, drop = TRUTH[name]
    switch = switches[name]
    table_v, table_i = np.array(switch["vds_v"]), np.array(switch["current_a"])
    assert table_v[0] == 0.0 and table_i[0] == 0.0
    for volts in (0.5, 2.0, 4.0):
        assert np.interp(volts, table_v, table_i) == pytest.approx(curve(volts, saturation), rel=0.03, abs=1e-3)
    if drop:
        assert switch["diode_drop_v"] == pytest.approx(drop, abs=0.03)
    else:
        assert "diode_drop_v" not in switch


def test_current_of_the_wrong_sign_fails():
    vectors = switches_vectors()
    vectors["i(vforce)"] = -vectors["i(vforce)"]
    with pytest.raises(MeasureError):
        parameters.switches_bench(vectors, VHIGH, VMID, VDD)


def test_missing_current_fails():
    vectors = switches_vectors()
    del vectors["i(vforce)"]
    with pytest.raises(MeasureError, match="i\\(vforce\\)"):
        parameters.switches_bench(vectors, VHIGH, VMID, VDD)


def test_switch_that_never_turns_on_fails():
    vectors = switches_vectors()
    vectors["low_on"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="low_on"):
        parameters.switches_bench(vectors, VHIGH, VMID, VDD)


# EDGES INTO THE LOAD
DELAYS = {"high": 3.4, "sink": 2.9, "low": 3.7, "source": 3.1}


def edges_vectors(delays=DELAYS, idle=4.7):
    time = np.arange(0, 560.0, 0.05) * NS
    step = 1.0  # ns, linear output edges centred on each delay
    levels = [(0, idle), (300, idle)]
    for name, start, low, high in (("high", 335, idle, VHIGH), ("sink", 405, VHIGH, 5.6),
                                   ("low", 435, 5.6, 0.0), ("source", 505, 0.0, 4.4)):
        centre = start + 0.1 + delays[name]
        middle = (VHIGH + VMID) / 2 if name in ("high", "sink") else VMID / 2
        # place the edge so that it crosses its measuring level at the centre
        fraction = (middle - low) / (high - low)
        levels += [(centre - fraction * step, low), (centre + (1 - fraction) * step, high)]
    levels.append((560, 4.4))
    vectors = {"time": time, "out": pwl(levels, time)}
    for name, pulses in (("high_on", [(335, 400)]), ("mid_sink_on", [(300, 330), (405, 600)]),
                         ("low_on", [(435, 500)]), ("mid_source_on", [(300, 430), (505, 600)])):
        points = [(0, 0)]
        for rise, fall in pulses:
            points += [(rise, 0), (rise + 0.2, VDD), (fall, VDD), (fall + 0.2, 0)]
        vectors[name] = pwl(points + [(560, 0)], time)
    return vectors


def test_edge_delays_each_switch():
    delays, idle = parameters.edges_bench(edges_vectors(), VHIGH, VMID, VDD)
    for name, expected in DELAYS.items():
        assert delays[name] == pytest.approx(expected * NS, abs=0.01 * NS), name
    assert idle == pytest.approx(4.7, abs=1e-3)


def test_edge_delays_follow_their_switch():
    swapped = {"high": 3.7, "sink": 3.1, "low": 3.4, "source": 2.9}
    delays, _ = parameters.edges_bench(edges_vectors(swapped), VHIGH, VMID, VDD)
    for name, expected in swapped.items():
        assert delays[name] == pytest.approx(expected * NS, abs=0.01 * NS), name


def test_edges_without_a_sink_fail():
    vectors = edges_vectors()
    vectors["mid_sink_on"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        parameters.edges_bench(vectors, VHIGH, VMID, VDD)


# BENCH
def test_deck_inlines_includes_after_header(tmp_path):
    text = model_bench.deck_text("model_edges.sp", "/corner/header.spice", "/corner/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* Zanthra")
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert ".subckt pulser" in text and ".subckt sequencer_output" in text
    assert "$ROOT" not in text
    assert not any(line.startswith(".include circuits") for line in lines)


def test_deck_save_replaced():
    text = model_bench.deck_text("burst.sp", "h", "n", save="time out")
    assert "save time out" in text and "save all" not in text


def test_burst_hd2_window_from_sink_edge():
    period = 200 * NS
    time = np.sort(np.concatenate([np.arange(0, 1200, 0.1), np.arange(0.03, 1200, 0.7)])) * NS
    start = 243.3 * NS
    phase = 2 * np.pi * (time - start) / period
    out = np.sin(phase) + 0.01 * np.sin(2 * phase)
    sink = np.where(time < start, VDD, 0.0)
    sequence = pulser_model.Sequence(5e-9, 1, 14, 6, 4)
    vectors = {"time": time, "out": out, "mid_sink_on": sink}
    assert model_bench.burst_hd2(vectors, VDD, sequence) == pytest.approx(-40.0, abs=0.1)
    with pytest.raises(MeasureError):
        model_bench.burst_hd2({"time": time, "out": out, "mid_sink_on": np.zeros_like(time)}, VDD, sequence)


def test_model_sequence_is_the_burst_benchs():
    """The model's burst must be the one that the burst bench asks of the sequencer."""
    root = Path(__file__).resolve().parent.parent
    burst = (root / "benches" / "burst.sp").read_text()
    drive = (root / "benches" / "sequencer_drive.inc").read_text()
    settings = dict(re.findall(r"\b(dead_time|high_low_width|mid_width)=(\d+)", burst))
    periods = re.search(r"\bperiods=(\d+)", drive)
    assert int(settings["dead_time"]) == model_bench.SEQUENCE["dead_clocks"]
    assert int(settings["high_low_width"]) == model_bench.SEQUENCE["high_low_clocks"]
    assert int(settings["mid_width"]) == model_bench.SEQUENCE["mid_clocks"]
    assert "periods=" not in burst and int(periods.group(1)) == model_bench.SEQUENCE["periods"]


def test_edges_deck_is_the_models_first_period():
    """The fitting deck's enables must be the model's opening segment and first period."""
    root = Path(__file__).resolve().parent.parent
    text = (root / "benches" / "model_edges.sp").read_text().replace("\n+", " ")
    steps = {}
    for name in parameters.SWITCHES:
        line = re.search(rf"^V{name}_drive .*$", text, re.MULTILINE).group(0)
        steps[name] = [(int(when) * NS, level == "{vdd}")
                       for when, level in re.findall(r"\{(\d+)n\+edge\}\s+(\{vdd\}|0)", line)]
    opening = steps["sink"][0][0]

    sequence = pulser_model.Sequence(**dict(model_bench.SEQUENCE, periods=1))
    for name, edges in pulser_model.enable_edges(sequence).items():
        rises = [opening + rise for rise, _ in edges]
        falls = [opening + fall for _, fall in edges if fall != float("inf")]
        assert [when for when, up in steps[name] if up] == pytest.approx(rises, abs=1e-12), name
        assert [when for when, up in steps[name] if not up] == pytest.approx(falls, abs=1e-12), name

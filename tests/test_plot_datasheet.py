import numpy as np
import pytest

import plot_datasheet
import pulser_model
import rawfile
from burst_synth import DEAD, OPEN_WIDTH, PERIOD, T_OPEN, VDD, Burst
from helpers import parse_figures, run_script
from plot_datasheet import DatasheetError, edge, period_edges, spectrum, ten_ninety, window_start
from rawwrite import write_raw

NS = 1e-9
US = 1e-6
START_NS = T_OPEN + OPEN_WIDTH
DECK = "* run at {process}, {vdd} V, {temp} C\n.temp {temp}\n.param vdd={vdd}\n" \
       ".param vhigh=10.0\n.param vmid=5.0\n"
FIGURES = ("datasheet_burst.png", "datasheet_spectrum.png", "datasheet_edges.png",
           "datasheet_startup.png")


def fourth_period(values, others):
    """Per-segment values: others everywhere, values (high, mid, low, mid) in the fourth period."""
    return [others] * 12 + list(values)


def run_of(burst, label="slow"):
    vectors = burst.vectors()
    return {"label": label, "vectors": vectors, "start": window_start(vectors, VDD),
            "settings": {"vdd": VDD}}


# EDGE TIMES
@pytest.mark.parametrize("sign", [1, -1])
def test_ten_ninety_of_a_straight_ramp(sign):
    time = np.linspace(0, 40 * NS, 401)
    out = 5 + sign * np.interp(time, [10 * NS, 20 * NS], [0.0, 5.0])
    t10, t90 = ten_ninety(time, out, 5.0, 5.0 + sign * 5.0, 0.0, 40 * NS)
    assert t10 == pytest.approx(11 * NS, abs=1e-13)
    assert t90 == pytest.approx(19 * NS, abs=1e-13)


def test_ten_ninety_of_a_step_the_wrong_way_fails():
    time = np.linspace(0, 40 * NS, 401)
    out = np.interp(time, [10 * NS, 20 * NS], [5.0, 0.0])
    with pytest.raises(DatasheetError, match="10% crossing"):
        ten_ninety(time, out, 0.0, 5.0, 0.0, 40 * NS)


def test_each_edge_of_the_fourth_period_gets_its_own_ramp_and_delay():
    ramps = (3.0, 5.0, 7.0, 9.0)           # high rise, high fall, low fall, low rise
    delays = (1.0, 2.0, 3.0, 4.0)
    burst = Burst(ramps=fourth_period(ramps, 1.0), delays=fourth_period(delays, 0.5))
    edges = dict(period_edges(run_of(burst)))
    names = ("high rise", "high fall", "low fall", "low rise")
    assert list(edges) == list(names)
    for index, (name, ramp, delay) in enumerate(zip(names, ramps, delays)):
        found = edges[name]
        make = (START_NS + 3 * PERIOD + (0, 70, 100, 170)[index] + DEAD) * NS
        assert found["make"] == pytest.approx(make, abs=1e-12)
        assert found["ten_ninety_s"] == pytest.approx(0.8 * ramp * NS, abs=1e-12)
        assert found["t10"] - found["make"] == pytest.approx((delay + 0.1 * ramp) * NS, abs=1e-12)


def test_last_edge_ends_with_the_burst_not_the_hold():
    burst = Burst(ramps=fourth_period((3.0, 5.0, 7.0, 9.0), 1.0))
    run = run_of(burst)
    time = run["vectors"]["time"]
    run["vectors"]["out"] = run["vectors"]["out"] + np.interp(
        time, [burst.burst_end * NS, burst.t_close * NS], [0.0, 2.0])
    edges = dict(period_edges(run))
    assert edges["low rise"]["to"] == pytest.approx(5.0, abs=1e-9)
    assert edges["low rise"]["ten_ninety_s"] == pytest.approx(7.2 * NS, abs=1e-12)


def test_edge_going_the_wrong_way_fails():
    vectors = Burst().vectors()
    vectors["high_on"], vectors["low_on"] = vectors["low_on"], vectors["high_on"]
    start = window_start(vectors, VDD) + 3 * PERIOD * NS
    with pytest.raises(DatasheetError, match="wrong way"):
        edge(vectors, VDD, "high_on", +1, start, start + PERIOD * NS)


def test_window_opens_at_the_first_sink_off_edge():
    assert window_start(Burst().vectors(), VDD) == pytest.approx(START_NS * NS, abs=1e-12)


def test_no_sink_off_edge_fails():
    vectors = Burst().vectors()
    vectors["mid_sink_on"] = np.zeros_like(vectors["time"])
    with pytest.raises(DatasheetError, match="no burst"):
        window_start(vectors, VDD)


# SPECTRUM
def test_spectrum_scaling_and_bins_match_hd2():
    start, window = 100 * NS, 800 * NS
    time = np.sort(np.concatenate([np.linspace(0, 1 * US, 7001), [start, start + window]]))
    phase = 2 * np.pi * 5e6 * time
    out = 5 + 2.0 * np.sin(phase) + 0.2 * np.sin(2 * phase) + 1.0 * np.cos(3 * phase)
    frequency, dbc = spectrum(time, out, start)
    assert frequency[4] == pytest.approx(5e6)
    assert frequency[8] == pytest.approx(10e6)
    assert np.argmax(dbc[1:]) + 1 == 4
    assert dbc[8] == pytest.approx(-20.0, abs=0.02)
    assert dbc[12] == pytest.approx(-6.02, abs=0.02)
    assert dbc[8] == pytest.approx(pulser_model.hd2_dbc(time, out, start, 200 * NS, 4), abs=1e-9)


def test_spectrum_window_past_the_run_fails():
    time = np.linspace(0, 500 * NS, 501)
    with pytest.raises(DatasheetError, match="outside the run"):
        spectrum(time, np.sin(2 * np.pi * 5e6 * time), 0.0)


# COMMAND
def burst_folder(root, label, process, temp, **options):
    folder = root / f"{label}_temp_{temp}"
    folder.mkdir()
    (folder / "run.sp").write_text(DECK.format(process=process, vdd=VDD, temp=temp))
    vectors = Burst(step=0.5, **options).vectors()
    vectors["recharge"] = np.zeros_like(vectors["time"])
    write_raw(folder / "burst.raw", vectors)
    return folder


def startup_folder(root, missing=()):
    folder = root / "startup_tt"
    folder.mkdir()
    (folder / "run.sp").write_text(DECK.format(process="tt", vdd=VDD, temp=27))
    time = np.linspace(0, 40 * US, 401)
    ramp = np.interp(time, [10 * US, 20 * US], [0.0, 1.0])
    vectors = {"time": time, "vhigh": 10 * ramp, "vmid": 5 * ramp, "vdd": VDD * ramp,
               "out": 5 * ramp, "xdut.gate_high": 6.4 * ramp}
    write_raw(folder / "startup_together_low.raw",
              {name: value for name, value in vectors.items() if name not in missing})
    return folder


def command(tt, slow, startup, output):
    return ("--burst", f"tt={tt}", f"slow={slow}", "--startup", str(startup),
            "--source", "schematic", "--output-dir", str(output))


def test_command_draws_four_figures_and_prints_the_period_edges(tmp_path):
    tt = burst_folder(tmp_path, "tt", "tt", 27)
    slow = burst_folder(tmp_path, "slow", "ss", -20, ramps=fourth_period((3.0, 5.0, 7.0, 9.0), 1.0))
    result = run_script("plot_datasheet.py", *command(tt, slow, startup_folder(tmp_path),
                                                      tmp_path / "doc"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["slow_high_rise_ns"] == pytest.approx(2.4, abs=1e-3)
    assert figures["slow_low_rise_ns"] == pytest.approx(7.2, abs=1e-3)
    assert set(figures) >= {"hd2_tt_dbc", "hd2_slow_dbc"}
    for name in FIGURES:
        size = (tmp_path / "doc" / name).stat().st_size
        assert 0 < size < 150_000


def test_missing_rawfile_exits_non_zero(tmp_path):
    tt = burst_folder(tmp_path, "tt", "tt", 27)
    slow = burst_folder(tmp_path, "slow", "ss", -20)
    (slow / "burst.raw").unlink()
    result = run_script("plot_datasheet.py", *command(tt, slow, startup_folder(tmp_path),
                                                      tmp_path / "doc"))
    assert result.returncode != 0
    assert "no such rawfile" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("fault, message", [
    ("no_vector", "no vector mid_source_on"),
    ("garbled", "bytes of data"),
    ("swapped_corner", "not at the tt corner"),
    ("startup_vector", "no vector vmid"),
    ("no_deck", "no run.sp"),
])
def test_missing_or_garbled_input_fails(tmp_path, fault, message):
    tt = burst_folder(tmp_path, "tt", "tt", 27)
    slow = burst_folder(tmp_path, "slow", "ss", -20,
                        missing=["mid_source_on"] if fault == "no_vector" else ())
    startup = startup_folder(tmp_path, missing=["vmid"] if fault == "startup_vector" else ())
    if fault == "garbled":
        data = (slow / "burst.raw").read_bytes()
        (slow / "burst.raw").write_bytes(data[:-100])
    if fault == "swapped_corner":
        tt, slow = slow, tt
    if fault == "no_deck":
        (startup / "run.sp").unlink()
    with pytest.raises((DatasheetError, rawfile.RawError), match=message):
        plot_datasheet.main(command(tt, slow, startup, tmp_path / "doc"))
    assert not (tmp_path / "doc").exists()

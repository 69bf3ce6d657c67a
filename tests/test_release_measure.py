import numpy as np
import pytest

from burst_measure import MeasureError
from helpers import parse_figures, run_script
from rawwrite import write_raw
from release_measure import release_time

NS = 1e-9

CELLS = """\
.subckt high_switch gate_high out vhigh
XMIN drain gate vhigh vhigh sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMCAS out gate_high tail vhigh sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
.ends high_switch
.subckt pulser high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd vss
xhigh gate_high out vhigh high_switch
.ends pulser
"""
RUN = "* run\nxdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd 0 pulser\n"


def pwl(points, time):
    t, v = zip(*points)
    return np.interp(time, np.array(t) * NS, np.array(v))


def release_vectors(ringing=((650, 10.8), (700, -0.5))):
    """High on 100 to 400 ns, sink on 450 to 600 ns: the release is at 600.1 ns.

    Out touches 10.3 V before the release, which must not count, and rings after it."""
    corners = [0, 100, 100.2, 300, 400, 400.2, 450, 450.2, 600, 600.2, 650, 700, 800, 1000]
    time = np.array(sorted(set(corners + [t for t, _ in ringing]))) * NS
    return {
        "time": time,
        "high_on": pwl([(0, 0), (100, 0), (100.2, 1.8), (400, 1.8), (400.2, 0), (1000, 0)], time),
        "mid_sink_on": pwl([(0, 0), (450, 0), (450.2, 1.8), (600, 1.8), (600.2, 0), (1000, 0)], time),
        "mid_source_on": np.zeros_like(time),
        "low_on": np.zeros_like(time),
        "vhigh": np.full_like(time, 10.0),
        "out": pwl([(0, 5), (200, 5), (300, 10.3), (400, 5), (600, 5), *ringing, (800, 5), (1000, 5)],
                   time),
        "xdut.gate_high": np.full_like(time, 6.0),
        "xdut.xhigh.drain": np.full_like(time, 9.5),
        "xdut.xhigh.tail": np.full_like(time, 11.0),
        # input gate 1 V below vhigh, 2.5 V below it at 300 ns and 1.2 V below it at 700 ns
        "xdut.xhigh.gate": pwl([(0, 9), (200, 9), (300, 7.5), (400, 9), (600, 9), (700, 8.8),
                                (800, 9), (1000, 9)], time),
    }


def bench_dir(tmp_path, vectors=None):
    write_raw(tmp_path / "release.raw", vectors or release_vectors())
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "run.log").write_text("Transient analysis time = 12.5\nTransient timepoints = 900\n")
    return tmp_path


def measure(tmp_path, vectors=None, env=None):
    env = {"SIGNOFF_DIR": str(bench_dir(tmp_path, vectors)), "SIGNOFF_VDD": "1.8", **(env or {})}
    return run_script("release_measure.py", env=env)


# KNOWN ANSWER
@pytest.mark.parametrize("ringing", [((650, 10.8), (700, -0.5)), ((650, -0.5), (700, 10.8))])
def test_figures_after_the_release(tmp_path, ringing):
    result = measure(tmp_path, release_vectors(ringing))
    assert result.returncode == 0, result.stderr
    f = parse_figures(result.stdout)
    assert f["release_ns"] == pytest.approx(600.1, abs=1e-3)
    assert f["out_above_high_v"] == pytest.approx(0.8, abs=1e-6)
    assert f["out_below_low_v"] == pytest.approx(0.5, abs=1e-6)
    # xmin: 2.5 V at 300 ns over the run, 1.2 V at 700 ns after the release
    assert f["lv_stress_v"] == pytest.approx(2.5, abs=1e-6)
    assert f["lv_stress_after_v"] == pytest.approx(1.2, abs=1e-6)
    # xmcas: gate 6 V against its source at 11 V; out -0.5 V against 11 V after the release
    assert f["hv_vgs_v"] == pytest.approx(5.0, abs=1e-6)
    assert f["hv_vds_v"] == pytest.approx(11.5, abs=1e-6)
    assert f["hv_vds_after_v"] == pytest.approx(11.5, abs=1e-6)
    assert f["timepoints"] == 900


def test_out_within_its_rails_gives_negative_figures(tmp_path):
    f = parse_figures(measure(tmp_path, release_vectors(((650, 9.0), (700, 1.0)))).stdout)
    assert f["out_above_high_v"] == pytest.approx(-1.0, abs=1e-6)
    assert f["out_below_low_v"] == pytest.approx(-1.0, abs=1e-6)


# RELEASE TIME
def test_release_is_the_last_falling_enable():
    vectors = release_vectors()
    vectors["high_on"], vectors["mid_sink_on"] = vectors["mid_sink_on"], vectors["high_on"]
    assert release_time(vectors, 1.8) == pytest.approx(600.1 * NS)


def test_release_fails_while_an_enable_is_still_on():
    vectors = release_vectors()
    vectors["low_on"] = np.where(vectors["time"] > 900 * NS, 1.8, 0.0)
    with pytest.raises(MeasureError, match="low_on is still on"):
        release_time(vectors, 1.8)


def test_release_fails_when_no_enable_rises():
    vectors = release_vectors()
    vectors["high_on"] = vectors["mid_sink_on"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="no enable ever rises"):
        release_time(vectors, 1.8)


# MISSING INPUTS
def test_fails_without_the_supply_value(tmp_path):
    result = run_script("release_measure.py", env={"SIGNOFF_DIR": str(bench_dir(tmp_path))})
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr


def test_fails_on_a_missing_rawfile(tmp_path):
    (bench_dir(tmp_path) / "release.raw").unlink()
    result = run_script("release_measure.py", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0 and "release.raw" in result.stderr


def test_fails_without_the_output_vector(tmp_path):
    vectors = release_vectors()
    del vectors["out"]
    result = measure(tmp_path, vectors)
    assert result.returncode != 0 and "vector out missing" in result.stderr

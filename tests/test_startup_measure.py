import re

import numpy as np
import pytest

import rawfile
import spice_netlist
import startup_measure
from burst_measure import BIAS_RAILS, MeasureError
from burst_synth import RAILS as BIAS_FINAL
from helpers import parse_figures, run_script
from rawwrite import write_raw
from startup_measure import case_files, settle_figure, startup_figures

US = 1e-6
SUPPLY_FINAL = {"vhigh": 10.0, "vmid": 5.0, "vdd": 1.8}

CELLS = """\
.subckt cascode d g s
XMHV d g s 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends cascode
.subckt pulser high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd vss
XMLV lvd lvg vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xcas vhigh hvg hvs cascode
.ends pulser
"""
RUN = "* run\nxdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd 0 pulser\n"
DEVICES = spice_netlist.devices_of(CELLS + RUN, "pulser")


def triangle(t, centre, half_width, height):
    return height * np.clip(1 - np.abs(t - centre) / half_width, 0, None)


def startup_case(starts=None, bias_ends=None, end=40.0, lv_peak=1.5, hv_peak=4.0,
                 ties=None, bias_extra=None, step=0.05, reference=0.48):
    """Times in us. Each supply ramps from 0 in 10 us from its start (1 us by
    default), so it is within 1% of its final value 0.1 us before its ramp ends.
    Each bias rail runs to 0.5 V short of its final value by 1 us before its end
    time (14 us by default), then to its final value at 0.5 V/us: within 50 mV
    0.1 us before its end time. lv_peak and hv_peak are the peaks of the one
    1.8 V device's drain-gate voltage (at 5 us) and the g5v0d10v5 device's
    gate-source voltage (at 6 us). The reference voltage rises to its value by 14 us."""
    starts = {**{name: 1.0 for name in SUPPLY_FINAL}, **(starts or {})}
    bias_ends = {**{rail: 14.0 for rail in BIAS_RAILS}, **(bias_ends or {})}
    corners = [np.arange(0.0, end + step / 2, step), [5.0, 6.0]]
    corners += [[s, s + 10.0] for s in starts.values()]
    corners += [[e - 1.0, e] for e in bias_ends.values()]
    t = np.unique(np.round(np.concatenate(corners), 9))
    t = t[t <= end]
    v = {"time": t * US}
    for name, final in SUPPLY_FINAL.items():
        v[name] = np.interp(t, [starts[name], starts[name] + 10.0], [0.0, final])
    for rail, final in BIAS_FINAL.items():
        e = bias_ends[rail]
        v[f"xdut.{rail}"] = np.interp(t, [0.0, e - 1.0, e], [0.0, final - 0.5, final])
    for rail, extra in (bias_extra or {}).items():
        v[f"xdut.{rail}"] = v[f"xdut.{rail}"] + extra(t)
    v["xdut.xbias.s1"] = np.interp(t, [0.0, 14.0], [0.0, reference])
    v["xdut.lvd"] = triangle(t, 5.0, 0.5, lv_peak)
    v["xdut.lvg"] = np.zeros_like(t)
    v["xdut.hvg"] = triangle(t, 6.0, 0.5, -hv_peak)
    v["xdut.hvs"] = np.zeros_like(t)
    for name, (when, amps) in (ties or {}).items():
        v[name] = triangle(t, when, 0.5, amps)
    return v


# SETTLING
@pytest.mark.parametrize("late", [BIAS_RAILS[0], BIAS_RAILS[3], BIAS_RAILS[-1]])
def test_settle_waits_for_the_latest_bias_rail(late):
    # supplies within 1% at 10.9 us; bias rails within 50 mV at 13.9 us, one at 19.9 us
    assert settle_figure(startup_case()) == pytest.approx(3.0 * US, rel=1e-9)
    vectors = startup_case(bias_ends={late: 20.0, BIAS_RAILS[5]: 17.0})
    assert settle_figure(vectors) == pytest.approx(9.0 * US, rel=1e-9)


@pytest.mark.parametrize("last", ["vhigh", "vmid", "vdd"])
def test_settle_starts_from_the_last_supply(last):
    # each supply first in turn; the last reaches 1% of its value 0.1 us before its ramp ends
    others = [name for name in SUPPLY_FINAL if name != last]
    starts = {others[0]: 1.0, others[1]: 11.0, last: 21.0}
    vectors = startup_case(starts=starts, bias_ends={"clamp_low": 35.0})
    assert settle_figure(vectors) == pytest.approx((34.9 - 30.9) * US, rel=1e-9)


def test_settle_is_from_the_last_time_a_bias_rail_comes_back_into_its_band():
    # gate_low enters its band at 13.9 us, leaves it again for a 0.2 V bump at 20 us
    # (out of band from 19.625 to 20.375 us), then stays
    vectors = startup_case(bias_extra={"gate_low": lambda t: triangle(t, 20.0, 0.5, 0.2)})
    assert settle_figure(vectors) == pytest.approx((20.375 - 10.9) * US, rel=1e-9)


def test_settle_of_a_rail_coming_down_into_its_band():
    vectors = startup_case(bias_ends={"clamp_high": 16.0})
    t = vectors["time"] / US
    # clamp_high 1 V above its final value at 15 us, down at 1 V/us: in band at 15.95 us
    vectors["xdut.clamp_high"] = np.interp(t, [0, 15.0, 16.0], [0.0, 9.7, 8.7])
    assert settle_figure(vectors) == pytest.approx((15.95 - 10.9) * US, rel=1e-9)


def test_settle_is_zero_when_the_bias_rails_settle_before_the_supplies():
    vectors = startup_case(starts={"vdd": 11.0}, bias_ends={r: 12.0 for r in BIAS_RAILS})
    assert settle_figure(vectors) == 0.0


def test_a_supply_still_ramping_at_the_end_never_settles():
    with pytest.raises(MeasureError, match="rail vmid never settles"):
        settle_figure(startup_case(starts={"vmid": 29.0}, end=39.5))


def test_a_supply_held_too_short_before_the_end_never_settles():
    # vdd's ramp ends 3 us before the end: held for less than SETTLE_HOLD_S
    assert startup_measure.SETTLE_HOLD_S == pytest.approx(5e-6)
    with pytest.raises(MeasureError, match="rail vdd never settles"):
        settle_figure(startup_case(starts={"vdd": 27.0}, bias_ends={"gate_sink": 30.0}))


def test_a_bias_rail_still_moving_at_the_end_has_not_settled():
    with pytest.raises(MeasureError, match="bias rail gate_source has not settled"):
        settle_figure(startup_case(bias_ends={"gate_source": 37.0}))


@pytest.mark.parametrize("name", ["vdd", "xdut.clamp_sink"])
def test_a_missing_rail_fails(name):
    vectors = startup_case()
    del vectors[name]
    with pytest.raises(MeasureError, match=re.escape(f"vector {name} missing")):
        settle_figure(vectors)


# WORST OVER CASES
@pytest.mark.parametrize("worse", ["all_high", "vdd_first_low"])
def test_worst_case_is_picked_in_either_order(worse):
    bad = startup_case(bias_ends={"gate_high": 22.0}, lv_peak=1.8, hv_peak=5.2,
                       ties={"i(vtie_high)": (8.0, -3e-6)})
    good = startup_case(lv_peak=1.2, hv_peak=3.1, ties={"i(vtie_high)": (8.0, 2e-6)})
    better = "vdd_first_low" if worse == "all_high" else "all_high"
    f = startup_figures([("all_high", bad if worse == "all_high" else good),
                         ("vdd_first_low", bad if worse == "vdd_first_low" else good)], DEVICES)
    assert f["lv_stress_v"] == pytest.approx(1.8)
    assert f["hv_vgs_v"] == pytest.approx(5.2)
    assert f["settle_us"] == pytest.approx(21.9 - 10.9)
    assert f[f"lv_stress_{worse}_v"] == pytest.approx(1.8)
    assert f[f"lv_stress_{better}_v"] == pytest.approx(1.2)
    assert f[f"hv_vgs_{worse}_v"] == pytest.approx(5.2)
    assert f[f"hv_vgs_{better}_v"] == pytest.approx(3.1)
    assert f[f"settle_{worse}_us"] == pytest.approx(11.0)
    assert f[f"settle_{better}_us"] == pytest.approx(3.0)
    assert f["tie_high_ua"] == pytest.approx(3.0)


def test_tie_currents_top_level_and_inside_the_pulser():
    vectors = startup_case(ties={"i(vtie_mid)": (7.0, 4.5e-6),
                                 "i(v.xdut.xmid.vtie_dnw)": (9.0, -0.25e-6),
                                 "i(vhigh)": (9.0, 1e-3)})
    f = startup_figures([("all", vectors)], DEVICES)
    assert f["tie_mid_ua"] == pytest.approx(4.5)
    assert f["tie_xdut_xmid_dnw_ua"] == pytest.approx(0.25)
    assert not any(name.startswith("tie_") and "vhigh" in name for name in f)


def test_a_case_without_ties_gives_no_tie_figure():
    f = startup_figures([("all", startup_case())], DEVICES)
    assert set(f) == {"lv_stress_v", "hv_vgs_v", "settle_us",
                      "lv_stress_all_v", "hv_vgs_all_v", "settle_all_us"}


# DESIGNED OPERATING POINT
def operating_point(shifts=None, reference=0.48):
    """Every supply and bias rail at its final value, a rail moved by shifts[rail] volts."""
    point = {name: np.array([value]) for name, value in SUPPLY_FINAL.items()}
    for rail, final in BIAS_FINAL.items():
        point[f"xdut.{rail}"] = np.array([final + (shifts or {}).get(rail, 0.0)])
    point["xdut.xbias.s1"] = np.array([reference])
    return point


def test_rail_error_is_the_largest_distance_from_the_design():
    # the synthetic clamp offsets are all 1.3 V; the design has gate_low 40 mV lower
    f = startup_figures([("all", startup_case())], DEVICES, operating_point({"gate_low": -0.04}))
    assert f["rail_error_v"] == pytest.approx(0.04)
    assert f["rail_error_all_v"] == pytest.approx(0.04)
    assert f["clamp_offset_min_v"] == pytest.approx(1.3) and f["clamp_offset_max_v"] == pytest.approx(1.3)
    assert f["reference_min_v"] == pytest.approx(0.48) and f["reference_op_v"] == pytest.approx(0.48)


@pytest.mark.parametrize("order", [1, -1])
def test_clamp_offsets_and_reference_take_the_worst_case(order):
    # clamp_high 0.1 V above its design is a 1.2 V offset; clamp_source 0.05 V below is 1.35 V
    low = startup_case(bias_extra={"clamp_high": lambda t: 0.1 * (t > 15.0)}, reference=0.05)
    high = startup_case(bias_extra={"clamp_source": lambda t: -0.05 * (t > 15.0)})
    cases = [("vhigh_last_low", low), ("vdd_last_high", high)][::order]
    f = startup_figures(cases, DEVICES, operating_point())
    assert f["clamp_offset_min_v"] == pytest.approx(1.2)
    assert f["clamp_offset_max_v"] == pytest.approx(1.35)
    assert f["rail_error_v"] == pytest.approx(0.1)
    assert f["rail_error_vdd_last_high_v"] == pytest.approx(0.05)
    assert f["reference_min_v"] == pytest.approx(0.05)
    assert f["reference_vhigh_last_low_v"] == pytest.approx(0.05)
    assert f["reference_vdd_last_high_v"] == pytest.approx(0.48)


def test_clamp_offsets_of_the_low_and_sink_rails():
    # clamp_low is read from vss, clamp_sink from vmid: each 0.1 V high is 1.4 V
    case = startup_case(bias_extra={"clamp_low": lambda t: 0.1 * (t > 15.0),
                                    "clamp_sink": lambda t: 0.1 * (t > 15.0)})
    f = startup_figures([("all", case)], DEVICES, operating_point())
    assert f["clamp_offset_max_v"] == pytest.approx(1.4) and f["clamp_offset_min_v"] == pytest.approx(1.3)


def test_a_missing_reference_fails():
    case = startup_case()
    del case["xdut.xbias.s1"]
    with pytest.raises(MeasureError, match="xdut.xbias.s1 missing"):
        startup_figures([("all", case)], DEVICES, operating_point())


# FILES AND COMMAND LINE
def bench_dir(folder, cases=None, cells=CELLS, designed=True):
    for case, vectors in (cases or {"all_low": startup_case()}).items():
        write_raw(folder / f"startup_{case}.raw", vectors)
    if designed:
        write_raw(folder / "bias_op.raw", operating_point(), plotname="Operating Point")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(RUN)
    return folder


def test_case_files_are_found_by_name(tmp_path):
    bench_dir(tmp_path, {"vhigh_first_high": startup_case(), "all_low": startup_case()})
    (tmp_path / "burst.raw").write_bytes(b"")
    (tmp_path / "startup.raw").write_bytes(b"")
    assert list(case_files(tmp_path)) == ["all_low", "vhigh_first_high"]


def test_no_case_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no startup_<case>.raw"):
        case_files(tmp_path)


def test_command_line_prints_worst_and_each_case(tmp_path):
    cases = {"all_low": startup_case(lv_peak=1.7, ties={"i(vtie_high)": (8.0, 1.5e-6)}),
             "vmid_first_high": startup_case(starts={"vhigh": 11.0, "vdd": 11.0},
                                             bias_ends={"clamp_sink": 26.0}, hv_peak=4.4)}
    result = run_script("startup_measure.py", env={"SIGNOFF_DIR": str(bench_dir(tmp_path, cases))})
    assert result.returncode == 0, result.stderr
    f = parse_figures(result.stdout)
    assert f == pytest.approx({
        "lv_stress_v": 1.7, "hv_vgs_v": 4.4, "settle_us": 25.9 - 20.9,
        "lv_stress_all_low_v": 1.7, "hv_vgs_all_low_v": 4.0, "settle_all_low_us": 3.0,
        "lv_stress_vmid_first_high_v": 1.5, "hv_vgs_vmid_first_high_v": 4.4,
        "settle_vmid_first_high_us": 5.0, "tie_high_ua": 1.5,
        "rail_error_v": 0.0, "clamp_offset_max_v": 1.3, "clamp_offset_min_v": 1.3,
        "reference_min_v": 0.48, "reference_op_v": 0.48,
        "rail_error_all_low_v": 0.0, "reference_all_low_v": 0.48,
        "rail_error_vmid_first_high_v": 0.0, "reference_vmid_first_high_v": 0.48}, rel=1e-5, abs=1e-9)


def test_command_line_takes_the_folder_as_argument(tmp_path):
    result = run_script("startup_measure.py", "--dir", str(bench_dir(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["settle_us"] == pytest.approx(3.0)


def failure(folder):
    result = run_script("startup_measure.py", env={"SIGNOFF_DIR": str(folder)})
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


def test_command_line_fails_without_case_files(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    assert "no startup_<case>.raw" in failure(tmp_path)


def test_command_line_fails_without_the_operating_point(tmp_path):
    bench_dir(tmp_path, designed=False)
    assert "bias_op.raw" in failure(tmp_path)


def test_command_line_fails_on_a_garbled_case(tmp_path):
    bench_dir(tmp_path, {"all_low": startup_case(), "vdd_first": startup_case()})
    path = tmp_path / "startup_vdd_first.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pts:"))
    assert "startup_vdd_first.raw: header lacks counts" in failure(tmp_path)


def test_command_line_fails_on_a_truncated_case(tmp_path):
    path = bench_dir(tmp_path) / "startup_all_low.raw"
    path.write_bytes(path.read_bytes()[:-8])
    assert "bytes of data" in failure(tmp_path)


def test_command_line_fails_on_a_late_bias_rail(tmp_path):
    bench_dir(tmp_path, {"all_low": startup_case(bias_ends={"clamp_low": 39.0})})
    assert "bias rail clamp_low has not settled" in failure(tmp_path)


def test_command_line_fails_on_an_unknown_subcircuit(tmp_path):
    bench_dir(tmp_path, cells=CELLS.replace("vhigh hvg hvs cascode", "vhigh hvg hvs cascade"))
    assert "unknown subcircuit cascade" in failure(tmp_path)


def test_command_line_fails_without_a_netlist(tmp_path):
    bench_dir(tmp_path)
    (tmp_path / "cells.spice").unlink()
    (tmp_path / "run.sp").unlink()
    assert "no netlist" in failure(tmp_path)


def test_reader_errors_are_the_reader_s(tmp_path):
    path = bench_dir(tmp_path) / "startup_all_low.raw"
    path.write_bytes(b"Title: x\n")
    with pytest.raises(rawfile.RawError):
        startup_measure.main(["--dir", str(tmp_path)])

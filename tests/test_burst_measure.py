import re

import numpy as np
import pytest

from burst_measure import MeasureError, burst_figures, mim_figures, rest_figures, run_cost, stress_figures
from burst_synth import VDD, VHIGH, VMID, Burst
from helpers import parse_figures, run_script
from rawwrite import write_raw
from spice_netlist import Device

APPROX = dict(abs=1e-6)


def figures(burst):
    return burst_figures(burst.vectors(), VHIGH, VMID, VDD)


def per_kind(high, mid, low, mid2=None):
    """Segment values for four periods, in time order (high, mid, low, mid)."""
    mid2 = mid if mid2 is None else mid2
    return [x for k in range(4) for x in (high[k], mid[k], low[k], mid2[k])]


# PLATEAUS
@pytest.mark.parametrize("order", [1, -1])
def test_swing_is_lowest_high_less_highest_low(order):
    highs = [9.8, 9.6, 9.9, 9.7][::order]
    lows = [0.3, 0.1, 0.4, 0.2][::order]
    f = figures(Burst(levels=per_kind(highs, [5.0] * 4, lows)))
    assert f["swing_v"] == pytest.approx(9.6 - 0.4, **APPROX)
    assert f["plateaus"] == 16


def test_plateau_off_by_more_than_a_volt_is_not_counted():
    highs = [10.0, 8.9, 10.0, 10.0]          # 1.1 V short
    lows = [0.9, 0.0, 0.0, -1.2]             # 0.9 V counts, -1.2 V does not
    f = figures(Burst(levels=per_kind(highs, [5.0] * 4, lows)))
    assert f["plateaus"] == 14
    assert f["swing_v"] == pytest.approx(8.9 - 0.9, **APPROX)


@pytest.mark.parametrize("order", [1, -1])
def test_mid_error_is_the_largest_distance_of_any_mid_plateau(order):
    mids = [5.1, 4.7, 5.2, 5.0][::order]
    f = figures(Burst(levels=per_kind([10.0] * 4, mids, [0.0] * 4, [4.9] * 4), open_level=5.05))
    assert f["mid_error_v"] == pytest.approx(0.3, **APPROX)


def test_mid_error_counts_the_opening_mid():
    f = figures(Burst(open_level=4.4))
    assert f["mid_error_v"] == pytest.approx(0.6, **APPROX)


# EDGES
@pytest.mark.parametrize("slow", [0, 7, 15])
def test_edge_is_the_slowest_10_90_time(slow):
    ramps = [5.0] * 16
    ramps[slow] = 10.0                       # 10-90% of a straight ramp: 0.8 of it
    ramps[(slow + 5) % 16] = 7.5
    assert figures(Burst(ramps=ramps))["edge_ns"] == pytest.approx(8.0, **APPROX)


def test_edge_of_falling_and_rising_steps_with_unequal_levels():
    # a falling 10 -> 5.2 step (mid after high) is the slowest: 0.8 x 9 ns
    levels = per_kind([10.0] * 4, [5.2, 5.0, 5.0, 5.0], [0.0] * 4)
    ramps = per_kind([6.0] * 4, [9.0, 5.0, 5.0, 5.0], [6.0] * 4, [8.0] * 4)
    f = figures(Burst(levels=levels, ramps=ramps))
    assert f["edge_ns"] == pytest.approx(7.2, **APPROX)


@pytest.mark.parametrize("order", [1, -1])
def test_delays_are_the_worst_50_percent_delay_of_each_switch(order):
    # 50% delay from the switch's own enable edge: delay + ramp / 2 (ramp 5 ns)
    high = [2.0, 3.0, 2.5, 2.0][::order]
    sink = [1.0, 1.5, 1.0, 1.2][::order]
    low = [3.0, 3.0, 4.0, 3.5][::order]
    source = [2.0, 2.2, 2.0, 3.5][::order]
    f = figures(Burst(delays=per_kind(high, sink, low, source)))
    assert f["delay_high_ns"] == pytest.approx(5.5, **APPROX)
    assert f["delay_sink_ns"] == pytest.approx(4.0, **APPROX)
    assert f["delay_low_ns"] == pytest.approx(6.5, **APPROX)
    assert f["delay_source_ns"] == pytest.approx(6.0, **APPROX)
    # per period: entering high - low, leaving sink - source, width (high - sink) - (low - source)
    assert f["entering_skew_ns"] == pytest.approx(-1.5, **APPROX)
    assert f["leaving_skew_ns"] == pytest.approx(-2.3, **APPROX)
    assert f["width_difference_ns"] == pytest.approx(0.8, **APPROX)


@pytest.mark.parametrize("order", [1, -1])
def test_cascode_vgs_is_the_least_at_the_start_of_each_edge(order):
    vgs = {"high_on": [2.3, 2.1, 2.4, 2.2][::order],
           "mid_sink_on": [1.9, 2.0, 1.7, 1.8][::order],
           "low_on": [2.5, 2.6, 2.45, 2.55][::order],
           "mid_source_on": [1.6, 1.5, 1.65, 1.55][::order]}
    f = figures(Burst(vgs=vgs))
    assert f["cascode_vgs_high_v"] == pytest.approx(2.1, **APPROX)
    assert f["cascode_vgs_sink_v"] == pytest.approx(1.7, **APPROX)
    assert f["cascode_vgs_low_v"] == pytest.approx(2.45, **APPROX)
    assert f["cascode_vgs_source_v"] == pytest.approx(1.5, **APPROX)


# CHARGE
@pytest.mark.parametrize("largest", [1, 17, 32])
def test_charge_is_the_largest_per_transition_above_the_quiet_current(largest):
    # groups: 0 opening pair, 1..32 single edges, 33 closing pair; 1 pC each
    charges = {largest: 1.4, (largest + 9) % 33 or 2: 1.2}
    f = figures(Burst(charges=charges, quiet_ua=50.0))
    assert f["charge_pc"] == pytest.approx(1.4, rel=1e-6)


@pytest.mark.parametrize("group", [0, 33])
def test_charge_of_edges_at_one_instant_is_shared_between_them(group):
    # 2.6 pC over the two edges of the opening or closing pair: 1.3 pC each
    f = figures(Burst(charges={group: 2.6, 5: 1.2}))
    assert f["charge_pc"] == pytest.approx(1.3, rel=1e-6)


@pytest.mark.parametrize("step", [0.1, 2.5, 7.3])
def test_figures_do_not_depend_on_the_time_step(step):
    # ngspice takes long steps on quiet stretches; every corner is a point here
    f = figures(Burst(step=step, charges={7: 1.25}, ramps=[5.0] * 15 + [7.5]))
    assert f["charge_pc"] == pytest.approx(1.25, rel=1e-6)
    assert f["edge_ns"] == pytest.approx(6.0, **APPROX)
    assert f["delay_source_ns"] == pytest.approx(5.75, **APPROX)
    assert f["swing_v"] == pytest.approx(10.0, **APPROX)


# BIAS RAILS
def test_rail_excursions_and_drifts():
    burst = Burst(bumps={"gate_high": (800.0, -0.12), "clamp_sink": (500.0, 0.07)},
                  drifts={"clamp_low": -0.04, "gate_source": 0.02})
    f = figures(burst)
    assert f["gate_high_excursion_v"] == pytest.approx(0.12, **APPROX)
    assert f["gate_high_drift_v"] == pytest.approx(0.0, **APPROX)
    assert f["clamp_sink_excursion_v"] == pytest.approx(0.07, **APPROX)
    assert f["clamp_low_excursion_v"] == pytest.approx(0.04, **APPROX)
    assert f["clamp_low_drift_v"] == pytest.approx(-0.04, **APPROX)
    assert f["gate_source_drift_v"] == pytest.approx(0.02, **APPROX)
    assert f["clamp_high_excursion_v"] == pytest.approx(0.0, **APPROX)
    assert f["rail_excursion_v"] == pytest.approx(0.12, **APPROX)


@pytest.mark.parametrize("rails", [("clamp_high", "gate_source"), ("gate_source", "clamp_high")])
def test_rail_excursion_is_the_worst_rail(rails):
    bumps = {rails[0]: (600.0, 0.05), "gate_low": (700.0, -0.09), rails[1]: (900.0, 0.03)}
    assert figures(Burst(bumps=bumps))["rail_excursion_v"] == pytest.approx(0.09, **APPROX)


def test_rail_bump_in_the_closing_hold_is_an_excursion():
    burst = Burst(bumps={"clamp_source": (Burst().burst_end + 150.0, 0.08)})
    assert figures(burst)["clamp_source_excursion_v"] == pytest.approx(0.08, **APPROX)


def test_rail_bump_outside_the_burst_is_not_an_excursion():
    burst = Burst(bumps={"gate_low": (100.0, 0.5)})        # before the opening
    assert figures(burst)["gate_low_excursion_v"] < 1e-9


# SEQUENCE ERRORS
@pytest.mark.parametrize("periods", [3, 5])
def test_a_burst_that_is_not_four_periods_fails(periods):
    with pytest.raises(MeasureError, match="4 periods"):
        figures(Burst(periods=periods))


@pytest.mark.parametrize("name", ["out", "i(vpulser)", "high_on", "xdut.gate_sink",
                                  "xdut.xlow.drain", "xdut.clamp_source"])
def test_missing_vector_fails(name):
    with pytest.raises(MeasureError, match=re.escape(f"vector {name} missing")):
        figures(Burst(missing=[name]))


def test_switch_turned_on_before_its_segment_fails():
    vectors = Burst().vectors()
    t = vectors["time"]
    # in the second period high_on rises at 525 ns, before sink falls at 530 ns
    vectors["high_on"] = np.where((t > 524.8e-9) & (t < 540.2e-9), VDD, vectors["high_on"])
    with pytest.raises(MeasureError, match="never made"):
        burst_figures(vectors, VHIGH, VMID, VDD)


def test_no_step_into_a_segment_fails():
    levels = per_kind([10.0, 5.2, 10.0, 10.0], [5.0] * 4, [0.0] * 4)
    with pytest.raises(MeasureError, match="no step"):
        figures(Burst(levels=levels))


def test_no_opening_mid_fails():
    vectors = Burst().vectors()
    vectors["mid_source_on"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="opening mid"):
        burst_figures(vectors, VHIGH, VMID, VDD)


# IDLE LEVEL
def idle_vectors(out_points, release_ns=1100.0, end_ns=3500.0):
    """One sink enable falling at 1000 ns, recharge rising at release_ns, out as given (ns, V)."""
    t = np.arange(0.0, end_ns + 0.05, 0.1)
    enable = np.where(t < 1000.0, VDD, 0.0)
    recharge = np.where(t < release_ns, 0.0, VDD)
    times, values = zip(*out_points)
    vectors = {"time": t * 1e-9, "out": np.interp(t, times, values), "recharge": recharge,
               "mid_sink_on": enable}
    for name in ("high_on", "mid_source_on", "low_on"):
        vectors[name] = np.zeros_like(t)
    return vectors


def test_idle_offset_is_the_operating_point_less_vmid():
    f = rest_figures(idle_vectors([(0.0, 5.03), (3500.0, 5.03)]), VMID, VDD)
    assert f["idle_offset_v"] == pytest.approx(0.03, abs=1e-9)
    f = rest_figures(idle_vectors([(0.0, 4.96), (3500.0, 4.96)]), VMID, VDD)
    assert f["idle_offset_v"] == pytest.approx(-0.04, abs=1e-9)


def test_settling_is_read_2_us_after_the_release():
    # out 0.5 V off its rest at the release, back linearly by 3100 ns, so 25 mV off at 3100 - 100
    points = [(0.0, 5.0), (1000.0, 5.5), (1100.0, 5.5), (3200.0, 5.0), (3500.0, 5.0)]
    f = rest_figures(idle_vectors(points), VMID, VDD)
    assert f["release_settle_v"] == pytest.approx(0.5 * 100 / 2100, abs=1e-4)
    assert f["quiet_after_edge_us"] == pytest.approx((3200.0 - 42.0 - 1000.0) * 1e-3, abs=1e-4)


def test_quiet_time_counts_from_the_last_enable_edge():
    # out back within 10 mV at 1500 ns on a 1 V / 500 ns ramp: 1495 ns, 0.495 us after the edge
    points = [(0.0, 5.0), (1000.0, 4.0), (1500.0, 5.0), (3500.0, 5.0)]
    assert rest_figures(idle_vectors(points), VMID, VDD)["quiet_after_edge_us"] == pytest.approx(0.495, abs=1e-4)


def test_idle_figures_fail_on_a_short_run_or_no_release():
    with pytest.raises(MeasureError, match="2 us after the release"):
        rest_figures(idle_vectors([(0.0, 5.0), (3500.0, 5.0)], end_ns=3000.0), VMID, VDD)
    with pytest.raises(MeasureError, match="never rises"):
        rest_figures(idle_vectors([(0.0, 5.0), (3500.0, 5.0)], release_ns=900.0), VMID, VDD)
    with pytest.raises(MeasureError, match="not within 10 mV"):
        rest_figures(idle_vectors([(0.0, 5.0), (3500.0, 5.3)]), VMID, VDD)
    vectors = idle_vectors([(0.0, 5.0), (3500.0, 5.0)])
    del vectors["recharge"]
    with pytest.raises(MeasureError, match="recharge missing"):
        rest_figures(vectors, VMID, VDD)


# MIM VOLTAGE
@pytest.mark.parametrize("order", [1, -1])
def test_mim_voltage_is_the_worst_across_each_block(order):
    mims = [Device("xdut.xhigh.xc1", "sky130_fd_pr__cap_mim_m3_1", ["d", "s"]),     # 6 V at t = 3
            Device("xdut.xmid.xc2", "sky130_fd_pr__cap_mim_m3_2", ["a", "b"]),      # 1.2 V at t = 1
            Device("xdut.xmid.xc3", "sky130_fd_pr__cap_mim_m3_1", ["g", "0"])]      # 5 V
    others = [Device("xdut.xmid.xr", "sky130_fd_pr__res_xhigh_po", ["d", "0"])] + LV
    f = mim_figures(stress_vectors(), (mims + others)[::order])
    assert f == pytest.approx({"mim_high_v": 6.0, "mim_mid_v": 5.0, "mim_v": 6.0})


def test_mim_figures_need_a_mim():
    with pytest.raises(MeasureError, match="no MIM"):
        mim_figures(stress_vectors(), LV + HV)


# STRESS
def stress_vectors():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    return {"time": t,
            "a": np.array([0.0, 1.2, 0.0, 0.0, 0.0]),
            "b": np.array([0.0, 0.0, -0.6, 0.0, 0.0]),
            "c": np.array([0.0, 0.0, 0.0, 1.9, 0.0]),
            "d": np.array([10.0, 10.0, 10.0, 10.0, 10.0]),
            "g": np.array([5.0, 4.0, 5.0, 3.0, 5.0]),
            "s": np.array([4.0, 4.0, 9.0, 4.0, 4.0])}


LV = [Device("x1", "sky130_fd_pr__nfet_01v8", ["a", "b", "0", "0"]),        # 1.2 V, a to b
      Device("x2", "sky130_fd_pr__pfet_01v8_hvt", ["0", "0", "0", "c"]),    # 1.9 V, bulk
      Device("x3", "sky130_fd_pr__nfet_01v8_lvt", ["b", "a", "b", "a"])]    # 1.2 and 0.6 V
HV = [Device("x4", "sky130_fd_pr__nfet_g5v0d10v5", ["d", "g", "s", "0"]),   # Vgs 4, Vds 6
      Device("x5", "sky130_fd_pr__pfet_g5v0d10v5", ["s", "s", "s", "d"]),   # 0, 0
      Device("x6", "sky130_fd_pr__nfet_g5v0d10v5", ["g", "s", "a", "0"])]   # Vgs 9 to a, Vds 5


@pytest.mark.parametrize("order", [1, -1])
def test_stress_is_the_worst_device_and_instant(order):
    devices = LV[::order] + HV[::order] + [Device("xr", "sky130_fd_pr__res_xhigh_po", ["d", "0"])]
    f = stress_figures(stress_vectors(), devices)
    assert f == pytest.approx({"lv_stress_v": 1.9, "hv_vgs_v": 9.0, "hv_vds_v": 6.0})


def test_thick_oxide_vgs_is_gate_to_source_not_drain():
    # x4: gate 3..5 V, source 4..9 V, drain 10 V: Vgs 4, Vgd 7, Vds 6
    f = stress_figures(stress_vectors(), [LV[0], HV[0]], {"x4": "probe"})
    assert f["probe_vgs_v"] == pytest.approx(4.0)
    assert f["probe_vds_v"] == pytest.approx(6.0)
    assert f["hv_vgs_v"] == pytest.approx(4.0) and f["hv_vds_v"] == pytest.approx(6.0)


@pytest.mark.parametrize("device", HV)
def test_thick_oxide_figures_do_not_depend_on_the_drain_source_order(device):
    swapped = Device(device.name, device.model, [device.nets[2], device.nets[1], device.nets[0], device.nets[3]])
    labels = {device.name: "probe"}
    assert (stress_figures(stress_vectors(), [LV[0], swapped], labels)
            == stress_figures(stress_vectors(), [LV[0], device], labels))


def test_thick_oxide_source_is_the_conducting_side():
    # gate 3..5 V between a at 0..1.2 V and g at 3..5 V: the nfet's source is a, the pfet's is g
    nfet = Device("xn", "sky130_fd_pr__nfet_g5v0d10v5", ["g", "s", "a", "0"])
    pfet = Device("xp", "sky130_fd_pr__pfet_g5v0d10v5", ["g", "s", "a", "0"])
    figures = stress_figures(stress_vectors(), [LV[0], nfet, pfet], {"xn": "n", "xp": "p"})
    assert figures["n_vgs_v"] == pytest.approx(9.0)
    assert figures["p_vgs_v"] == pytest.approx(4.0)
    assert figures["n_vds_v"] == figures["p_vds_v"] == pytest.approx(5.0)


def test_stress_needs_both_kinds_and_every_net():
    with pytest.raises(MeasureError, match="no 1.8 V or no g5v0d10v5"):
        stress_figures(stress_vectors(), LV)
    with pytest.raises(MeasureError, match="no 1.8 V or no g5v0d10v5"):
        stress_figures(stress_vectors(), HV)
    with pytest.raises(MeasureError, match="vector xdut.nowhere missing"):
        stress_figures(stress_vectors(), HV + [Device("x", "sky130_fd_pr__nfet_01v8",
                                                      ["a", "xdut.nowhere", "0", "0"])])


# COMMAND LINE
CELLS = """\
.subckt high_switch gate_high out vhigh
XMIN drain gate vhigh vhigh sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMCAS out gate_high drain vhigh sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XC1 gate drain sky130_fd_pr__cap_mim_m3_1 W=1 L=1
.ends high_switch
.subckt pulser high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd vss
xhigh gate_high out vhigh high_switch
.ends pulser
"""
RUN = "* run\nVpulser vdd 0 1.8\nxdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd 0 pulser\n"
RAILS = {"SIGNOFF_VHIGH": "10", "SIGNOFF_VMID": "5", "SIGNOFF_VDD": "1.8"}


def bench_dir(tmp_path, burst=None, cells=CELLS):
    vectors = (burst or Burst(charges={9: 1.35}, tail=2100.0)).vectors()
    # the input gate 1.1 V below vhigh and 0.1 V below its drain, stepping down 0.3 V once
    t = vectors["time"]
    vectors["xdut.xhigh.gate"] = vectors["xdut.xhigh.drain"] - 0.1 - 0.3 * (np.abs(t - 500e-9) < 1e-9)
    write_raw(tmp_path / "burst.raw", vectors)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "run.log").write_text("Transient analysis time = 80.5\n\nTransient timepoints = 41000\n")
    return tmp_path


def test_command_line_prints_every_figure(tmp_path):
    result = run_script("burst_measure.py", env={"SIGNOFF_DIR": str(bench_dir(tmp_path)), **RAILS})
    assert result.returncode == 0, result.stderr
    f = parse_figures(result.stdout)
    assert f["plateaus"] == 16
    assert f["swing_v"] == pytest.approx(10.0, abs=1e-5)
    assert f["edge_ns"] == pytest.approx(4.0, abs=1e-5)
    assert f["charge_pc"] == pytest.approx(1.35, abs=1e-5)
    # xmin: drain on gate_high + 2 V (8.4 V), gate 0.1 to 0.4 V below, vhigh 10 V
    assert f["lv_stress_v"] == pytest.approx(10.0 - 8.0, abs=1e-5)
    # xmcas: gate 6.4 V, drain node 8.4 V, out 0 to 10 V; above 8.4 V out is the source
    assert f["hv_vgs_v"] == pytest.approx(10.0 - 6.4, abs=1e-5)
    assert f["hv_vds_v"] == pytest.approx(8.4, abs=1e-5)
    assert {"rail_excursion_v", "delay_low_ns", "cascode_vgs_sink_v"} <= set(f)
    assert f["timepoints"] == 41000 and f["analysis_time_s"] == pytest.approx(80.5)
    # the input gate 0.1 to 0.4 V below its drain
    assert f["mim_high_v"] == pytest.approx(0.4, abs=1e-5) and f["mim_v"] == pytest.approx(0.4, abs=1e-5)
    assert f["idle_offset_v"] == pytest.approx(0.0, abs=1e-9)
    assert f["release_settle_v"] == pytest.approx(0.0, abs=1e-9)
    assert f["quiet_after_edge_us"] == pytest.approx(0.0, abs=1e-9)


def test_command_line_takes_the_folder_and_rails_as_arguments(tmp_path):
    folder = bench_dir(tmp_path)
    result = run_script("burst_measure.py", "--dir", str(folder), "--vhigh", "10",
                        "--vmid", "5", "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["plateaus"] == 16


@pytest.mark.parametrize("rail", sorted(RAILS))
def test_command_line_fails_without_a_rail_value(tmp_path, rail):
    env = {k: v for k, v in RAILS.items() if k != rail}
    result = run_script("burst_measure.py", env={"SIGNOFF_DIR": str(bench_dir(tmp_path)), **env})
    assert result.returncode != 0
    assert "rail values missing" in result.stderr


def test_command_line_fails_on_a_missing_rawfile(tmp_path):
    (bench_dir(tmp_path) / "burst.raw").unlink()
    result = run_script("burst_measure.py", env={"SIGNOFF_DIR": str(tmp_path), **RAILS})
    assert result.returncode != 0 and "burst.raw" in result.stderr


def test_command_line_fails_on_a_truncated_rawfile(tmp_path):
    path = bench_dir(tmp_path) / "burst.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result = run_script("burst_measure.py", env={"SIGNOFF_DIR": str(tmp_path), **RAILS})
    assert result.returncode != 0 and "bytes of data" in result.stderr


def test_command_line_fails_on_an_unknown_subcircuit(tmp_path):
    folder = bench_dir(tmp_path, cells=CELLS.replace("xhigh gate_high out vhigh high_switch",
                                                     "xhigh gate_high out vhigh hi_switch"))
    result = run_script("burst_measure.py", env={"SIGNOFF_DIR": str(folder), **RAILS})
    assert result.returncode != 0 and "unknown subcircuit hi_switch" in result.stderr


def test_eight_periods_are_measured_when_asked_for():
    figures = burst_figures(Burst(periods=8).vectors(), VHIGH, VMID, VDD, periods=8)
    assert figures["plateaus"] == 32


def test_command_line_takes_the_period_count(tmp_path):
    folder = bench_dir(tmp_path, burst=Burst(periods=8))
    result = run_script("burst_measure.py", "--periods", "8", "--no-release",
                        env={"SIGNOFF_DIR": str(folder), **RAILS})
    assert result.returncode == 0, result.stderr
    assert "plateaus = 32" in result.stdout
    result = run_script("burst_measure.py", env={"SIGNOFF_DIR": str(folder), **RAILS})
    assert result.returncode != 0 and "4 periods" in result.stderr


def test_command_line_fails_on_a_burst_of_three_periods(tmp_path):
    folder = bench_dir(tmp_path, burst=Burst(periods=3))
    result = run_script("burst_measure.py", env={"SIGNOFF_DIR": str(folder), **RAILS})
    assert result.returncode != 0 and "4 periods" in result.stderr


# RUN COST
def test_run_cost_reads_the_last_rusage_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient analysis time = 1.5\nTransient timepoints = 10\n"
                   "Transient analysis time = 81.25\n\nTransient timepoints = 41234\n")
    assert run_cost(log) == {"timepoints": 41234.0, "analysis_time_s": 81.25}


@pytest.mark.parametrize("text", ["", "Transient timepoints = 12\n",
                                  "Transient analysis time = fast\nTransient timepoints = 3\n"])
def test_run_cost_fails_without_its_lines(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        run_cost(log)


def test_run_cost_fails_without_a_log(tmp_path):
    with pytest.raises(OSError):
        run_cost(tmp_path / "run.log")

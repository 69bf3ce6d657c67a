import pytest

import spice_netlist
from spice_netlist import NetlistError, devices_of

CELLS = """\
* two levels of hierarchy, comments and continuations
.subckt leg in out rail vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; inline comment
XMP out in rail
+ rail sky130_fd_pr__pfet_01v8_lvt W=2 L=0.15 $ other comment
* a comment inside a continued instance
XMC out in 0 gnd sky130_fd_pr__nfet_01v8_hvt W=1 L=0.15
XR in mid vss sky130_fd_pr__res_xhigh_po W=0.69 L=10
.ends leg
.subckt top a b vhigh vss
xleft a inner vhigh vss leg
xright inner b vhigh vss leg
XMCAS b inner a vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
.ends top
"""

BENCH = """\
* bench
.param vdd=1.8
Vhigh vhigh 0 10
xdut a b vhigh 0 top
.control
* an x line here is a command, not an instance
xdummy 1 2 top
.endc
.end
"""


def by_name(devices):
    return {d.name: d for d in devices}


def test_flattens_names_nets_and_models():
    devices = by_name(devices_of(CELLS + BENCH, "top"))
    assert set(devices) == {
        "xdut.xleft.xmn", "xdut.xleft.xmp", "xdut.xleft.xmc", "xdut.xleft.xr",
        "xdut.xright.xmn", "xdut.xright.xmp", "xdut.xright.xmc", "xdut.xright.xr",
        "xdut.xmcas"}
    # ports map to the parent's nets, inner nets carry the instance path
    assert devices["xdut.xleft.xmn"].nets == ["xdut.inner", "a", "0", "0"]
    assert devices["xdut.xright.xmn"].nets == ["b", "xdut.inner", "0", "0"]
    # continuation joined, comments dropped, pin order kept
    assert devices["xdut.xleft.xmp"].nets == ["xdut.inner", "a", "vhigh", "vhigh"]
    assert devices["xdut.xleft.xmp"].model == "sky130_fd_pr__pfet_01v8_lvt"
    # 0 and gnd are the same ground
    assert devices["xdut.xleft.xmc"].nets == ["xdut.inner", "a", "0", "0"]
    assert devices["xdut.xleft.xr"].nets == ["a", "xdut.xleft.mid", "0"]
    assert devices["xdut.xmcas"].nets == ["b", "xdut.inner", "a", "0"]


def test_device_classes():
    devices = by_name(devices_of(CELLS + BENCH, "top"))
    assert devices["xdut.xleft.xmn"].is_low_voltage
    assert devices["xdut.xleft.xmp"].is_low_voltage
    assert devices["xdut.xleft.xmc"].is_low_voltage
    assert not devices["xdut.xleft.xmn"].is_high_voltage
    assert devices["xdut.xmcas"].is_high_voltage and not devices["xdut.xmcas"].is_low_voltage
    assert not devices["xdut.xleft.xr"].is_low_voltage
    assert not devices["xdut.xleft.xr"].is_high_voltage
    mos = spice_netlist.mos_devices(list(devices.values()))
    assert len(mos) == 7 and "xdut.xleft.xr" not in {d.name for d in mos}


def test_every_top_level_instance_is_flattened():
    text = CELLS + "xa n1 n2 vh 0 top\nxb n3 n4 vh 0 top\n"
    names = {d.name for d in devices_of(text, "top")}
    assert "xa.xmcas" in names and "xb.xmcas" in names and len(names) == 18


def test_ground_named_gnd_at_the_top_level_is_ground():
    # ngspice takes gnd as node 0 everywhere, the bench included
    devices = by_name(devices_of(CELLS + "xdut a b vhigh gnd top\n", "top"))
    assert devices["xdut.xmcas"].nets == ["b", "xdut.inner", "a", "0"]
    assert devices["xdut.xleft.xmn"].nets == ["xdut.inner", "a", "0", "0"]


def test_subcircuit_parameters_after_params_keyword():
    # ngspice accepts "params:" before the defaults of a subcircuit
    text = """\
.subckt sized d g s params: w=1 l=0.15
XM d g s s sky130_fd_pr__nfet_01v8 W={w} L={l}
.ends sized
.subckt top a b
xs a b 0 sized w=4
.ends top
xdut n1 n2 top
"""
    devices = devices_of(text, "top")
    assert [(d.name, d.nets) for d in devices] == [("xdut.xs.xm", ["n1", "n2", "0", "0"])]


def test_case_is_folded():
    text = ".SUBCKT Top A\nXM1 A A 0 0 SKY130_FD_PR__NFET_01V8 W=1\n.ENDS\nXDUT Net1 Top\n"
    (device,) = devices_of(text, "top")
    assert device.name == "xdut.xm1" and device.nets == ["net1", "net1", "0", "0"]
    assert device.is_low_voltage


@pytest.mark.parametrize("text, message", [
    (CELLS.replace("sky130_fd_pr__res_xhigh_po", "my_resistor") + BENCH,
     "unknown subcircuit my_resistor"),
    (CELLS + BENCH.replace("xdut a b vhigh 0 top", "xdut a b vhigh top"), "3 nets for 4 ports"),
    (CELLS, "no instance of top"),
    (BENCH, "no subcircuit top"),
    (CELLS.replace(".ends top", "") + BENCH, "has no .ends"),
    (CELLS.replace(".ends leg", "") + BENCH, "nested .subckt"),
    (".ends\n" + CELLS + BENCH, ".ends without .subckt"),
    ("+ dangling\n" + CELLS + BENCH, "continuation"),
    (CELLS + "xdut\n", "no subcircuit name"),
    (".subckt top a\nxloop a top\n.ends\nxdut n top\n", "too deep"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        devices_of(text, "top")

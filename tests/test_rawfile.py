import numpy as np
import pytest

import rawfile
from helpers import CASES
from rawwrite import header, raw_bytes, write_raw

REAL = CASES / "ngspice_tran.bin"   # written by ngspice-45 from tests/cases/ngspice_tran.sp
REAL_OP = CASES / "ngspice_op.bin"   # written by ngspice-45 from tests/cases/ngspice_op.sp


def test_reads_a_real_ngspice_file_with_known_values():
    v = rawfile.read(REAL)
    assert set(v) == {"time", "vdd", "dnw", "xdut.mid", "xdut.tie",
                      "i(vsup)", "i(vtie_dnw)", "i(v.xdut.vtie_in)"}
    assert v["time"][0] == 0.0 and v["time"][-1] == pytest.approx(2e-9)
    assert np.interp(1e-9, v["time"], v["vdd"]) == pytest.approx(1.8)
    assert np.interp(0.5e-9, v["time"], v["vdd"]) == pytest.approx(0.9)
    # a divider in the subcircuit: half of vdd on its inner node
    np.testing.assert_allclose(v["xdut.mid"], v["vdd"] / 2, atol=1e-12)
    # the supply sources current, so ngspice gives its branch a negative sign
    np.testing.assert_allclose(v["i(vsup)"], -v["vdd"] / 1e3, atol=1e-15)
    np.testing.assert_allclose(v["i(vtie_dnw)"], v["vdd"] / 2e3, atol=1e-15)
    np.testing.assert_allclose(v["i(v.xdut.vtie_in)"], v["vdd"] / 2e3, atol=1e-15)


def test_writer_lays_out_a_file_byte_for_byte_as_ngspice():
    data = REAL.read_bytes()
    lines = data[:data.find(b"Binary:\n")].decode().splitlines()
    fields = dict(line.split(": ", 1) for line in lines[:5])
    names = [line.split("\t")[2] for line in lines[8:]]
    vectors = rawfile.read(REAL)
    keys = [n[2:-1] if n.startswith("v(") else n for n in names]
    ordered = {k: vectors[k] for k in keys}
    rebuilt = raw_bytes(ordered, title=fields["Title"], date=fields["Date"],
                        command=fields["Command"])
    # raw_bytes puts time first and keeps the rest in the order given
    assert rebuilt == data


def test_round_trip_keeps_order_and_values(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    path = write_raw(tmp_path / "a.raw", {"time": time, "OUT": time * 2, "i(vpulser)": -time})
    v = rawfile.read(path)
    assert list(v) == ["time", "out", "i(vpulser)"]      # names lowered, v() dropped
    np.testing.assert_array_equal(v["out"], time * 2)
    np.testing.assert_array_equal(v["i(vpulser)"], -time)


def good(tmp_path):
    time = np.array([0.0, 1.0, 2.0])
    return write_raw(tmp_path / "g.raw", {"time": time, "out": time}).read_bytes()


@pytest.mark.parametrize("mangle, message", [
    (lambda b: b[:-8], "bytes of data"),                                 # truncated body
    (lambda b: b + b"\0" * 8, "bytes of data"),                          # trailing bytes
    (lambda b: b.replace(b"Binary:\n", b"Values:\n"), "no binary section"),  # ascii file
    (lambda b: b"", "no binary section"),                                # empty file
    (lambda b: b.replace(b"No. Points: 3", b"No. Points: x"), "counts"),
    (lambda b: b.replace(b"No. Variables: 2\n", b""), "counts"),
    (lambda b: b.replace(b"No. Variables: 2", b"No. Variables: 3"), "names for 3"),
    (lambda b: b.replace(b"\t1\tv(out)\tvoltage", b"\t1\tv(out)"), "bad variable line"),
    (lambda b: b.replace(b"Flags: real", b"Flags: complex"), "complex"),
])
def test_garbled_files_fail(tmp_path, mangle, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(mangle(good(tmp_path)))
    with pytest.raises(rawfile.RawError, match=message):
        rawfile.read(path)


def test_time_running_backwards_fails(tmp_path):
    path = write_raw(tmp_path / "b.raw", {"time": [0.0, 2.0, 1.0], "out": [0.0, 1.0, 2.0]})
    with pytest.raises(rawfile.RawError, match="backwards"):
        rawfile.read(path)


def test_single_point_fails(tmp_path):
    path = write_raw(tmp_path / "b.raw", {"time": [0.0], "out": [1.0]})
    with pytest.raises(rawfile.RawError, match="1 points"):
        rawfile.read(path)


def test_reads_a_real_operating_point_with_known_values():
    # the dc value, not the ramp's start; three quarters of vdd on the divider's inner node
    v = rawfile.read(REAL_OP, operating_point=True)
    assert set(v) == {"vdd", "xdut.mid", "i(vsup)"}
    assert v["vdd"] == pytest.approx([1.8])
    assert v["xdut.mid"] == pytest.approx([1.35])
    assert v["i(vsup)"] == pytest.approx([-1.8 / 4e3])


def test_operating_point_and_transient_are_not_taken_for_each_other():
    with pytest.raises(rawfile.RawError, match="1 points"):
        rawfile.read(REAL_OP)
    with pytest.raises(rawfile.RawError, match="single operating point"):
        rawfile.read(REAL, operating_point=True)


def test_file_without_time_fails(tmp_path):
    # a dc sweep, or a file whose time vector was dropped, is not a transient
    names = ["v(v-sweep)", "v(out)"]
    body = np.arange(6, dtype="<f8").tobytes()
    path = tmp_path / "dc.raw"
    path.write_bytes(header(names, 3, plotname="DC transfer characteristic") + body)
    with pytest.raises(rawfile.RawError, match="time"):
        rawfile.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "none.raw")

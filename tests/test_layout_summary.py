import klayout.db as db
import pytest

from helpers import run_script
from layout_summary import SummaryError, summary, table


def write_gds(path, boxes, name="block"):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def test_size_area_and_stacked_mim_counted_once(tmp_path):
    # a 10 x 20 um cell; capm 5 x 4 with cap2m exactly over it, then cap2m half off it
    outline = (68, 20, 0, 0, 10, 20)
    stacked = write_gds(tmp_path / "a.gds", [outline, (89, 44, 1, 1, 6, 5), (97, 44, 1, 1, 6, 5)])
    row = summary(stacked)
    assert (row["width_um"], row["height_um"], row["area_um2"]) == pytest.approx((10, 20, 200))
    assert row["mim_um2"] == pytest.approx(20)
    shifted = write_gds(tmp_path / "b.gds", [outline, (89, 44, 1, 1, 6, 5), (97, 44, 1, 3, 6, 7)])
    assert summary(shifted)["mim_um2"] == pytest.approx(30)


def test_cell_without_mim_has_none(tmp_path):
    row = summary(write_gds(tmp_path / "a.gds", [(68, 20, 0, 0, 4, 5)]))
    assert row["mim_um2"] == 0 and row["area_um2"] == pytest.approx(20)


def test_table_sums_the_core():
    rows = [{"cell": "a", "width_um": 10, "height_um": 20, "area_um2": 200, "mim_um2": 50},
            {"cell": "b", "width_um": 30, "height_um": 10, "area_um2": 300, "mim_um2": 0}]
    text = table(rows)
    assert "| a | 10.0 x 20.0 um | 200 um2 | 25% |" in text
    assert "| b | 30.0 x 10.0 um | 300 um2 | 0% |" in text
    assert "| core sum | | 500 um2 | 10% |" in text


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(SummaryError, match="no such GDS"):
        summary(tmp_path / "none.gds")
    garbled = tmp_path / "bad.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(SummaryError):
        summary(garbled)
    result = run_script("layout_summary.py", str(tmp_path / "none.gds"))
    assert result.returncode != 0 and "no such GDS" in result.stderr

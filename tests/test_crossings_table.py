import pytest

from crossings_table import TableError, judge, limit_text, main, read_figures, split_run
from helpers import run_script

CORNERS = ["slow", "slow_cold", "fast"]
LIMITS = """\
[[spec]]
name = "swing"
figure = "burst.swing_v"
min = 8.5

[[spec]]
name = "thin_oxide_stress"
figure = "burst.lv_stress_v"
max = 1.95

[[spec]]
name = "edge"
figure = "burst.edge_ns"
max = 15

[[spec]]
name = "edge_stretch"
figure = "burst.edge_ns"
max = 10
stretch = true
"""
BURST = {"plateaus": "16", "swing_v": "9.2", "edge_ns": "11", "charge_pc": "1.1", "lv_stress_v": "1.9",
         "hv_vgs_v": "2.3", "hv_vds_v": "8.7", "mid_error_v": "0.5", "source_diode_vds_v": "5.0",
         "entering_skew_ns": "0.2"}
CONFIG = '[[corner]]\nname = "slow"\n[[corner]]\nname = "slow_cold"\n[[corner]]\nname = "fast"\n'


# VERDICTS
@pytest.mark.parametrize("value, verdict", [(9.0, None), (12.0, "stretch miss"), (16.0, "miss")])
def test_a_bound_row_outweighs_a_stretch_row(value, verdict):
    rows = [("edge", None, 15, False), ("edge_stretch", None, 10, True)]
    assert judge(value, rows) == verdict
    assert judge(value, rows[::-1]) == verdict


def test_limits_read_as_words():
    assert limit_text([("charge", 0.0, 1.5, False)]) == "at most 1.5"
    assert limit_text([("swing", 8.5, None, False)]) == "at least 8.5"
    assert limit_text([("edge", None, 15, False), ("edge_stretch", None, 10, True)]) == \
        "at most 15, at most 10 (stretch)"


# RUN FOLDERS
def test_the_longest_corner_name_wins():
    assert split_run("slow_cold", CORNERS, None) == ("slow_cold", None)
    assert split_run("slow_cold_reset_at_1.206e-06", CORNERS, "reset_at") == ("slow_cold", 1.206e-06)
    assert split_run("slow_reset_at_1.206e-06", CORNERS, "reset_at") == ("slow", 1.206e-06)
    assert split_run("tt", CORNERS, None) == (None, None)


def test_figures_come_from_echo_and_meas_lines(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 85.0\nhigh_beyond_v       =  8.926e-03 at=  1.0e-04\n"
                                      "droop_v = 5.19E-04\nTransient timepoints = 5421\n")
    (tmp_path / "post.log").write_text("lv_stress_v = 1.87915\n")
    assert read_figures(tmp_path) == {"high_beyond_v": 8.926e-03, "droop_v": 5.19e-4, "lv_stress_v": 1.87915}


# TABLES
def crossings_dir(tmp_path, swing="9.2", stress="1.97"):
    """Burst runs at slow and fast; fast misses the thin-oxide row and both miss the edge stretch."""
    for corner, value in (("fast", stress), ("slow", "1.90")):
        folder = tmp_path / "runs" / "blocks" / "spec" / "burst" / corner
        folder.mkdir(parents=True)
        figures = dict(BURST, swing_v=swing, lv_stress_v=value)
        (folder / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    return tmp_path


def render(tmp_path):
    output = tmp_path / "tables.md"
    main([str(tmp_path / "runs"), "--config", str(tmp_path / "config.toml"),
          "--limits", str(tmp_path / "limits.toml"), "-o", str(output)])
    return output.read_text()


def test_a_miss_is_named_in_its_row(tmp_path):
    text = render(crossings_dir(tmp_path))
    rows = [line for line in text.splitlines() if line.startswith("| slow") or line.startswith("| fast")]
    assert rows[0].startswith("| slow |") and rows[0].endswith("| stretch miss edge_ns |")
    assert rows[1].startswith("| fast |") and rows[1].endswith("| miss lv_stress_v; stretch miss edge_ns |")
    assert "Not run: no run folder and no log" in text


def test_a_run_without_figures_says_why(tmp_path):
    crossings_dir(tmp_path)
    folder = tmp_path / "runs" / "blocks" / "spec" / "burst" / "fast"
    (folder / "post.log").write_text("burst_measure: no opening mid segment\n")
    (folder / "run.log").write_text("Error: timestep too small\n")
    assert "not measured: Error: timestep too small" in render(tmp_path)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(TableError):
        main([str(tmp_path / "nowhere")])
    result = run_script("crossings_table.py", str(tmp_path / "nowhere"))
    assert result.returncode != 0 and "no run folder" in result.stderr


def test_a_figure_under_its_least_value_is_a_miss(tmp_path):
    text = render(crossings_dir(tmp_path, swing="8.4", stress="1.90"))
    assert "| miss swing_v; stretch miss edge_ns |" in text

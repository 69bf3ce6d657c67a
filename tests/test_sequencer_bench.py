import os
import shutil
import subprocess
import sys

import pytest

from helpers import CASES, ROOT, parse_figures
from sequencer_bench import BenchError, read_count


def run_copy(tmp_path, bench=None, rtl_text=None):
    """Run the script in a copy of the scripts, benches and RTL, with one part replaced."""
    for folder in ("scripts", "benches", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("*.sp", "*.inc", "__pycache__"))
    if bench:
        shutil.copy(CASES / bench, tmp_path / "benches" / "tx_sequencer_tb.sv")
    if rtl_text is not None:
        (tmp_path / "rtl" / "tx_sequencer.sv").write_text(rtl_text)
    return subprocess.run([sys.executable, str(tmp_path / "scripts" / "sequencer_bench.py")],
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path / "run")},
                          capture_output=True, text=True, timeout=300)


def test_count_is_read():
    assert read_count("bursts checked: 4\nfailures = 17\n", "failures") == 17


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = none\n",
    "failures = -3\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
    "unknown_outputs = 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(BenchError):
        read_count(text, "failures")


def test_known_good_sequencer_passes():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sequencer_bench.py")], cwd=ROOT,
                            env={"PATH": os.environ["PATH"]}, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert parse_figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("bench", ["sequencer_tb_garbled.sv", "sequencer_tb_silent.sv"])
def test_bench_without_summary_fails(tmp_path, bench):
    result = run_copy(tmp_path, bench=bench)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    text = (ROOT / "rtl" / "tx_sequencer.sv").read_text().replace("endmodule", "")
    result = run_copy(tmp_path, rtl_text=text)
    assert result.returncode != 0
    assert result.stdout == ""

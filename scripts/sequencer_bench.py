#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tx_sequencer.sv"

# bench, its source, the figure it ends with
BENCHES = [
    ("tx_sequencer_tb", ROOT / "benches" / "tx_sequencer_tb.sv", "failures"),
    ("tx_sequencer_reset_tb", ROOT / "benches" / "tx_sequencer_reset_tb.sv", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def read_count(text, name):
    """The count on the bench's one summary line "name = N"."""
    counts = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} summary lines '{name} = N', expected one")
    if not counts[0].isdigit():
        raise BenchError(f"summary '{name} = {counts[0]}' holds no count")
    return int(counts[0])


def compile_bench(name, source, folder):
    image = folder / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(RTL)],
                            capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"{name} does not compile:\n{result.stderr.strip()}")
    return image


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer testbench and reset test in Icarus.")
    parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sequencer_bench_")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        images = [compile_bench(name, source, folder) for name, source, _ in BENCHES]

        # both benches at once, one core each
        runs = []
        for (name, _, _), image in zip(BENCHES, images):
            log = open(folder / f"{name}.log", "w")
            runs.append((name, log, subprocess.Popen(["vvp", "-n", str(image)], cwd=folder,
                                                     stdout=log, stderr=subprocess.STDOUT)))
        for name, log, process in runs:
            process.wait()
            log.close()

        counts = []
        for (name, log, process), (_, _, figure) in zip(runs, BENCHES):
            text = (folder / f"{name}.log").read_text()
            if process.returncode != 0:
                raise BenchError(f"{name} exited with {process.returncode}:\n{text[-2000:]}")
            try:
                counts.append((figure, read_count(text, figure)))
            except BenchError as error:
                raise BenchError(f"{name}: {error}") from None
    except (BenchError, OSError) as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1

    for figure, count in counts:
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

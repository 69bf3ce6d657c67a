#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "tx_sequencer"
PLATFORM = "sky130hd"
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


# REPORT READING
def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    return path.read_text(errors="replace")


def single_value(text, label, kind=float):
    """The value on the one line that starts with label."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(label)]
    if len(lines) != 1:
        raise ReportError(f"expected one line '{label} ...', found {len(lines)}")
    pattern = r"\d+" if kind is int else NUMBER
    match = re.fullmatch(re.escape(label) + r"\s+(" + pattern + r")", lines[0])
    if not match:
        raise ReportError(f"cannot read '{lines[0]}'")
    return kind(match.group(1))


def antenna_violations(text):
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if len(counts) != 1:
        raise ReportError(f"expected one antenna net count, found {len(counts)}")
    return int(counts[0])


def corner_figures(text):
    """Setup and hold slack in ns and the counts of one corner's session."""
    return {
        "setup": single_value(text, "worst slack max"),
        "hold": single_value(text, "worst slack min"),
        "slew": single_value(text, "max slew violation count", int),
        "capacitance": single_value(text, "max cap violation count", int),
        "fanout": single_value(text, "max fanout violation count", int),
        "antenna": antenna_violations(text),
    }


def worst_slack(figures):
    return min(figures["setup"], figures["hold"])


def route_violations(text):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("detailed route log has no count of violations")
    return int(counts[-1])


def total_violations(corners, route_count):
    """Route DRC, antennas once (every session reads the same layout) and the
    electrical limits of every corner."""
    total = route_count + max(figures["antenna"] for figures in corners.values())
    for figures in corners.values():
        total += figures["slew"] + figures["capacitance"] + figures["fanout"]
    return total


# FLOW
def run_logged(command, log_path, env, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"{command[0]} failed with code {result.returncode}, see {log_path}")


def required_env(name):
    value = os.environ.get(name)
    if not value:
        raise ReportError(f"{name} is not set")
    return value


def run_flow(work):
    flow_home = Path(required_env("FLOW_HOME"))
    lib_dir = Path(required_env("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for name in CORNER_LIBS.values():
        if not (lib_dir / name).is_file():
            raise ReportError(f"{lib_dir / name}: library missing")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} not found")

    # Every run starts from synthesis, so that a changed RTL or setting is never
    # hidden behind an older result.
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    env = dict(os.environ)
    make = ["make", "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}"]
    run_logged(make, work / "make.log", env, work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"{results / name}: flow result missing")

    corners = {}
    for corner, library in CORNER_LIBS.items():
        session_env = dict(env, RESULTS_DIR=str(results), CORNER_NAME=corner,
                           CORNER_LIB=str(lib_dir / library))
        log_path = reports / f"signoff_{corner}.log"
        run_logged(["openroad", "-no_init", "-exit", str(FLOW_DIR / "corner_report.tcl")],
                   log_path, session_env, work)
        corners[corner] = corner_figures(read_report(log_path))

    route_count = route_violations(read_report(logs / "5_2_route.log"))
    return corners, route_count


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        corners, route_count = run_flow(work)
    except ReportError as error:
        sys.stderr.write(f"run_flow: {error}\n")
        return 1
    print(f"slack_slow_ns = {worst_slack(corners['slow']):.4f}")
    print(f"slack_fast_ns = {worst_slack(corners['fast']):.4f}")
    print(f"violations = {total_violations(corners, route_count)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

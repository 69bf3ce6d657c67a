"""Running the post scripts as signoff does, and reading what they print."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
CASES = Path(__file__).resolve().parent / "cases"


def run_script(name, *args, env=None):
    """Run scripts/NAME from the project root, with only the given SIGNOFF_ variables."""
    full_env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    full_env.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPTS / name), *args], cwd=ROOT,
                          env=full_env, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures

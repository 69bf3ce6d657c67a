import re
from pathlib import Path

from spice_netlist import logical_lines

ROOT = Path(__file__).resolve().parent.parent
AMMETER_NODE = re.compile(r"^(vhigh|vmid|vdd)_(high|low|mid|bias|recharge|bleeder)$")


def pulser_body():
    lines = logical_lines((ROOT / "circuits" / "pulser.spice").read_text())
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt pulser"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return {tuple(line.lower().split()) for line in lines[start + 1:end]}


def power_body():
    """The power bench's copy of the pulser, with each block's ammeter node folded back onto its rail."""
    elements = set()
    for line in logical_lines((ROOT / "benches" / "power.sp").read_text()):
        tokens = line.lower().split()
        if not tokens[0].startswith(("xhigh", "xlow", "xmid", "xbias", "xrecharge", "xrbl", "cw")):
            continue
        nets = []
        for token in tokens:
            folded = AMMETER_NODE.sub(r"\1", token)
            nets.append("vss" if folded == "0" else folded)
        elements.add(tuple(nets))
    return elements


def test_power_bench_holds_the_pulser_netlist():
    assert power_body() == pulser_body()


def test_a_missing_element_is_seen():
    changed = {line for line in pulser_body() if line[0] != "xrbl"}
    assert power_body() != changed

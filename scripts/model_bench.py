"""Model and agreement benches: block simulations at the given corner, the fitted model, its HD2."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import rawfile  # noqa: E402
import model_parameters  # noqa: E402
import pulser_model  # noqa: E402
from burst_measure import MeasureError, crossings, vector  # noqa: E402

LOAD = {"clamped_f": 50e-12, "motional_ohm": 500.0, "motional_f": 5e-12, "motional_h": 203e-6}
SEQUENCE = {"clock_s": 5e-9, "dead_clocks": 1, "high_low_clocks": 15, "mid_clocks": 5, "periods": 4}
FIT_ROUNDS = 6
FIT_TOLERANCE_S = 5e-12


class BenchError(Exception):
    pass


# DECKS
def deck_text(bench, header, netlist, save=None):
    """A bench deck with the corner's header and cells; the bench's own includes are inlined with $ROOT set."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            body.extend((ROOT / match.group(1)).read_text().splitlines())
        else:
            body.append(line)
    body = [line.replace("$ROOT", str(ROOT)) for line in body]
    if save:
        body = [f"save {save}" if line.strip() == "save all" else line for line in body]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def start_deck(bench, folder, header, netlist, save=None):
    name = Path(bench).stem
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(bench, header, netlist, save))
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


def finish_deck(folder, name, process, log):
    status = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise BenchError(f"{name}: ngspice exit status {status}; {errors[:3]}")
    raw = folder / f"{name}.raw"
    if not raw.exists():
        raise BenchError(f"{name}: ngspice wrote no rawfile")
    return rawfile.read(raw)


# FIT
def model_delays(parameters):
    """Making-edge delays of the model's first period into the load."""
    single = pulser_model.with_sequence(parameters, periods=1)
    time, vout = pulser_model.simulate(single)
    edges = pulser_model.enable_edges(single.sequence)
    rises = {name: [rise for rise, _ in edges[name]] for name in model_parameters.SWITCHES}
    rails = single.rails
    return model_parameters.making_delays(time, vout, rises, rails.vhigh, rails.vmid,
                                          single.sequence.window_start_s - 1e-12)


def fit_delays(data, measured):
    """Shift each switch's turn-on delay until the model's edge into the load lands where the transistors' does."""
    for _ in range(FIT_ROUNDS):
        parameters = pulser_model.parse_parameters(data)
        modelled = model_delays(parameters)
        errors = {name: measured[name] - modelled[name] for name in measured}
        if max(abs(error) for error in errors.values()) < FIT_TOLERANCE_S:
            return parameters, errors
        for name, error in errors.items():
            data["switches"][name]["on_delay_s"] = max(0.0, data["switches"][name]["on_delay_s"] + error)
    raise BenchError(f"turn-on delays did not converge: {errors}")


def fitted_model(switches_vectors, edges_vectors, vhigh, vmid, vdd):
    switches, capacitance, bleeder_s = model_parameters.switches_bench(switches_vectors, vhigh, vmid, vdd)
    measured, idle = model_parameters.edges_bench(edges_vectors, vhigh, vmid, vdd)
    data = {
        "rails": {"vhigh": vhigh, "vmid": vmid, "idle_v": idle},
        "load": dict(LOAD, output_f=capacitance, bleeder_ohm=1.0 / bleeder_s),
        "sequence": dict(SEQUENCE),
        "switches": {name: {key: (list(map(float, value)) if isinstance(value, list) else float(value))
                            for key, value in switch.items()}
                     for name, switch in switches.items()},
    }
    parameters, _ = fit_delays(data, measured)
    return data, parameters, measured


# TRANSISTOR BURST
def burst_hd2(vectors, vdd, sequence):
    """HD2 of the transistor burst, in the model's window: from the first sink-off edge."""
    time = vector(vectors, "time")
    falls = [when for when, direction in crossings(time, vector(vectors, "mid_sink_on"), vdd / 2) if direction < 0]
    if not falls:
        raise MeasureError("the burst has no sink-off edge")
    return pulser_model.hd2_dbc(time, vector(vectors, "out"), falls[0], sequence.period_s, sequence.periods)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--agreement", action="store_true", help="also run the transistor burst and compare")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vhigh, vmid, vdd = (float(os.environ[key]) for key in ("SIGNOFF_VHIGH", "SIGNOFF_VMID", "SIGNOFF_VDD"))
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None

    started = [start_deck(bench, folder, header, netlist) for bench in ("model_switches.sp", "model_edges.sp")]
    if args.agreement:
        # the burst bench as it is, saving only what the HD2 needs
        started.append(start_deck("burst.sp", folder, header, netlist, save="time out mid_sink_on"))
    results = {name: finish_deck(folder, name, process, log) for name, process, log in started}

    data, parameters, measured = fitted_model(results["model_switches"], results["model_edges"], vhigh, vmid, vdd)
    (folder / "model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")
    hd2 = pulser_model.model_hd2(parameters)

    print(f"hd2_dbc = {hd2:.4g}")
    print(f"output_pf = {data['load']['output_f'] * 1e12:.4g}")
    print(f"bleeder_kohm = {data['load']['bleeder_ohm'] * 1e-3:.4g}")
    print(f"idle_v = {data['rails']['idle_v']:.4g}")
    for name in model_parameters.SWITCHES:
        print(f"{name}_edge_delay_ns = {measured[name] * 1e9:.4g}")
    if args.agreement:
        transistor = burst_hd2(results["burst"], vdd, parameters.sequence)
        print(f"hd2_transistor_dbc = {transistor:.4g}")
        print(f"hd2_error_db = {abs(hd2 - transistor):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, rawfile.RawError, pulser_model.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)

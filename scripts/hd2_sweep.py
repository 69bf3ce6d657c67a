"""HD2 of the model over the high and low width settings, from model bench runs at several corners."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import pulser_model  # noqa: E402

HD2_LIMIT_DBC = -26.0
HIGH_LOW_CLOCKS = range(2, 19)   # 10 to 90 ns; the mid segment keeps the period at 200 ns


def sweep(run_folders):
    """Corner name -> (parameters, [(high_low_clocks, hd2_dbc)])."""
    results = {}
    for corner, folder in run_folders:
        parameters = pulser_model.load_parameters(Path(folder) / "model_parameters.json")
        widths = [clocks for clocks in HIGH_LOW_CLOCKS if clocks > parameters.sequence.dead_clocks
                  and 20 - clocks > parameters.sequence.dead_clocks]
        results[corner] = (parameters, list(zip(widths, pulser_model.sweep_high_low(parameters, widths))))
    return results


def table(results, clock_s=5e-9):
    corners = list(results)
    widths = sorted({clocks for _, rows in results.values() for clocks, _ in rows})
    header = ["high and low (ns)", "mid (ns)"] + [
        f"{corner} ({results[corner][0].rails.vhigh:g} V, {results[corner][0].rails.vmid:g} V)" for corner in corners]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    misses = 0
    for clocks in widths:
        cells = [f"{clocks * clock_s * 1e9:.0f}", f"{(20 - clocks) * clock_s * 1e9:.0f}"]
        for corner in corners:
            value = dict(results[corner][1]).get(clocks)
            if value is None:
                cells.append("not run")
            elif value > HD2_LIMIT_DBC:
                cells.append(f"**{value:.1f} miss**")
                misses += 1
            else:
                cells.append(f"{value:.1f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, a model bench run folder")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    runs = []
    for item in args.runs:
        corner, separator, folder = item.partition("=")
        if not separator or not corner or not folder:
            raise pulser_model.ModelError(f"run {item!r} is not CORNER=FOLDER")
        runs.append((corner, folder))
    text, misses = table(sweep(runs))
    Path(args.output).write_text(text)
    print(text, end="")
    print(f"misses = {misses}")


if __name__ == "__main__":
    try:
        main()
    except (pulser_model.ModelError, OSError) as error:
        print(f"hd2_sweep: {error}", file=sys.stderr)
        sys.exit(1)

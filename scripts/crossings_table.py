"""Markdown tables of the crossing runs, from the run folders that signoff sim leaves."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# TABLES
# Each table: title, run group under the crossings folder, bench, the parameter swept (if any),
# and its columns as (figure, heading, row figure whose limit applies).
BURST_ROWS = {"lv_stress_v": "burst.lv_stress_v", "hv_vgs_v": "burst.hv_vgs_v",
              "hv_vds_v": "burst.hv_vds_v", "lv_stress_after_v": "burst.lv_stress_v",
              "hv_vgs_after_v": "burst.hv_vgs_v", "hv_vds_after_v": "burst.hv_vds_v"}
TABLES = [
    ("Burst", "blocks", "burst", None, [
        ("plateaus", "Plateaus", "burst.plateaus"),
        ("swing_v", "Swing (V)", "burst.swing_v"),
        ("edge_ns", "Edge (ns)", "burst.edge_ns"),
        ("charge_pc", "Charge (pC)", "burst.charge_pc"),
        ("lv_stress_v", "Thin oxide (V)", "burst.lv_stress_v"),
        ("hv_vgs_v", "Thick Vgs (V)", "burst.hv_vgs_v"),
        ("hv_vds_v", "Thick Vds (V)", "burst.hv_vds_v"),
        ("mid_error_v", "Mid error (V)", "burst.mid_error_v"),
        ("source_diode_vds_v", "Source diode Vds (V)", None),
        ("entering_skew_ns", "Entering skew (ns)", None),
    ]),
    ("Droop", "blocks", "droop", None, [
        ("droop_v", "Droop (V)", "droop.droop_v"),
        ("gate_swing_high_v", "High gate swing (V)", None),
        ("gate_swing_sink_v", "Sink gate swing (V)", None),
        ("gate_swing_source_v", "Source gate swing (V)", None),
    ]),
    ("Bias", "blocks", "bias", None, [
        ("clamp_high_offset_v", "Clamp high (V)", None),
        ("gate_high_offset_v", "Gate high (V)", None),
        ("clamp_low_offset_v", "Clamp low (V)", None),
        ("gate_low_offset_v", "Gate low (V)", None),
        ("clamp_sink_offset_v", "Clamp sink (V)", None),
        ("gate_sink_offset_v", "Gate sink (V)", None),
        ("clamp_source_offset_v", "Clamp source (V)", None),
        ("gate_source_offset_v", "Gate source (V)", None),
        ("bias_power_uw", "Power (uW)", None),
    ]),
    ("High switch step", "high_switch_step", "high_switch_step", None, [
        ("edge_ns", "Edge (ns)", "high_switch_step.edge_ns"),
        ("lv_stress_v", "Thin oxide (V)", "high_switch_step.lv_stress_v"),
        ("hv_vgs_v", "Thick Vgs (V)", "burst.hv_vgs_v"),
        ("hv_vds_v", "Thick Vds (V)", "burst.hv_vds_v"),
    ]),
    ("Low switch step", "low_switch_step", "low_switch_step", None, [
        ("edge_ns", "Edge (ns)", "low_switch_step.edge_ns"),
        ("lv_stress_v", "Thin oxide (V)", "low_switch_step.lv_stress_v"),
        ("hv_vgs_v", "Thick Vgs (V)", "burst.hv_vgs_v"),
        ("hv_vds_v", "Thick Vds (V)", "burst.hv_vds_v"),
    ]),
]
for kind in ("abort", "reset"):
    TABLES.append((f"Release after an {kind}" if kind == "abort" else f"Release after a {kind}",
                   kind, "release", f"{kind}_at", [
                       ("release_ns", "Release (ns)", None),
                       ("out_above_high_v", "Out above vhigh (V)", None),
                       ("out_below_low_v", "Out below 0 (V)", None),
                       ("lv_stress_v", "Thin oxide (V)", BURST_ROWS["lv_stress_v"]),
                       ("lv_stress_after_v", "Thin oxide after (V)", BURST_ROWS["lv_stress_after_v"]),
                       ("hv_vgs_v", "Thick Vgs (V)", BURST_ROWS["hv_vgs_v"]),
                       ("hv_vds_v", "Thick Vds (V)", BURST_ROWS["hv_vds_v"]),
                   ]))
TABLES.append(("Gates held on for 100 us", "droop_hold", "droop_hold", None, [
    ("high_drift_v", "High gate drift over the hold (V)", None),
    ("source_drift_v", "Source gate drift, first hold (V)", None),
    ("sink_drift_v", "Sink gate drift over the hold (V)", None),
    ("source_second_drift_v", "Source gate drift, second hold (V)", None),
    ("high_beyond_v", "High gate beyond vhigh after release (V)", None),
    ("source_beyond_v", "Source gate beyond vmid after the first release (V)", None),
    ("sink_beyond_v", "Sink gate beyond vmid after release (V)", None),
    ("source_second_beyond_v", "Source gate beyond vmid after the second release (V)", None),
    ("high_input_stress_v", "High input device (V)", "burst.lv_stress_v"),
    ("high_charge_stress_v", "High charge device (V)", "burst.lv_stress_v"),
    ("high_clamp_stress_v", "High clamp device (V)", "burst.lv_stress_v"),
    ("sink_input_stress_v", "Sink input device (V)", "burst.lv_stress_v"),
    ("sink_charge_stress_v", "Sink charge device (V)", "burst.lv_stress_v"),
    ("sink_clamp_stress_v", "Sink clamp device (V)", "burst.lv_stress_v"),
    ("source_input_stress_v", "Source input device (V)", "burst.lv_stress_v"),
    ("source_charge_stress_v", "Source charge device (V)", "burst.lv_stress_v"),
    ("source_clamp_stress_v", "Source clamp device (V)", "burst.lv_stress_v"),
]))


class TableError(Exception):
    pass


# LIMITS
def load_limits(paths):
    """Row figure -> list of rows (name, min, max, stretch); a figure can carry several rows."""
    limits = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for row in data.get("spec", []):
            # mismatch rows and rows of the typical corner alone bind no crossing
            if row.get("samples") or row.get("corners") == ["tt"]:
                continue
            limits.setdefault(row["figure"], []).append(
                (row["name"], row.get("min"), row.get("max"), bool(row.get("stretch"))))
    return limits


def corner_names(config):
    return [corner["name"] for corner in tomllib.loads(Path(config).read_text()).get("corner", [])]


def limit_text(rows):
    parts = []
    for _, low, high, stretch in rows:
        if low is not None and high is not None and low != 0:
            text = f"{low:g} to {high:g}"
        elif high is not None:
            text = f"at most {high:g}"
        else:
            text = f"at least {low:g}"
        text = f"{text} (stretch)" if stretch else text
        if text not in parts:
            parts.append(text)
    return ", ".join(parts)


def judge(value, rows):
    """'miss', 'stretch miss' or None when every row holds."""
    verdict = None
    for _, low, high, stretch in rows:
        if (low is not None and value < low) or (high is not None and value > high):
            if not stretch:
                return "miss"
            verdict = "stretch miss"
    return verdict


# RUN FOLDERS
def read_figures(folder):
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def failure_reason(folder):
    for name in ("post.log", "run.log"):
        path = folder / name
        if not path.exists():
            continue
        lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
        errors = [line for line in lines if "error" in line.lower()]
        if errors:
            return errors[-1]
    return "the run printed none of its figures"


def split_run(name, corners, parameter):
    """Run folder name -> (corner, swept value or None)."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner and parameter is None:
            return corner, None
        if parameter and name.startswith(f"{corner}_{parameter}_"):
            return corner, float(name[len(corner) + len(parameter) + 2:])
    return None, None


def runs_of(base, group, bench, corners, parameter):
    folder = base / group / "spec" / bench
    if not folder.is_dir():
        return []
    runs = []
    for run in folder.iterdir():
        corner, value = split_run(run.name, corners, parameter)
        if corner is not None and run.is_dir():
            runs.append((corners.index(corner), value if value is not None else 0.0, corner, value, run))
    return [entry[2:] for entry in sorted(runs, key=lambda e: e[:2])]


def not_run_reason(base, group):
    log = base / f"{group}.log"
    if not log.exists():
        return "no run folder and no log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


# MARKDOWN
def number(value):
    return f"{value:.4g}"


def table(base, title, group, bench, parameter, columns, corners, limits):
    lines = [f"### {title}", ""]
    runs = runs_of(base, group, bench, corners, parameter)
    if not runs:
        return lines + [f"Not run: {not_run_reason(base, group)}", ""]
    rows = {figure: limits.get(row, []) if row else [] for figure, _, row in columns}

    if len(runs) == 1 and parameter is None:
        corner, _, folder = runs[0]
        figures = read_figures(folder)
        lines += [f"Corner {corner}.", "", "| Figure | Value | Limit | Result |", "|---|---|---|---|"]
        for figure, heading, _ in columns:
            if figure not in figures:
                lines.append(f"| {heading} | not measured ({failure_reason(folder)}) | "
                             f"{limit_text(rows[figure]) or 'none'} | not measured |")
                continue
            if rows[figure]:
                limit, result = limit_text(rows[figure]), judge(figures[figure], rows[figure]) or "pass"
            else:
                limit, result = "none", "-"
            lines.append(f"| {heading} | {number(figures[figure])} | {limit} | {result} |")
        return lines + [""]

    headings = ["Corner"] + (["Pulse at (ns)"] if parameter else [])
    for figure, heading, _ in columns:
        headings.append(f"{heading}, {limit_text(rows[figure])}" if rows[figure] else heading)
    figures_of = {folder: read_figures(folder) for _, _, folder in runs}
    judged = any(rows.values()) or any(set(figures_of[folder]).isdisjoint(rows) for folder in figures_of)
    if judged:
        headings.append("Result")
    lines += ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    for corner, value, folder in runs:
        figures = figures_of[folder]
        cells = [corner] + ([f"{value * 1e9:.1f}"] if parameter else [])
        misses, stretch, absent = [], [], []
        for figure, _, _ in columns:
            if figure not in figures:
                cells.append("-")
                absent.append(figure)
                continue
            cells.append(number(figures[figure]))
            verdict = judge(figures[figure], rows[figure]) if rows[figure] else None
            if verdict == "miss":
                misses.append(figure)
            elif verdict == "stretch miss":
                stretch.append(figure)
        if len(absent) == len(columns):
            result = f"not measured: {failure_reason(folder)}"
        else:
            parts = []
            if misses:
                parts.append("miss " + ", ".join(misses))
            if absent:
                parts.append("not measured " + ", ".join(absent))
            if stretch:
                parts.append("stretch miss " + ", ".join(stretch))
            result = "; ".join(parts) if parts else "pass"
        lines.append("| " + " | ".join(cells + ([result] if judged else [])) + " |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--config", default=ROOT / "crossings" / "zanthra.toml")
    parser.add_argument("--limits", nargs="+", default=sorted(str(p) for p in (ROOT / "signoff").glob("*.limits.toml")))
    parser.add_argument("-o", "--output", type=Path)
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        raise TableError(f"no run folder {args.folder}")
    corners = corner_names(args.config)
    if not corners:
        raise TableError(f"{args.config} lists no corners")
    limits = load_limits(args.limits)
    lines = []
    for title, group, bench, parameter, columns in TABLES:
        lines += table(args.folder, title, group, bench, parameter, columns, corners, limits)
    text = "\n".join(lines)
    if args.output:
        args.output.write_text(text)
    else:
        print(text)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import rawfile  # noqa: E402
import pulser_model  # noqa: E402

PERIOD_S = 200e-9
PERIODS = 4
PLATEAU_S = 5e-9                 # averaged at the end of a segment
SPECTRUM_TOP_HZ = 50e6
SWITCH_ENABLES = ("high_on", "mid_sink_on", "mid_source_on", "low_on")
ENABLES = SWITCH_ENABLES + ("recharge",)
CORNERS = {"tt": ("tt", "C0"), "slow": ("ss", "C3"), "fast": ("ff", "C2")}
SUPPLIES = ("vhigh", "vmid", "vdd")
BIAS_RAILS = ("xdut.gate_high", "xdut.gate_low")
STARTUP_CASE = "startup_together_low.raw"
WIDTH_IN, DPI = 7.0, 100
SOURCES = {"extracted": "switches and recharge shifter extracted", "schematic": "all schematic"}

# Edge name, making enable, and the direction the output must take
EDGES = (("high rise", "high_on", +1),
         ("high fall", "mid_sink_on", -1),
         ("low fall", "low_on", -1),
         ("low rise", "mid_source_on", +1))


class DatasheetError(Exception):
    pass


# INPUTS
def run_settings(folder):
    """Process, rails and temperature of a run, from the deck that signoff wrote for it."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{folder}: no run.sp, not a bench run folder")
    text = deck.read_text(errors="replace")
    settings = {"run": Path(folder).name}
    first = re.match(r"\*\s*run at (\w+)", text)
    if not first:
        raise DatasheetError(f"{deck}: first line does not name the process")
    settings["process"] = first.group(1)
    patterns = {name: rf"^\.param\s+{name}\s*=\s*(\S+)" for name in SUPPLIES}
    patterns["temp"] = r"^\.temp\s+(\S+)"
    for name, pattern in patterns.items():
        found = re.search(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
        if not found:
            raise DatasheetError(f"{deck}: no {name}")
        try:
            settings[name] = float(found.group(1))
        except ValueError:
            raise DatasheetError(f"{deck}: garbled {name} {found.group(1)!r}") from None
    return settings


def load(path, names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such rawfile")
    vectors = rawfile.read(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise DatasheetError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def burst_run(label, folder):
    settings = run_settings(folder)
    if settings["process"] != CORNERS[label][0]:
        raise DatasheetError(f"{folder} ran at {settings['process']}, not at the {label} corner")
    vectors = load(Path(folder) / "burst.raw", ("out",) + ENABLES)
    return {"label": label, "settings": settings, "vectors": vectors,
            "start": window_start(vectors, settings["vdd"])}


# MEASUREMENTS
def crossings(time, values, level):
    """(time, +1 rising or -1 falling) of every crossing of level, interpolated."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    when = time[index] + fraction * (time[index + 1] - time[index])
    return [(float(t), 1 if up else -1) for t, up in zip(when, above[index + 1])]


def window_start(vectors, vdd):
    """The first sink-off edge after the opening mid segment, where the HD2 window opens."""
    edges = crossings(vectors["time"], vectors["mid_sink_on"], vdd / 2)
    rises = [t for t, direction in edges if direction > 0]
    falls = [t for t, direction in edges if direction < 0 and rises and t > rises[0]]
    if not falls:
        raise DatasheetError("mid_sink_on never falls after it rises: no burst")
    return falls[0]


def spectrum(time, volts, start, period=PERIOD_S, periods=PERIODS):
    """Frequencies and magnitudes in dBc of the window's DFT, sampled as hd2_dbc samples it."""
    window = period * periods
    if start < time[0] or start + window > time[-1]:
        raise DatasheetError(f"window {start:.4e} to {start + window:.4e} s is outside the run")
    count = max(int(round(window / pulser_model.RESAMPLE_S)), 16 * periods)
    samples = np.interp(start + window * np.arange(count) / count, time, volts)
    magnitude = np.abs(np.fft.rfft(samples))
    fundamental = magnitude[periods]
    if fundamental == 0:
        raise DatasheetError("no fundamental in the window")
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(magnitude / fundamental)
    return np.arange(magnitude.size) / window, dbc


def plateau(time, values, stop):
    points = np.linspace(stop - PLATEAU_S, stop, 51)
    return float(np.mean(np.interp(points, time, values)))


def ten_ninety(time, values, from_level, to_level, start, stop):
    """Times of the 10% and 90% crossings of the step from from_level to to_level."""
    direction = 1 if to_level > from_level else -1
    step = to_level - from_level
    found = []
    after = start
    for fraction in (0.1, 0.9):
        level = from_level + fraction * step
        hits = [t for t, sense in crossings(time, values, level)
                if sense == direction and after <= t <= stop]
        if not hits:
            raise DatasheetError(f"no {fraction:.0%} crossing between {start:.4e} and {stop:.4e} s")
        after = hits[0]
        found.append(hits[0])
    return found[0], found[1]


def edge(vectors, vdd, maker, direction, start, stop):
    """The output edge made by maker's first rise in [start, stop), with its 10-90% time.

    The step runs from the plateau that ends at the breaking edge (the enable fall
    just ahead of the make) to the one that ends at the next enable fall or at stop."""
    time, out = vectors["time"], vectors["out"]
    made = [t for t, sense in crossings(time, vectors[maker], vdd / 2)
            if sense > 0 and start <= t < stop]
    if not made:
        raise DatasheetError(f"{maker} does not rise between {start:.4e} and {stop:.4e} s")
    make = made[0]
    falls = sorted(t for name in SWITCH_ENABLES
                   for t, sense in crossings(time, vectors[name], vdd / 2) if sense < 0)
    before = [t for t in falls if t < make]
    if not before:
        raise DatasheetError(f"{maker} rises at {make:.4e} s with no breaking edge ahead of it")
    breaking = before[-1]

    # The last segment of a burst runs on into the closing hold, so it is cut at the
    # period's end, where the burst figures take its level too.
    closing = min([t for t in falls if t > make] + [stop])
    from_level = plateau(time, out, breaking)
    to_level = plateau(time, out, closing)
    if (to_level - from_level) * direction <= 0:
        raise DatasheetError(f"out goes from {from_level:.3g} to {to_level:.3g} V at {make:.4e} s, "
                             f"the wrong way for the edge {maker} makes")
    t10, t90 = ten_ninety(time, out, from_level, to_level, breaking, closing)
    return {"make": make, "t10": t10, "t90": t90, "ten_ninety_s": t90 - t10,
            "from": from_level, "to": to_level}


def period_edges(run, period_index=PERIODS - 1):
    start = run["start"] + period_index * PERIOD_S
    vdd = run["settings"]["vdd"]
    return [(name, edge(run["vectors"], vdd, maker, direction, start, start + PERIOD_S))
            for name, maker, direction in EDGES]


# FIGURES
def describe(run, source):
    settings = run["settings"]
    return (f"{run['label']} ({settings['process']}, {settings['temp']:g} C, vdd {settings['vdd']:g} V, "
            f"vhigh {settings['vhigh']:g} V)\n{SOURCES[source]}, run {settings['run']}")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def draw_burst(runs, source, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 4.6),
                                         gridspec_kw={"height_ratios": [3, 2]})
    span = (-100e-9, PERIODS * PERIOD_S + 500e-9)
    for run in runs:
        time = run["vectors"]["time"] - run["start"]
        inside = (time >= span[0]) & (time <= span[1])
        settings = run["settings"]
        top.plot(time[inside] * 1e9, run["vectors"]["out"][inside], linewidth=0.8,
                 color=CORNERS[run["label"]][1],
                 label=f"{run['label']} ({settings['temp']:g} C, vhigh {settings['vhigh']:g} V)")
    top.set_ylabel("out (V)")
    top.grid(alpha=0.3)
    top.legend(fontsize=7, loc="lower right")
    top.set_title(f"Output burst, {SOURCES[source]}\nruns "
                  + ", ".join(run["settings"]["run"] for run in runs), fontsize=8)

    reference = runs[0]
    time = reference["vectors"]["time"] - reference["start"]
    inside = (time >= span[0]) & (time <= span[1])
    vdd = reference["settings"]["vdd"]
    for index, name in enumerate(ENABLES):
        bottom.plot(time[inside] * 1e9, reference["vectors"][name][inside] / vdd * 0.8 + index,
                    linewidth=0.7)
    bottom.set_yticks(range(len(ENABLES)), ENABLES, fontsize=7)
    bottom.set_xlabel(f"time from the first sink-off edge (ns); enables at {reference['label']}")
    bottom.grid(alpha=0.3)
    bottom.set_xlim(span[0] * 1e9, span[1] * 1e9)
    return save(figure, path)


def draw_spectrum(runs, source, path):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.8))
    spread = 0.25e6
    for offset, run in zip((-1, 0, 1), runs):
        vectors = run["vectors"]
        frequency, dbc = spectrum(vectors["time"], vectors["out"], run["start"])
        hd2 = pulser_model.hd2_dbc(vectors["time"], vectors["out"], run["start"], PERIOD_S, PERIODS)

        # The drawn HD2 bin must be the figure's own HD2, so a disagreement stops the plot.
        # The ratios are compared, not the decibels, because an ideal burst has no HD2.
        drawn, expected = 10 ** (dbc[2 * PERIODS] / 20), 10 ** (hd2 / 20)
        if abs(drawn - expected) > 1e-3 * expected + 1e-9:
            raise DatasheetError(f"{run['label']}: spectrum gives {dbc[2 * PERIODS]:.3f} dBc at "
                                 f"10 MHz, hd2_dbc {hd2:.3f} dBc")
        run["hd2_dbc"] = hd2
        shown = (frequency > 0) & (frequency <= SPECTRUM_TOP_HZ * 1.001)
        colour = CORNERS[run["label"]][1]
        x = (frequency[shown] + offset * spread) / 1e6
        y = np.maximum(dbc[shown], -100.0)
        axes.vlines(x, -100.0, y, color=colour, linewidth=1.0)
        axes.plot(x, y, "o", color=colour, markersize=3,
                  label=f"{run['label']}: HD2 {hd2:.1f} dBc")
    axes.axvline(2 * PERIODS / (PERIODS * PERIOD_S) / 1e6, color="k", linestyle="--",
                 linewidth=0.8, label="HD2 bin (10 MHz)")
    axes.set_xlim(0, SPECTRUM_TOP_HZ / 1e6 + 1)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz), 1.25 MHz bins, DC left out")
    axes.set_ylabel("out (dBc of the 5 MHz bin)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Output spectrum over the four-period rectangular window, {SOURCES[source]}\nruns "
                   + ", ".join(run["settings"]["run"] for run in runs), fontsize=8)
    return save(figure, path)


def draw_edges(run, edges, source, path):
    figure, grid = plt.subplots(2, 2, figsize=(WIDTH_IN, 4.8))
    time, out = run["vectors"]["time"], run["vectors"]["out"]
    vdd = run["settings"]["vdd"]
    for axes, (name, maker, _), (_, found) in zip(grid.flat, EDGES, edges):
        aligned = time - found["make"]
        inside = (aligned >= -5e-9) & (aligned <= 24e-9)
        low, high = sorted((found["from"], found["to"]))
        enable = low + run["vectors"][maker][inside] / vdd * (high - low)
        axes.plot(aligned[inside] * 1e9, enable, linewidth=0.7, color="grey", label=f"{maker} (scaled)")
        axes.plot(aligned[inside] * 1e9, out[inside], linewidth=1.0, color=CORNERS[run["label"]][1],
                  label=f"out, 10-90% {found['ten_ninety_s'] * 1e9:.2f} ns")
        for level in (0.1, 0.9):
            axes.axhline(found["from"] + level * (found["to"] - found["from"]), color="grey",
                         linestyle=":", linewidth=0.7)
        axes.plot([(found["t10"] - found["make"]) * 1e9, (found["t90"] - found["make"]) * 1e9],
                  [found["from"] + 0.1 * (found["to"] - found["from"]),
                   found["from"] + 0.9 * (found["to"] - found["from"])], "kx", markersize=5)
        axes.axvline(0, color="k", linewidth=0.6)
        axes.set_title(name, fontsize=8)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="best")
        axes.tick_params(labelsize=7)
    for axes in grid[1]:
        axes.set_xlabel("time from the making enable's 50% (ns)", fontsize=7)
    for axes in grid[:, 0]:
        axes.set_ylabel("out (V)", fontsize=7)
    figure.suptitle(f"Edges of the fourth period at {describe(run, source)}", fontsize=8)
    return save(figure, path)


def draw_startup(settings, vectors, source, path):
    rails = [name for name in BIAS_RAILS if name in vectors]
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.8))
    time = vectors["time"] * 1e6
    for name in SUPPLIES + tuple(rails):
        axes.plot(time, vectors[name], linewidth=0.9, label=name.removeprefix("xdut."))
    axes.plot(time, vectors["out"], linewidth=1.2, color="k", label="out")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("rails and out (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center right")
    axes.set_title(f"Start-up with the rails ramping together and recharge low\n{settings['process']}, "
                   f"{settings['temp']:g} C, {SOURCES[source]}, run {settings['run']}", fontsize=8)
    return save(figure, path)


def corner_folder(text):
    label, sep, folder = text.partition("=")
    if not sep or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FOLDER")
    return label, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from burst and startup runs")
    parser.add_argument("--burst", nargs="+", type=corner_folder, required=True,
                        metavar="CORNER=FOLDER", help="burst run folders; tt and slow are needed")
    parser.add_argument("--startup", required=True, metavar="FOLDER", help="startup run folder")
    parser.add_argument("--source", required=True, choices=tuple(SOURCES),
                        help="how the high and low switches were netlisted in these runs")
    parser.add_argument("--output-dir", default="doc")
    args = parser.parse_args(argv)

    given = dict(args.burst)
    if len(given) != len(args.burst):
        raise DatasheetError("a corner is given twice")
    unknown = sorted(set(given) - set(CORNERS))
    if unknown:
        raise DatasheetError(f"unknown corner {', '.join(unknown)} (known: {', '.join(CORNERS)})")
    for needed in ("tt", "slow"):
        if needed not in given:
            raise DatasheetError(f"no {needed} burst run")
    runs = [burst_run(label, given[label]) for label in CORNERS if label in given]
    slow = next(run for run in runs if run["label"] == "slow")
    edges = period_edges(slow)
    startup_settings = run_settings(args.startup)
    startup = load(Path(args.startup) / STARTUP_CASE, ("out",) + SUPPLIES)

    output = Path(args.output_dir)
    output.mkdir(parents=True, exist_ok=True)
    draw_burst(runs, args.source, output / "datasheet_burst.png")
    draw_spectrum(runs, args.source, output / "datasheet_spectrum.png")
    draw_edges(slow, edges, args.source, output / "datasheet_edges.png")
    draw_startup(startup_settings, startup, args.source, output / "datasheet_startup.png")

    for run in runs:
        print(f"hd2_{run['label']}_dbc = {run['hd2_dbc']:.4g}")
    for name, found in edges:
        print(f"slow_{name.replace(' ', '_')}_ns = {found['ten_ninety_s'] * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, rawfile.RawError, pulser_model.ModelError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)

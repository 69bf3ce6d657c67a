"""Plot the output and the enables of a burst rawfile."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

ENABLES = ("high_on", "mid_source_on", "mid_sink_on", "low_on", "recharge")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    vectors = rawfile.read(args.raw)
    time = vectors["time"] * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2),
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time, vectors["out"], linewidth=0.8)
    top.set_ylabel("out (V)")
    top.grid(alpha=0.3)
    if args.title:
        top.set_title(args.title, fontsize=9)
    for index, name in enumerate(ENABLES):
        bottom.plot(time, vectors[name] / 1.8 * 0.8 + index, linewidth=0.7, label=name)
    bottom.set_yticks(range(len(ENABLES)), ENABLES, fontsize=7)
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)


if __name__ == "__main__":
    main()

"""Settling plot of the loop bench at each corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LAST_CYCLES = 32
GROUP = 8


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="LABEL=CYCLES",
                        help="corner label and the *_cycles.txt of its settling run")
    parser.add_argument("--output", required=True, help="PNG to write")
    parser.add_argument("--title", default="Loop settling, phase error per reference cycle")
    args = parser.parse_args()

    # read each corner's cycles
    runs = []
    for item in args.runs:
        label, _, path = item.partition("=")
        if not path:
            raise SystemExit(f"plot: {item!r} is not LABEL=CYCLES")
        print(f"plot: reading {path}")
        table = np.loadtxt(path, ndmin=2)
        if table.shape[0] < LAST_CYCLES or table.shape[1] < 3:
            raise SystemExit(f"plot: {path} holds {table.shape[0]} cycles, fewer than {LAST_CYCLES}")
        runs.append((label, table))

    # one panel a corner, last cycles and their group means marked
    print("plot: drawing")
    figure, axes = plt.subplots(len(runs), 1, figsize=(6.4, 1.9 * len(runs) + 0.6), sharex=True, squeeze=False)
    for axis, (label, table) in zip(axes[:, 0], runs):
        cycle, residual = table[:, 0], table[:, 2]
        last = cycle[-LAST_CYCLES:]
        axis.axvspan(last[0] - 0.5, last[-1] + 0.5, color="0.9", label=f"last {LAST_CYCLES} cycles")
        axis.plot(cycle, residual, ".-", markersize=3, linewidth=0.7, color="C0", label="less the MASH phase")
        means = residual[-LAST_CYCLES:].reshape(-1, GROUP).mean(axis=1)
        for index, mean in enumerate(means):
            group = last[index * GROUP:(index + 1) * GROUP]
            axis.plot([group[0], group[-1]], [mean, mean], color="C3", linewidth=1.5,
                      label=f"means of {GROUP} cycles" if index == 0 else None)
        axis.set_ylabel(f"{label} (ps)")
        axis.grid(alpha=0.3)
        axis.set_ylim(min(residual.min(), -20) - 10, 60 if residual[1:].max() < 60 else residual[1:].max() + 10)
    axes[0, 0].legend(fontsize=7, loc="upper right")
    axes[-1, 0].set_xlabel("reference cycle")
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"plot: wrote {args.output}")


if __name__ == "__main__":
    main()

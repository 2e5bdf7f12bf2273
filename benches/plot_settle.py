"""Lock transient plot of a settling run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import edges, loop  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="settle.txt of a loop run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Loop settling on transistors, tt")
    args = parser.parse_args()

    print(f"plot: reading {args.waveform}")
    wave = edges.read_waveform(args.waveform, loop.PROBES)
    threshold = 0.6
    reference = edges.rising_edges(wave["time"], wave["v(xts.xpfd.clkr)"], threshold)
    divided = edges.rising_edges(wave["time"], wave["v(xts.xpfd.clkd)"], threshold)
    divided = divided[divided > reference[0] - loop.REFERENCE_PERIOD / 2]
    modulus = loop.cycle_moduli(wave, divided, threshold)
    pairs = edges.pair_edges(reference, divided[1:], loop.REFERENCE_PERIOD)
    error = pairs[:, 1] - pairs[:, 0]
    residual = error - edges.commanded_phase(modulus, loop.DIVISION / 2, loop.REFERENCE_PERIOD / (loop.DIVISION / 2))

    print("plot: drawing")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(pairs[:, 1] * 1e6, error * 1e12, ".", markersize=2, color="0.6", label="at the detector")
    top.plot(pairs[:, 1] * 1e6, residual * 1e12, "-", color="C0", label="less the MASH phase")
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    late = wave["time"] > reference[0]
    bottom.plot(wave["time"][late] * 1e6, wave["v(xts.vctrl)"][late], color="C1", linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"plot: wrote {args.output}")


if __name__ == "__main__":
    main()

"""Lock transient plot of a settling run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import edges, loop  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="settle.txt of a loop run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Loop settling on transistors, tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    print(f"plot: reading {args.waveform}")
    columns = edges.read_waveform(args.waveform, list(loop.PROBES.values()))
    wave = {"time": columns["time"], **{key: columns[probe] for key, probe in loop.PROBES.items()}}

    # skip the reference edge that clears the detector a period before the run's start
    reference = edges.rising_edges(wave["time"], wave["ref"], args.vdd / 2)
    if len(reference) < 2:
        raise SystemExit(f"plot: {len(reference)} reference edges in {args.waveform}")
    found = loop.cycles(wave, args.vdd / 2, begin=reference[0] + loop.REFERENCE_PERIOD / 2)
    instants = found["divided"] * 1e6

    print("plot: drawing")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(instants, found["detector"] * 1e12, ".", markersize=2, color="0.6", label="at the detector")
    top.plot(instants, found["residual"] * 1e12, "-", color="C0", label="less the MASH phase")
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    late = wave["time"] > found["reference"][0] - loop.REFERENCE_PERIOD
    bottom.plot(wave["time"][late] * 1e6, wave["vctrl"][late], color="C1", linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"plot: wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except edges.MeasureError as error:
        print(f"plot: failed: {error}", file=sys.stderr)
        sys.exit(1)

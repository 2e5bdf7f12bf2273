"""Phase noise plot by source."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"vco": "VCO", "pump": "pump", "dac": "DAC standing charge", "bias": "bias", "filter": "filter and vctrl",
          "mash": "MASH after cancellation", "folding": "folding by up/down mismatch"}


def load(path):
    try:
        record = json.loads(Path(path).read_text())
        frequency = np.asarray(record["frequency_hz"], dtype=float)
        sources = {name: np.asarray(values, dtype=float) for name, values in record["phase_density_rad2_per_hz"].items()}
        figures = record["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"plot_noise: cannot read {path}: {error}")
    if any(len(values) != len(frequency) or np.any(values < 0) for values in sources.values()):
        raise SystemExit(f"plot_noise: {path} holds spectra that do not match its frequency grid")
    return record, frequency, sources, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="noise_budget.json written by the noise budget in its run folder")
    parser.add_argument("--run", required=True, help="name of the run the record comes from, printed on the plot")
    parser.add_argument("--output", default="doc/plots/phase_noise_slow.png")
    args = parser.parse_args()
    record, frequency, sources, figures = load(args.record)
    print(f"plot_noise: {len(sources)} sources from {args.record}")

    # output clock is the VCO divided by two, so its phase density is a quarter of the VCO's
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=72)
    total = np.zeros(len(frequency))
    for name, density in sources.items():
        total += density
        shown = np.where(density > 0, density, np.nan)
        axes.semilogx(frequency, 10 * np.log10(shown / 8), label=f"{LABELS.get(name, name)}, "
                      f"{figures.get(f'rj_{name}_ps', float('nan')):.2f} ps")
    axes.semilogx(frequency, 10 * np.log10(total / 8), color="black", linewidth=2, label=f"total, {figures['rj_ps']:.2f} ps")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at clk_out (dBc/Hz)")
    axes.set_ylim(max(-180, 10 * np.log10(total.min() / 8) - 40), 10 * np.log10(total.max() / 8) + 10)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Phase noise by source, model estimate, {record['corner']} corner, N = 27.86", fontsize=9)
    figure.text(0.01, 0.01, f"run: {args.run}", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_noise: wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())

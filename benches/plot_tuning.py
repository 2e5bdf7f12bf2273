"""VCO tuning curves of the eight bands.

Draws from the log of a `vco` bench run, which holds each band at 0.4 V, vmid and 2.1 V and
the bands that can hold the lock point every 125 mV around vmid. The committed plot comes from
`signoff sim` of bench `vco` at tt (schematic).
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 8


def read_curves(path):
    """Return each band's (control volts, GHz) points, sorted and deduplicated, and vmid."""
    points = {band: {} for band in range(BANDS)}
    vmid = None
    with open(path) as log:
        for line in log:
            words = line.split()
            if words[:1] == ["curve"]:
                if len(words) != 4:
                    raise ValueError(f"garbled curve line: {line.strip()}")
                band = int(words[1])
                if band not in points:
                    raise ValueError(f"band {band} out of range: {line.strip()}")
                control, ghz = float(words[2]), float(words[3])
                if not 1.0 < ghz < 10.0:
                    raise ValueError(f"frequency not in GHz: {line.strip()}")
                points[band][round(control, 4)] = ghz
            elif words[:2] == ["vmid_v", "="] and len(words) == 3:
                vmid = float(words[2])
    missing = [band for band in range(BANDS) if len(points[band]) < 2]
    if missing:
        raise ValueError(f"no tuning curve for bands {missing} in {path}")
    if vmid is None:
        raise ValueError(f"no vmid_v line in {path}")
    curves = {band: sorted(points[band].items()) for band in range(BANDS)}
    return curves, vmid


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="log of a vco bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="VCO tuning, tt, schematic")
    args = parser.parse_args()

    print(f"plot_tuning: reading {args.log}")
    try:
        curves, vmid = read_curves(args.log)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_tuning: {error}")

    print(f"plot_tuning: drawing {BANDS} bands")
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band in range(BANDS):
        control = [point[0] for point in curves[band]]
        ghz = [point[1] for point in curves[band]]
        # bands read at three points only are drawn dotted, so no straight line passes for a curve
        style = "-" if len(control) > 3 else ":"
        axes.plot(control, ghz, style, marker=".", markersize=4, label=f"band {band}")
    axes.axvline(vmid, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhspan(3.42, 3.58, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("tank frequency (GHz)")
    axes.set_title(args.title, fontsize=10)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_tuning: wrote {args.output}")


if __name__ == "__main__":
    main()

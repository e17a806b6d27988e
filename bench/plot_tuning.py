#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_tuning.py CSV PNG [RUN]")
    source, target = sys.argv[1], sys.argv[2]
    run = sys.argv[3] if len(sys.argv) == 4 else source
    curves = {}
    with open(source, newline="") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["freq_mhz"])))
    if not curves:
        raise SystemExit(f"{source} holds no rows")

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    colours = plt.get_cmap("viridis")
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".", linewidth=1,
                  color=colours(band / max(len(curves) - 1, 1)), label=str(band))
    for level in (600, 800):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Tuning curves, {run}", fontsize=9)
    axes.legend(title="band", fontsize=5, title_fontsize=6, ncol=2, loc="upper left")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_tuning.py CSV PNG [RUN]")
    source, target = sys.argv[1], sys.argv[2]
    run = sys.argv[3] if len(sys.argv) == 4 else source

    # The credited windows are written beside the table by the same run.
    credited_path = os.path.join(os.path.dirname(source), "osc_credited.csv")
    if not os.path.exists(credited_path):
        raise SystemExit(f"{credited_path} is missing")
    curves = {}
    for row in read_rows(source):
        curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["freq_mhz"])))
    if not curves:
        raise SystemExit(f"{source} holds no rows")
    windows = {}
    for row in read_rows(credited_path):
        if row["start_v"]:
            windows[int(row["band"])] = (float(row["start_v"]), float(row["stop_v"]))

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    colours = plt.get_cmap("viridis")
    for band, points in sorted(curves.items()):
        points.sort()
        colour = colours(band / max(len(curves) - 1, 1))
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".", markersize=3, linewidth=0.6,
                  color=colour, label=str(band))
        if band in windows:
            start, stop = windows[band]
            part = [(v, f) for v, f in points if start - 1e-6 <= v <= stop + 1e-6]
            axes.plot([v for v, _ in part], [f for _, f in part], linewidth=2.2, color=colour)
    for level in (600, 800):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Tuning curves, credited windows thick, {run}", fontsize=8)
    axes.legend(title="band", fontsize=5, title_fontsize=6, ncol=2, loc="upper left")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()

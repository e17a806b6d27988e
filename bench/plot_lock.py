"""plot_lock.py CSV PNG TITLE: plot vctrl and phase error of a lock transient into a small PNG.

The CSV holds two sections separated by a blank line, each with a header row:

    time_s,vctrl_v
    0,0.9
    ...

    time_s,phase_error_s
    1e-08,2e-09
    ...

The first section is the control voltage against time, the second the phase error of each
reference edge (feedback minus reference, positive when feedback lags). An optional third section,
time_s,model_phase_error_s, holds the real-number model's response to the same step.
"""
import sys

import numpy as np


SECTIONS = (("time_s", "vctrl_v"), ("time_s", "phase_error_s"), ("time_s", "model_phase_error_s"))


def read_sections(path):
    """read_sections(path) -> [vctrl table, phase error table, model table if any], each an (n, 2) float array."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    blocks = [block for block in text.replace("\r\n", "\n").split("\n\n") if block.strip()]
    if len(blocks) not in (len(SECTIONS) - 1, len(SECTIONS)):
        raise ValueError(f"{path}: expected {len(SECTIONS) - 1} or {len(SECTIONS)} sections, found {len(blocks)}")

    tables = []
    for block, header in zip(blocks, SECTIONS):
        lines = block.strip().split("\n")
        names = tuple(name.strip() for name in lines[0].split(","))
        if names != header:
            raise ValueError(f"{path}: header {','.join(names)} where {','.join(header)} was expected")
        try:
            rows = [[float(cell) for cell in line.split(",")] for line in lines[1:]]
            table = np.array(rows, dtype=float)
        except ValueError:
            raise ValueError(f"{path}: garbled row under {','.join(header)}") from None
        if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2:
            raise ValueError(f"{path}: need at least 2 rows of 2 columns under {','.join(header)}")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{path}: NaN or infinity under {','.join(header)}")
        tables.append(table)
    return tables


def plot(tables, png, title):
    """plot(tables, png, title) -> None; writes the two-panel figure."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    vctrl, error = tables[:2]
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=90)
    top.plot(vctrl[:, 0] * 1e6, vctrl[:, 1], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(True, linewidth=0.3)
    bottom.plot(error[:, 0] * 1e6, error[:, 1] * 1e12, marker=".", markersize=2, linewidth=0.6, label="transistors")
    if len(tables) > 2:
        model = tables[2]
        bottom.plot(model[:, 0] * 1e6, model[:, 1] * 1e12, linewidth=0.8, label="model")
        bottom.legend(fontsize=8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main(argv):
    """main(argv) -> exit status."""
    if len(argv) != 4:
        print("usage: plot_lock.py CSV PNG TITLE", file=sys.stderr)
        return 2
    try:
        tables = read_sections(argv[1])
    except ValueError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    plot(tables, argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

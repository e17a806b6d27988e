#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import osc  # noqa: E402
from spice import BenchError, run_bench  # noqa: E402

BAND = 0
CYCLES = 12


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl = vdd - 0.4

    # The configuration lists kq_ring alone, so its loads come from the project's schematics.
    guess_mhz = 1500.0
    stop_ns = osc.SKIP_NS + CYCLES * 1e3 * osc.MARGIN / guess_mhz
    step_ps = 1e6 / (osc.STEPS * guess_mhz * osc.MARGIN)
    result = osc.simulate(folder, "top", [(BAND, vctrl, stop_ns, step_ps, vdd)], "kick", vdd,
                          includes=("kq_d2s", "kq_tap", "kq_vco"))
    try:
        freq, _, duty, ring, d2s = osc.measure(result[0], vdd, osc.SKIP_NS)
    except ValueError as error:
        raise BenchError(f"band {BAND} at vctrl {vctrl:.3f} V: {error}")
    period_ps = 1e6 / freq
    if period_ps < osc.STEPS * step_ps * 0.5:
        raise BenchError(f"{freq:.0f} MHz is too fast for a {step_ps:.2f} ps step")

    print(f"top_mhz = {freq:.2f}")
    print(f"top_duty_pct = {duty:.2f}")
    print(f"top_ring_power_mw = {ring:.3f}")


if __name__ == "__main__":
    run_bench(main, "ring")

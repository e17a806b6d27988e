"""Closed-loop bench: presets from block runs at the corner, then the whole transistor loop at N = 8."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdesign  # noqa: E402
import waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 100e6
N_DIV = 8
DUTY_CODE = 32
SKEW_CODE = 64
PRESET_MIDDLE, PRESET_LOW, PRESET_HIGH = (0, 0), (1, 0), (0, 1)
REF_LEAD_S = 1e-9
PRE_RUN_S = 40e-9
SETTLED_S = 15e-9
SETTLE_CYCLES = 100
STEP_MAX_S = 25e-12


class BenchError(RuntimeError):
    pass


# DECK PIECES

DRIVER = """
.subckt bench_inv vdd vss in out wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv
"""


def header(env):
    return (f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/ip/kq_core.spice\n{DRIVER}")


def code_pins(values):
    """DC code pins through 1 kOhm from the bench rails."""
    lines = ["Vhi bench_hi 0 {vdd}", "Vlo bench_lo 0 0"]
    for pin, level in values.items():
        rail = "bench_hi" if level else "bench_lo"
        lines.append(f"Rcode_{pin} {pin} {rail} 1k")
    return "\n".join(lines)


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def run_ngspice(deck_text, name, directory):
    deck = directory / f"{name}.sp"
    deck.write_text(deck_text)
    log = directory / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        failed = [line for line in text.splitlines() if "error" in line.lower()][:5]
        raise BenchError(f"ngspice failed on {name}: {failed or done.returncode}")
    return text


# OSCILLATOR RUNS

def oscillator_deck(env, band, preset, raw):
    """Ring, converters and taps as in the core, vctrl parked by the hold switch at a preset."""
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"bias_en": 1, "hold": 1, "p0": preset[0], "p1": preset[1]} | bits("b", band, 4)
    return f"""* keaquad oscillator at one band and preset
{header(env)}
Vdd vdd 0 {{vdd}}
{code_pins(pins)}
xbias vdd 0 bias_en ib_cp ib_d2s ib_duty ib_vhold kq_bias
xhold vdd 0 hold p0 p1 vctrl kq_vhold
xring vdd 0 vctrl b0 b1 b2 b3 ip in qp qn kq_ring
xd2s_i vdd 0 ib_d2s ip in ci kq_d2s
xd2s_q vdd 0 ib_d2s qp qn cq kq_d2s
xd2s_ib vdd 0 ib_d2s in ip cib kq_d2s
xd2s_qb vdd 0 ib_d2s qn qp cqb kq_d2s
xtap_i vdd 0 ci ti kq_tap
xtap_q vdd 0 cq tq kq_tap
xtap_ib vdd 0 cib tib kq_tap
xtap_qb vdd 0 cqb tqb kq_tap
xload_i vdd 0 ti li bench_inv wp=2 wn=1
Cload_ti ti 0 6f
Cload_q tq 0 8f
Cload_ib tib 0 8f
Cload_qb tqb 0 8f
Cvctrl vctrl 0 1p
.ic v(ip)={vdd} v(in)=0 v(qp)={vdd / 2} v(qn)={vdd / 2} v(vctrl)={vdd * 0.55}
.option method=trap
.tran 20p 100n
.control
set filetype=binary
save v(ci) v(vctrl)
run
write {raw} v(ci) v(vctrl)
.endc
.end
"""


def oscillator(env, directory, band, preset):
    name = f"osc_b{band}_p{preset[0]}{preset[1]}"
    raw = directory / f"{name}.raw"
    run_ngspice(oscillator_deck(env, band, preset, raw), name, directory)
    t, data = waves.read_raw(raw)
    vdd = float(env["SIGNOFF_VDD"])
    later = t > 40e-9
    edges = waves.rising_edges(t[later], data["v(ci)"][later], vdd / 2)
    return waves.frequency(edges), float(np.mean(data["v(vctrl)"][later]))


def band_search(env, directory):
    """Binary search of the band, as the sequencer does, with vctrl at the middle preset."""
    target = N_DIV * F_REF
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        frequency, _ = oscillator(env, directory, trial, PRESET_MIDDLE)
        if frequency >= target:
            band = trial
    frequency, vctrl = oscillator(env, directory, band, PRESET_MIDDLE)
    if band < 15:
        slower, _ = oscillator(env, directory, band + 1, PRESET_MIDDLE)
        if abs(slower - target) < abs(frequency - target):
            band, frequency = band + 1, slower
    return band, frequency, vctrl


# PUMP RUN

def pump_deck(env, gain):
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"bias_en": 1} | bits("n", 2, 2) | bits("g", gain, 3)
    return f"""* keaquad pump current at the middle of the window
{header(env)}
Vdd vdd 0 {{vdd}}
{code_pins(pins)}
xbias vdd 0 bias_en ib_cp ib_d2s ib_duty ib_vhold kq_bias
Vupc upc 0 {{vdd}}
Vupbc upbc 0 0
Vdnc dnc 0 0
Vdnbc dnbc 0 {{vdd}}
Rup upc up 1k
Rupb upbc upb 1k
Rdn dnc dn 1k
Rdnb dnbc dnb 1k
xcp vdd 0 ib_cp up upb dn dnb n0 n1 g0 g1 g2 vout kq_cp
Vout vout 0 {{vdd * 0.55}}
.control
op
let sourced = i(vout)
echo "pump sourced $&sourced"
alter vupc dc=0
alter vupbc dc={vdd}
alter vdnc dc={vdd}
alter vdnbc dc=0
op
let sunk = -i(vout)
echo "pump sunk $&sunk"
.endc
.end
"""


def pump_current(env, directory, gain):
    """Mean of the up and down currents at vctrl = 0.55 vdd, from two operating points."""
    text = run_ngspice(pump_deck(env, gain), f"pump_g{gain}", directory)
    sourced = re.search(r"pump sourced (\S+)", text)
    sunk = re.search(r"pump sunk (\S+)", text)
    if not (sourced and sunk):
        raise BenchError(f"pump currents missing for gain code {gain}")
    sourced, sunk = float(sourced.group(1)), float(sunk.group(1))
    if min(sourced, sunk) <= 0:
        raise BenchError(f"pump current has the wrong sign at code {gain}: {sourced}, {sunk}")
    return (sourced + sunk) / 2


# START STATE

STATE_PREFIXES = ("xbias.",)
STATE_NETS = ("ib_cp", "ib_d2s", "ib_duty", "ib_vhold")


def start_state(env, directory, gain, vctrl0):
    """Operating point of the bias with the pump, hold and filter around it, as .nodeset entries for the core.

    Without them the whole core's operating point fails gmin and source stepping at ss and falls back to a
    pseudo-transient that took over 30 minutes. Node sets on the pump's nodes made it slower, so only the
    bias is set.
    """
    pins = {"bias_en": 1, "hold": 0, "p0": 0, "p1": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    pins |= bits("n", 2, 2) | bits("g", gain, 3)
    deck = f"""* keaquad bias and pump operating point at the preset
{header(env)}
Vdd vdd 0 {{vdd}}
{code_pins(pins)}
xbias vdd 0 bias_en ib_cp ib_d2s ib_duty ib_vhold kq_bias
xcp vdd 0 ib_cp up upb dn dnb n0 n1 g0 g1 g2 vctrl kq_cp
xhold vdd 0 hold p0 p1 vctrl kq_vhold
xlf vctrl 0 kq_lf
Vpreset vctrl 0 {vctrl0:.4f}
.control
op
print all
.endc
.end
"""
    text = run_ngspice(deck, "start_state", directory)
    entries = []
    for line in text.splitlines():
        found = re.match(r"^([\w.]+) = (\S+)$", line.strip())
        if not found:
            continue
        name, value = found.group(1).lower(), float(found.group(2))
        if name.startswith(STATE_PREFIXES) or name in STATE_NETS:
            entries.append(f"v(xcore.{name})={value:.5f}")
    if not any(name.startswith("v(xcore.xbias.") for name in entries) or len(entries) < 6:
        raise BenchError(f"start state has too few nodes ({len(entries)})")
    return "\n".join("+ " + " ".join(entries[k:k + 4]) for k in range(0, len(entries), 4))


# CLOSED LOOP

def loop_deck(env, band, gain, vctrl0, start, ref_delay, enable_at, stop, raw):
    """The core with every code preset; the PFD is enabled at enable_at (never when None)."""
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"bias_en": 1, "rstb": 1, "hold": 0, "p0": 0, "p1": 0,
            "m0": 0, "m1": 0, "m2": 0, "chop": 0, "cclk": 0}
    pins |= bits("n", 2, 2) | bits("b", band, 4) | bits("g", gain, 3)
    for phase in ("i", "q", "ib", "qb"):
        pins |= bits(f"d{phase}", DUTY_CODE, 6) | bits(f"s{phase}", SKEW_CODE, 7)
    ports = ("vdd 0 ref bias_en pfd_en rstb n0 n1 b0 b1 b2 b3 g0 g1 g2 hold p0 p1 "
             + " ".join(f"d{p}{b}" for p in ("i", "q", "ib", "qb") for b in range(6)) + " "
             + " ".join(f"s{p}{b}" for p in ("i", "q", "ib", "qb") for b in range(7))
             + " m0 m1 m2 chop cclk phi phq phib phqb fb cmp vctrl")
    half = 0.5 / F_REF
    if enable_at is None:
        enable = "Ren pfd_en bench_lo 1k"
    else:
        enable = (f"Vensrc ensrc 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 60e-12:.6e} {vdd})\n"
                  "Ren pfd_en ensrc 1k")
    return f"""* keaquad closed loop, N = 8
{header(env)}
Vdd vdd 0 {{vdd}}
Vbench bench_vdd 0 {{vdd}}
{code_pins(pins)}
Vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 60p 60p {half - 60e-12:.6e} {1 / F_REF:.6e})
xref1 bench_vdd 0 refsrc refb bench_inv wp=2 wn=1
xref2 bench_vdd 0 refb ref bench_inv wp=4 wn=2
{enable}
xcore {ports} kq_core
.ic v(xcore.ip)={vdd} v(xcore.in)=0 v(xcore.qp)={vdd / 2} v(xcore.qn)={vdd / 2}
+ v(vctrl)={vctrl0:.4f} {loopdesign.filter_ic_nodes(vctrl0)}
.nodeset
{start}
.option method=trap
.tran {STEP_MAX_S:.3e} {stop:.6e} 0 {STEP_MAX_S:.3e}
.control
set filetype=binary
save v(ref) v(fb) v(vctrl) v(phi) v(phq) v(phib) v(phqb) i(vdd)
run
write {raw} v(ref) v(fb) v(vctrl) v(phi) v(phq) v(phib) v(phqb) i(vdd)
.endc
.end
"""


def first_fb_edge(env, directory, band, gain, vctrl0, start):
    """The divider's edges after its first few cycles from the preset start."""
    raw = directory / "loop_pre.raw"
    run_ngspice(loop_deck(env, band, gain, vctrl0, start, 1.0, None, PRE_RUN_S, raw), "loop_pre", directory)
    t, data = waves.read_raw(raw)
    vdd = float(env["SIGNOFF_VDD"])
    edges = waves.rising_edges(t, data["v(fb)"], vdd / 2)
    edges = edges[edges > SETTLED_S]
    if len(edges) < 2:
        raise BenchError(f"the divider gave fewer than two edges between {SETTLED_S * 1e9:.0f} and "
                         f"{PRE_RUN_S * 1e9:.0f} ns")
    return edges


def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            raise BenchError(f"{key} is not set")
    directory = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()

    band, f_middle, v_middle = band_search(env, directory)
    f_low, v_low = oscillator(env, directory, band, PRESET_LOW)
    f_high, v_high = oscillator(env, directory, band, PRESET_HIGH)
    kvco = (f_high - f_low) / (v_high - v_low)
    if kvco <= 0:
        raise BenchError(f"oscillator gain is not positive: {kvco}")

    currents = {gain: pump_current(env, directory, gain) for gain in range(8)}
    gain = loopdesign.gain_code(currents, kvco, N_DIV)
    vctrl0 = float(np.clip(v_middle + (N_DIV * F_REF - f_middle) / kvco, v_low, v_high))

    start = start_state(env, directory, gain, vctrl0)
    edges = first_fb_edge(env, directory, band, gain, vctrl0, start)
    ref_delay = edges[1] - REF_LEAD_S
    enable_at = (edges[0] + ref_delay) / 2
    stop = ref_delay + SETTLE_CYCLES / F_REF
    raw = directory / "loop.raw"
    run_ngspice(loop_deck(env, band, gain, vctrl0, start, ref_delay, enable_at, stop, raw), "loop", directory)

    t, data = waves.read_raw(raw)
    threshold = vdd / 2
    ref_edges = waves.rising_edges(t, data["v(ref)"], threshold)
    fb_edges = waves.rising_edges(t, data["v(fb)"], threshold)
    rises = {p: waves.rising_edges(t, data[f"v({p})"], threshold) for p in ("phi", "phq", "phib", "phqb")}
    falls = {p: waves.falling_edges(t, data[f"v({p})"], threshold) for p in ("phi", "phq", "phib", "phqb")}
    is_locked, lock_time, residual, f_out = waves.locked(ref_edges, fb_edges, rises["phi"], N_DIV, F_REF)
    window_start = ref_edges[-21]
    last = {p: e[e >= window_start] for p, e in rises.items()}
    spacing = waves.spacings(last["phi"], last["phq"], last["phib"], last["phqb"])
    duties = [waves.duty(last[p], falls[p][falls[p] >= window_start]) for p in ("phi", "phq", "phib", "phqb")]
    power = waves.power(t, data["i(vdd)"], vdd, window_start, t[-1])
    vctrl_lock = float(np.mean(data["v(vctrl)"][t >= window_start]))
    error = waves.phase_error(ref_edges, fb_edges)

    stride = max(1, len(t) // 4000)
    with open(directory / "lock.csv", "w") as stream:
        stream.write("time_s,vctrl_v\n")
        for time_value, vctrl_value in zip(t[::stride], data["v(vctrl)"][::stride]):
            stream.write(f"{time_value:.6e},{vctrl_value:.5f}\n")
        stream.write("\ntime_s,phase_error_s\n")
        for time_value, error_value in zip(ref_edges, error):
            stream.write(f"{time_value:.6e},{error_value:.6e}\n")
    summary = {"corner": env["SIGNOFF_CORNER"], "band": band, "gain_code": gain, "kvco_mhz_per_v": kvco / 1e6,
               "icp_ua": currents[gain] * 1e6, "vctrl_preset_v": vctrl0, "f_preset_mhz": f_middle / 1e6}
    (directory / "loop_summary.json").write_text(json.dumps(summary, indent=1))

    figures = [
        ("band", band), ("gain_code", gain), ("kvco_mhz_per_v", kvco / 1e6),
        ("icp_ua", currents[gain] * 1e6), ("vctrl_preset_v", vctrl0), ("f_preset_mhz", f_middle / 1e6),
        ("initial_error_ns", REF_LEAD_S * 1e9),
        ("locked", int(is_locked)),
        ("phase_error_ps", residual * 1e12), ("fout_mhz", f_out / 1e6), ("vctrl_lock_v", vctrl_lock),
        ("power_mw", power),
    ]
    if lock_time is not None:
        figures.append(("lock_time_us", (lock_time - ref_delay) * 1e6))
    figures += [("spacing_deg", value) for value in spacing]
    figures += [("duty_pct", value) for value in duties]
    figures.append(("cpu_min", (time.monotonic() - started) / 60))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

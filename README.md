# keaquad

keaquad is a quadrature clock generator IP for the SKY130 1.8 V process. From a 100 MHz reference a
charge-pump PLL multiplies by 6, 7 or 8 and a two-stage differential ring oscillator gives four phases
(I, Q, Ib, Qb) at 600, 700 or 800 MHz. The two ring stages are a quarter period apart, so quadrature comes
from the ring itself. Each phase passes a differential-to-CMOS converter, a duty trim, a skew trim and a
spine buffer into a 150 fF clock-spine load. The control logic `kq_ctrl` brings the loop up from reset,
picks the band and the pump gain code from fb counts, watches lock and the reference, and trims duty and
then spacing against an XOR skew monitor with a chopped RC filter and a clocked comparator.

```
ref --> PFD (en) --> pump (N x gain code) --> R-C-C3 --> vctrl --> ring, 2 stages, 16 bands --> ip/in, qp/qn
         ^                                       ^ hold, presets                                  |
         +---------- TSPC /6 /7 /8 <-- tap <-- D2S(I) <-------------------------------------------+
                          | fb                                                                    v
                          v                    D2S --> duty trim --> skew trim --> spine buffer --> 150 fF (x4)
   kq_ctrl (ref and fb clocks) --> en, N, gain, band, hold, presets, duty and skew codes, mux, chop, cclk
        ^
        +-- comparator <-- RC legs (50 ns) <-- chop <-- XOR, XNOR <-- mux (a, b swapped by chop) <-- spine phases
```

## Results

Every figure below comes from the `signoff run` of `signoff/keaquad.toml` and `signoff/kq_ring.toml` that
`.ci/run` made in a fresh clone of commit ef2370f with an empty HOME (the CI run), unless the row says
otherwise. The source is the schematic (transistors with junction areas and estimated wire loads, no layout
yet) or the model (real-number SystemVerilog models and the loop equations, with parameters from block runs
on the schematic at the same corner). The bench is named in the last column. Rows of the specification that
are missed are in bold and stand in `signoff/pending`.

| Figure | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|
| Lock from preset codes after a 0.2 ns step | yes | yes | yes | schematic | loop |
| Residual phase error, last 20 reference cycles (ps) | 7.59 | 8.48 | 5.78 | schematic | loop |
| Run length, and the model's lock time (us) | 0.396, 0.269 | 0.397, 0.269 | 0.636, 0.449 | model and schematic | loop |
| Output frequency (MHz) | 799.994 | 799.979 | 799.999 | schematic | loop |
| Band, gain code, vctrl in lock (V) | 4, 4, 0.950 | 1, 1, 0.971 | 10, 8, 1.053 | schematic | loop |
| Power in lock, four phases into 150 fF (mW) | 9.36 | 8.13 | 11.04 | schematic | loop |
| Model against transistors on the step (%) | 4.22 | 4.95 | 7.67 | model and schematic | loop |
| Its rms share, crossing time and fitted pump factor (%) | 4.22, 3.31, 3.41 | 4.50, 4.54, 4.95 | 7.67, 1.59, 2.94 | model and schematic | loop |
| Fitted factor on the model's pump current | 1.034 | 0.953 | 0.971 | model and schematic | loop |
| Settled phase, transistors and model (ps) | -6.47, -7.12 | -4.93, -3.13 | -2.95, -0.79 | model and schematic | loop |
| Spacing in lock (deg) | 89.94 to 90.09 | 89.87 to 90.09 | 89.93 to 90.08 | schematic | loop |
| Duty in lock, untrimmed (%) | 49.29 to 49.35 | 53.54 to 53.57 | 47.97 to 48.08 | schematic | loop |
| Covered range (MHz) | 333 to 1451 | 202 to 1052 | 524 to 1964 | schematic | osc |
| Smallest band overlap on the credited window (%) | 12.78 | 26.03 | 10.42 | schematic | osc |
| Slowest band with vctrl at vss (MHz) | 305.8 | 180.4 | 495.5 | schematic | osc |
| Oscillator gain at 800 MHz (MHz/V) | 728.2 | 876.1 | 549.4 | schematic | osc |
| Supply pushing at 800 MHz (MHz/V) | 764.0 | 814.2 | 662.4 | schematic | osc |
| Ring, four D2S with taps, at 800 MHz (mW) | 2.55, 1.20 | 1.81, 1.02 | 3.55, 1.47 | schematic | osc |
| Fastest band at vdd - 0.4 V, ring core alone (MHz) | 1529 | 1118 | 2043 | schematic | ring |
| Bandwidth at the credited window's ends, N = 6, 7, 8 (MHz) | 2.94 to 3.46 | 3.83 to 4.49 | 2.54 to 3.01 | model | model |
| Phase margin there (deg) | 64.1 to 64.3 | 63.1 to 64.2 | 59.7 to 61.3 | model | model |
| Band and gain code picked, N = 6, 7, 8 | 8/7, 6/6, 4/3 | 3/5, 2/3, 1/2 | 15/11, 12/8, 10/8 | model | model |
| PFD and pump zero crossing at the lock point (ps) | +7.69 | +10.50 | +6.69 | schematic | model |
| PFD and pump gain near lock, share of Icp times the error | 1.086 | 1.089 | 1.101 | schematic | model |
| Capacitance on vctrl besides the filter (pF) | 0.182 | 0.188 | 0.182 | schematic | model |
| Reference spur, worst N (dBc, stretch) | -73.1 | -71.1 | -73.4 | model | model |
| Lock and calibration from cold start, N = 8 (us) | 37.77 | 37.53 | 37.61 | model | model |
| Spacing after the monitor-driven calibration (deg) | 89.60 to 90.42 | 89.85 to 90.21 | 89.70 to 90.29 | model | model |
| Duty after the monitor-driven calibration (%) | 50.28 to 50.33 | 50.63 to 50.73 | 49.55 to 49.67 | model | model |
| Spacing after trim on the measured edges (deg) | 89.87 to 90.11 | 90.00 to 90.01 | 89.80 to 90.21 | schematic | ringtrim |
| Spacing after trim, 8 mismatch samples at tt (deg) | 89.17 to 91.23 | | | schematic | ringtrim |
| Untrimmed spacing at 800 MHz (deg, reported) | 89.91 to 90.15 | 89.61 to 90.49 | 89.87 to 90.08 | schematic | ringtrim |
| Duty after trim (%) | 49.75 to 49.81 | 49.88 to 49.89 | 49.83 to 50.18 | schematic | ringtrim |
| Duty after trim, 8 mismatch samples at tt (%) | 49.41 to 50.22 (untrimmed 46.15 to 53.45) | | | schematic | ringtrim |
| Trim codes, duty (I) and skew I, Q, Ib, Qb | 28; 64, 64, 64, 64 | 58; 61, 61, 61, 61 | 14; 73, 78, 75, 75 | schematic | ringtrim |
| Monitor error at -10, 0, +10 deg (deg) | -0.21, -0.39, -0.56 | +0.27, +0.01, -0.27 | +0.21, -0.31, -0.05 | schematic | monitor |
| Monitor error, 8 mismatch samples at +-10 deg (deg) | -1.10 to +1.03 | | | schematic | monitor |
| Largest skew trim step at 800 MHz (deg) | 0.371 | 0.519 | 0.263 | schematic | monitor |
| Logic bench: failed checks, checks, unknown outputs after reset | 0, 292, 0 | | | model and RTL | logic |

The supply pushing is larger than the oscillator gain at tt and ff, so a supply step moves the ring harder
than its control. A supply-independent bias for the always-on tail was tried and lost the band overlap, so it
was taken out (the failure note “Ring frequency follows the supply”).

The logic bench's parameter sets in `tests/cases/` are still the model bench files of the CI run of commit
80bc745. The model bench of this CI run adds the capacitance on vctrl to C3 (0.18 to 0.19 pF more) and reads
the comparator threshold at the legs' common mode in both chop states (about 0 mV against 0.5 mV), so its
files differ from those sets in these two entries and in the pump figures of the logic's own gain codes.

### This step

- The loop bench runs the model on the same step first. The transistor run stops first at the model's lock
  time and a third, never before the 0.3 us that the comparison reads, and then goes on five reference cycles
  at a time in ngspice's pipe mode until the last 20 fb edges are within 20 ps, up to 0.8 us. Every ngspice
  run of the bench runs one after another, so the bench takes one core (the notes “Loop design and bring-up”).
- The model error is the largest of three figures over the first 0.3 us, each response taken about its own
  settled phase: the rms difference as a share of the transistor response's rms, the difference in the time at
  which each first falls below 10 % of the step, and max(g, 1/g) - 1 for the factor g on the model's pump
  current that fits the transistor response best (`bench/stepresponse.py`). It reads 4 to 8 % where the
  overshoot comparison read 104, 23 and 154 % at the last review.
- `kq_ctrl`'s second chop pass is one-sided, a pass that ends beyond an end code decides that code again
  before calibration fail is raised, and a restart loads the codes of the last completed calibration
  (the notes “Control logic”). A comparator stuck at either level now ends in calibration fail.
- The monitor bench reads the settled leg difference at the codes around each null in place of a binary
  search of whole-chain decisions, and the old readings turned out one code low (the failure note “Monitor bench time spent deciding every code of a search”).
- The model bench's C3 carries the measured capacitance on vctrl, and its start-up choices follow
  `kq_ctrl`'s own count rules and pump table.
- The benches stand on one ground-floor module (`bench/spice.py`), the loop bench on the model bench, and the
  monitor's chain, bench and model extraction are three modules.

### CPU time

Wall time of each run on one core, with up to eight runs sharing the 8 cores, in the CI run, in minutes. The
plan's budget is in brackets. The sign-off of keaquad took 67.0 minutes (4021 s, 363.2 core minutes) and the whole CI
run 68.2 minutes (4091 s), against the 45 aimed at. The loop, model, monitor and logic benches are over their budgets,
which stands in `signoff/pending`.

| Bench | tt | ss | ff | Mismatch samples |
|---|---|---|---|---|
| loop (25, 25, 30) | 39.7 | 37.0 | 49.7 | |
| model (12) | 18.2 | 17.2 | 22.4 | |
| monitor (10, samples 6) | 15.0 | 14.1 | 21.4 | 7.3 to 9.1 |
| ringtrim (6) | 3.3 | 3.7 | 4.0 | 3.7 to 4.6 |
| osc (5) | 2.0 | 2.0 | 3.4 | |
| logic, no corners (6) | 12.8 | | | |
| logic fault, rerun of the logic bench | 12.2 | | | |
| ring, kq_ring alone (1) | 0.05 | 0.03 | 0.05 | |

The loop bench's own transistor run (`loop_run_min`) took 18.0, 16.2 and 28.6 minutes at tt, ss and ff, and
its two pre-runs 9.4 to 10.9 minutes, because the first pre-run missed the 0.01 % by 354 to 839 ppm at every
corner. At ff the model's undershoot crosses the 20 ps band, so the first stop comes at 0.636 us while the
transistors hold lock from about 0.38 us. The model bench's monitor extraction took 6.4 to 9.1 of its minutes. The planted
logic fault reruns the logic bench after the sign-off's other runs, so its 12.2 minutes add to the whole run.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice, Icarus Verilog,
Verilator, GNU make and Python 3 with venv. The SKY130 PDK must be under `$PDK_ROOT`. Python packages (numpy,
matplotlib, pytest) are installed into `build/venv` by the Makefile.

`signoff run signoff/keaquad.toml` is the project's sign-off. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Getting started

Two commands set everything up on a fresh machine:

```
make loop CORNER=tt    # the whole transistor loop at N = 8; prints lock, spacing and duty
make test              # the project's own tests
```

`make loop` exits 0 when the loop's rows (lock_typical, lock, power and model_agreement) hold at that
corner, and 1 when one of them misses or the bench fails. It took 40, 37 and 50 minutes at tt, ss and ff on
one core in the CI run.

| Target | What it runs |
|---|---|
| `make corners` | the loop bench at ss and ff |
| `make osc` | the oscillator bench (`CORNER=tt` by default) |
| `make model` | the logic bench: `kq_ctrl` around the real-number models in Icarus and Verilator |
| `make blocks CORNER=tt` | every block bench in `bench/blocks.toml`, figures only |
| `make plots` | the tuning and lock plots from the last runs |
| `make signoff` | the whole sign-off of every configuration |

`.ci/run` installs what it needs, compiles the logic, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints the time of every bench and the core minutes of each configuration.

## Not built yet

The jitter budget (`make budget`), the drawn ring core (`make layout`), the planted faults of the circuits
and the layout, the logic's OpenROAD flow, `make bist` and `make datasheet` are not built, and the crossing
corners have not been run. Each stands in `signoff/pending`, and the targets say so and fail.

## Layout of the tree

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, `kq_vco` (ring, converters and taps) and `kq_core`, the top level |
| `rtl/` | `kq_ctrl`, the control logic |
| `model/` | real-number SystemVerilog models of the blocks, their testbenches and `run.py` |
| `bench/` | ngspice decks, the command benches on one ground-floor module (`spice.py`), the logic bench and the measurement code |
| `signoff/` | the configurations, the copies of the locked limits, and the pending list |
| `doc/` | loop, logic and model notes, design review, design-failure notes and plots |
| `tests/` | tests of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |

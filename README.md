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
`.ci/run` made in a fresh clone of commit 628a875 with an empty HOME (the CI run), unless the row says
otherwise. The source is the schematic (transistors with junction areas and estimated wire loads, no layout
yet) or the model (real-number SystemVerilog models and the loop equations, with parameters from block runs
on the schematic at the same corner). The bench is named in the last column. Rows of the specification that
are missed are in bold and stand in `signoff/pending`.

| Figure | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|
| Lock from preset codes after a 0.2 ns step | yes | yes | yes | schematic | loop |
| Phase error, worst of the last 20 reference cycles of the run (ps) | 10.21 | 8.17 | 19.32 | schematic | loop |
| Run length, and the model's lock time (us) | 0.336, 0.259 | 0.337, 0.279 | 0.336, 0.389 | model and schematic | loop |
| Output frequency (MHz) | 800.020 | 800.038 | 800.032 | schematic | loop |
| Band, gain code, vctrl in lock (V) | 4, 4, 0.950 | 1, 2, 0.971 | 10, 8, 1.053 | schematic | loop |
| Power in lock, four phases into 150 fF (mW) | 9.39 | 8.13 | 11.12 | schematic | loop |
| Model against transistors on the step (%) | 4.29 | 4.95 | 4.34 | model and schematic | loop |
| Its rms share, crossing time and fitted pump factor (%) | 4.29, 2.30, 3.41 | 4.35, 4.11, 4.95 | 4.34, 2.04, 2.94 | model and schematic | loop |
| Fitted factor on the model's pump current | 1.034 | 0.953 | 1.029 | model and schematic | loop |
| Settled phase, transistors and model (ps) | -6.93, -9.24 | -5.16, -3.27 | -11.97, -16.31 | model and schematic | loop |
| Spacing in lock (deg) | 89.96 to 90.07 | 89.87 to 90.07 | 89.78 to 90.20 | schematic | loop |
| Duty in lock, untrimmed (%) | 49.30 to 49.35 | 53.54 to 53.57 | 47.99 to 48.11 | schematic | loop |
| Covered range (MHz) | 333 to 1451 | 202 to 1052 | 524 to 1964 | schematic | osc |
| Smallest band overlap on the credited window (%) | 12.78 | 26.03 | 10.42 | schematic | osc |
| Slowest band with vctrl at vss (MHz) | 305.8 | 180.4 | 495.5 | schematic | osc |
| Oscillator gain at 800 MHz in the bench's band, not the loop's (MHz/V, band) | 728.2, band 3 | 876.1, band 0 | 549.4, band 9 | schematic | osc |
| Supply pushing at 800 MHz (MHz/V) | 764.0 | 814.2 | 662.4 | schematic | osc |
| Ring, four D2S with taps, at 800 MHz (mW) | 2.55, 1.20 | 1.81, 1.02 | 3.55, 1.47 | schematic | osc |
| Fastest band at vdd - 0.4 V, ring core alone (MHz) | 1529 | 1118 | 2043 | schematic | ring |
| Bandwidth at the credited window's ends, N = 6, 7, 8 (MHz) | 3.10 to 3.66 | 3.19 to 3.73 | 3.24 to 3.90 | model | model |
| Bandwidth at the lock points, N = 6, 7, 8 (MHz) | 5.52 to 5.56 | 5.32 to 6.17 | 5.43 to 6.07 | model | model |
| Phase margin at the window's ends and lock points (deg) | 62.4 to 64.3 | 59.8 to 65.0 | 61.8 to 62.6 | model | model |
| Band and gain code picked, N = 6, 7, 8 | 8/7, 6/6, 4/3 | 3/5, 2/3, 1/2 | 15/11, 12/8, 10/8 | model | model |
| PFD and pump zero crossing at the lock point (ps) | +7.64 | +11.13 | +6.24 | schematic | model |
| PFD and pump gain near lock, share of Icp times the error | 1.086 | 1.085 | 1.069 | schematic | model |
| Capacitance on vctrl besides the filter (pF) | 0.182 | 0.192 | 0.197 | schematic | model |
| Reference spur, worst N (dBc, stretch) | -72.8 | -72.0 | -72.1 | model | model |
| Lock and calibration from cold start, N = 8 (us), and its margin against 40 | 37.75, 5.6 % | 37.59, 6.0 % | 37.46, 6.4 % | model | model |
| Spacing after the monitor-driven calibration (deg) | 89.60 to 90.42 | 89.85 to 90.21 | 89.70 to 90.30 | model | model |
| Duty after the monitor-driven calibration, at its own temperature (%) | 50.28 to 50.32 | 50.62 to 50.72 | 49.55 to 49.66 | model | model |
| Spacing after trim on the measured edges (deg) | 89.84 to 90.12 | 89.99 to 90.01 | 89.33 to 90.46 | schematic | ringtrim |
| Spacing after trim, 8 mismatch samples at tt (deg) | 89.2 to 90.96 | | | schematic | ringtrim |
| Untrimmed spacing at 800 MHz (deg, reported) | 89.86 to 90.16 | 89.58 to 90.43 | 89.77 to 90.18 | schematic | ringtrim |
| Duty after trim, at the trim's temperature (%) | 49.74 to 49.80 | 49.88 to 49.89 | 49.87 to 50.10 | schematic | ringtrim |
| Duty after trim, 8 mismatch samples at tt (%) | **49.00** to 50.26 | | | schematic | ringtrim |
| Trim codes, duty (I) and skew I, Q, Ib, Qb | 28; 64, 64, 64, 64 | 58; 61, 61, 61, 61 | 13; 73, 76, 72, 73 | schematic | ringtrim |
| Monitor error at -10, 0, +10 deg (deg) | -0.21, -0.39, -0.56 | +0.27, +0.01, -0.27 | +0.21, -0.31, -0.05 | schematic | monitor |
| Monitor error, 8 mismatch samples at +-10 deg (deg) | **-1.92** to +0.49 | | | schematic | monitor |
| Largest skew trim step at 800 MHz, bit 0 timed alone (deg) | 0.411 | 0.520 | 0.352 | schematic | monitor |
| Logic bench: failed checks, checks, unknown outputs after reset | 0, 292, 0 | | | model and RTL | logic |

The calibrated codes hold the duty and spacing at the temperature and supply where calibration ran. The duty
leaves 49 to 51 % when the die temperature then moves to either end of its range, so software reruns
calibration after such a move, and the phases move while it runs (the logic notes, Calibration).

The oscillator bench takes its gain in the band that puts 800 MHz nearest the middle preset, one band faster
than the loop's lock band at each corner (`band_800`, oscillator bench by `signoff sim` on ed111b0, with the
same gains as the CI run). In the loop's bands 4, 1 and 10, 800 MHz lies higher in the vctrl window and the
gain is lower (the same run's sweep table), so the row is not the gain to pick a gain code by under manual
override. The sequencer reads its gain code from counts in the lock band.

The supply pushing is larger than the oscillator gain at tt and ff, so a supply step moves the ring harder
than its control. A supply-independent bias for the always-on tail was tried and lost the band overlap, so it
was taken out (the failure note “Ring frequency follows the supply”).

The loop run ends at the first look at which the last 20 reference cycles hold within 20 ps, so its phase
error is the worst of a window that has only just settled. With the pump reference the loop at ff now ends
at the first look too (0.336 us, 19.32 ps), where it ran to 0.536 us before. The logic bench's parameter sets
in `tests/cases/` are the model bench files of 7a12796 at tt, ss and ff, with which Icp Kvco R / N lands
within -6.0 to +5.0 % of its target in the logic bench's cold starts.

Two rows met in every CI run before miss in this one, `monitor_mismatch` (-1.92 deg in sample 8) and
`duty_mismatch` (48.998 % in sample 3). Their circuits are unchanged, but the pump reference's devices in
`kq_bias` changed every mismatch sample's draws, so the margin they had was that of one draw. Both stand
in `signoff/pending` as regressions to mend first.

### This step

- The pump's unit current is now half of vdd forced across res_high_po of the filter's own width by a small
  amplifier in `kq_bias`, so Icp R follows vdd alone, and the gain counts, which read Kvco times the preset
  spacing, take out vdd too. Icp R, which spread from 0.71 to 1.57 of its share over the corners and
  crossings with the beta multiplier's current, now stays within 1.02 to 1.11 (the loop notes, section on the
  pump reference, with the split of the spread by part at every corner and crossing).
- The model bench prints the lock points' bandwidth and phase margin under `bandwidth_mhz` and
  `phase_margin_deg` beside the credited window's ends, so both rows judge both, and prints
  `settle_margin_pct`. The pump's unit is 1.08 of the logic's table unit, which centres the loop: 2.92 to
  3.94 MHz at the window's ends and 5.05 to 6.41 MHz at the lock points, with 59.7 deg or more, at tt, ss, ff
  and the four crossings (model bench, or its loop runs alone at the cold crossings, on 7a12796), against
  2.03 to 9.77 MHz before.
- The loop bench takes its gain code from the counts, as the sequencer does, and its start state no longer
  hands the idle mux's nodes to the core (the failure note on the whole-core operating point at ss).
- Two planted circuit faults: the filter resistor at a tenth of its length, caught by `phase_margin`, and
  the skew trim's lowest bit at twice its weight, caught by `trim_step`. The model bench prints failing
  figures where the loop performs badly and stops only where a simulation fails, and the monitor bench's step
  table times bit 0 alone. The CI log prints each fault's time.
- A two-sided duty trim, with the ring-and-trim bench's start of a sample in steps of its mismatch, met both
  mismatch rows at ss and ff, but its coarser step moved the monitor's reading in mismatch beyond its row, so
  both were taken back and the mismatch rows at ss and ff stay in `signoff/pending` (the failure note on the
  two-sided duty trim's step). The model bench's trim table reads a code that passes no clock as a failing
  duty instead of stopping.

### Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, with
`bench/crossings.toml`, `bench/crossings_ring.toml` and `bench/crossings_blocks.toml`: ss_cold (ss, 1.71 V,
-40 C, resistor and capacitor high), ff_hot (ff, 1.71 V, 105 C, low), ss_rc_low (ss, 1.71 V, 105 C, low) and
ff_rc_high (ff, 1.89 V, -40 C, high). The runs and their figures are in the crossing notes. Misses are in bold
and stand in `signoff/pending`.

| Bench, commit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| ring, 0e332d4: fastest band (MHz) | 1303.5 | 1457.4 | 1116.5 | 2047.1 |
| osc, 0e332d4: covered range (MHz) | 261 to 1236 | 353 to 1389 | 251 to 1051 | 427 to 1968 |
| osc, 0e332d4: smallest overlap (%) | 9.93 | 13.28 | 29.48 | **4.85** |
| osc, 0e332d4: slowest band at vss (MHz) | 255.4 | 316.3 | 222.9 | 398.6 |
| model (loop runs alone at ss_cold and ff_rc_high), 7a12796: bandwidth at the window's ends and lock points (MHz) | 2.92 to 6.41 | 3.23 to 6.14 | 3.31 to 6.35 | 3.08 to 6.07 |
| same: phase margin (deg) | 59.7 | 61.9 | 61.5 | 60.7 |
| model, 7a12796: duty after calibration (%) | **fails, below 49 % on every phase**, as the monitor reads duty high there (design review, Z1; no figure from a project run yet) | **51.00** | **51.54**, calibration fail | not run (dead duty codes) |
| monitor, 86ad4c2 and 0e332d4: error at -10, 0, +10 deg | **+3.39**, +0.91, +0.38 | -0.22, -0.39, -0.74 | +0.21, 0.00, +0.17 | +0.29, -0.10, +0.03 |
| monitor: largest skew step (deg) | 0.477 | 0.339 | 0.531 | 0.432 |
| comparator block bench, 0e332d4 | **3.4 to 3.8 ns at 0.55 V, two undecided** | passes | passes | passes |
| PFD, divider, mux block benches, 0e332d4 and 51f2d25 | pass | pass | pass | pass |

The oscillator, model and monitor runs at the crossings were made before the pump reference, except the
model's. The pump reference leaves the ring and the monitor's circuits unchanged.

### CPU time

Wall time of each run on one core, with up to eight runs sharing the 8 cores, in the CI run of 628a875 on
this step's machine, in minutes, with the plan's budget in brackets. The CI runs of earlier steps ran on a
machine about 2.5 times slower, so a time is read as its share of the run. Four ring-and-trim samples at ss
and ff never left their first operating point and ran to the bench's 30-minute limit (`ringtrim_cpu` in
`signoff/pending`).

| Bench | tt | ss | ff | Mismatch samples |
|---|---|---|---|---|
| loop (25, 25, 30) | 11.5 | 10.2 | 11.9 | |
| model (12) | 5.8 | 6.1 | 7.0 | |
| monitor (10, samples 6) | 4.6 | 4.1 | 4.2 | 2.0 to 2.9 |
| ringtrim (6) | 0.7 | 0.9 | 1.4 | 0.8 to 1.4, four at 30 |
| osc (5) | 1.2 | 1.1 | 2.1 | |
| logic, no corners (6) | 0.7 | | | |

The loop deck (`loop_run_min`) took 5.3, 5.1 and 5.5 minutes at tt, ss and ff, all three to 0.336 us.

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
corner, and 1 when one of them misses or the bench fails. It took 11.5, 10.2 and 11.9 minutes at tt, ss and ff on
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

The jitter budget (`make budget`), the drawn ring core (`make layout`), the planted fault of the layout, the
logic's OpenROAD flow, `make bist` and `make datasheet` are not built. Each stands in `signoff/pending`, and the targets say so and fail.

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

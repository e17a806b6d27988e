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
`.ci/run` made in a fresh clone of commit c3efade (the CI run), unless the row says otherwise. The third
attempts below come from a later CI run. The logic bench's parameter sets are the model bench files of that
later run (the logic bench gave 0 failures in 203 checks and no unknown outputs with them in a development run). The source is the
schematic (transistors with junction areas and estimated wire loads, no layout yet) or the model (real-number
SystemVerilog models and the loop equations, with parameters from block runs on the schematic at the same
corner). The bench is named in the last column. Rows of the specification that are missed are in bold and
stand in `signoff/pending`.

| Figure | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|
| Lock from preset codes after a 0.2 ns step | yes | yes | yes | schematic | loop |
| Residual phase error, last 20 reference cycles (ps) | 3.20 | 8.52 | 6.17 | schematic | loop |
| Phase error settled to (ps) | +1.7 | +5.7 | -3.2 | schematic | loop |
| Preset frequency offset after the pre-runs (ppm) | 14.1 | -27.7 | -47.6 | schematic | loop |
| Output frequency (MHz) | 799.999 | 799.976 | 799.955 | schematic | loop |
| Band, gain code, vctrl in lock (V) | 4, 4, 0.950 | 1, 1, 0.971 | 10, 8, 1.052 | schematic | loop |
| Power in lock, four phases into 150 fF (mW) | 9.31 | 8.08 | 10.98 | schematic | loop |
| Model against transistors on the step (%) | **27.8** | 17.9 | **143.3** | model and schematic | loop |
| Overshoot after the step, transistors and model (%) | 5.83, 7.44 | 6.71, 5.51 | 9.67, 10.18 | model and schematic | loop |
| Extra capacitance on vctrl from ring, idle pump and hold (pF) | 0.196 | 0.207 | 0.162 | schematic | loop |
| Untrimmed spacing (deg) | 89.86 to 90.11 | 89.96 to 90.02 | 89.89 to 90.06 | schematic | loop |
| Untrimmed duty (%) | 49.22 to 49.26 | 53.50 to 53.52 | 48.11 to 48.16 | schematic | loop |
| Covered range (MHz) | 334 to 1452 | 202 to 1052 | 524 to 1964 | schematic | osc |
| Smallest band overlap on the credited window (%) | 12.76 | 20.59 | 10.42 | schematic | osc |
| Slowest band with vctrl at vss (MHz) | 305.8 | 180.4 | 495.5 | schematic | osc |
| Oscillator gain at 800 MHz (MHz/V) | 727.9 | 877.6 | 549.2 | schematic | osc |
| Supply pushing at 800 MHz (MHz/V) | 763.8 | 814.3 | 662.5 | schematic | osc |
| Ring, four D2S with taps, at 800 MHz (mW) | 2.54, 1.20 | 1.81, 1.02 | 3.55, 1.47 | schematic | osc |
| Fastest band at vdd - 0.4 V, ring core alone (MHz) | 1529 | 1118 | 2043 | schematic | ring |
| Bandwidth at the credited window's ends, N = 6, 7, 8 (MHz) | 3.18 to 3.19 | 3.77 to 3.94 | 2.72 to 2.74 | model | model |
| Phase margin there (deg) | 65.2 | 65.3 to 65.5 | 61.3 | model | model |
| Bandwidth at the 600, 700, 800 MHz lock points (MHz) | 5.53 to 5.69 | 6.49 to 6.79 | 4.34 to 4.43 | model | model |
| Gain code picked, N = 6, 7, 8 | 8, 5, 4 | 4, 1, 0 | 11, 9, 7 | model | model |
| PFD and pump gain at -10 and +10 ps, share of Icp times the error | 1.08, 1.09 | 1.09, 1.09 | 1.09, 1.10 | schematic | model |
| Reference spur, worst N (dBc, stretch) | -72.1 | -70.9 | -73.7 | model | model |
| Lock and calibration from cold start, N = 8 (us) | 35.9 | 35.7 | 35.8 | model | model |
| Spacing after the monitor-driven calibration (deg) | 89.60 to 90.42 | 89.80 to 90.26 | 89.70 to 90.30 | model | model |
| Duty after the monitor-driven calibration (%) | 49.96 to 50.05 | 50.19 to 50.31 | 49.67 | model | model |
| Spacing after trim on the measured edges (deg) | 89.68 to 90.32 | 90.00 | 89.86 to 90.28 | schematic | ringtrim |
| Spacing after trim, 8 mismatch samples at tt (deg) | 88.27 to 91.30 | | | schematic | ringtrim |
| Untrimmed spacing at 800 MHz (deg, reported) | 89.83 to 90.24 | 89.60 to 90.50 | 89.65 to 90.28 | schematic | ringtrim |
| Duty after trim (%) | 49.77 to 49.81 | 50.00 to 50.01 | 49.97 to 50.17 | schematic | ringtrim |
| Duty after trim, 8 mismatch samples at tt (%) | 49.31 to 50.21 (untrimmed 46.07 to 53.53) | | | schematic | ringtrim |
| Trim codes, duty (I) and skew I, Q, Ib, Qb | 27; 63, 64, 64, 64 | 57; 62, 62, 62, 62 | 13; 75, 77, 76, 77 | schematic | ringtrim |
| Monitor error at -10, 0, +10 deg (deg) | -0.05, -0.19, -0.47 | -0.19, -0.43, -0.70 | -0.15, -0.51, +0.13 | schematic | monitor |
| Monitor error, 8 mismatch samples at +-10 deg (deg) | **-3.13 to +4.16** | | | schematic | monitor |
| Largest skew trim step at 800 MHz (deg) | 0.423 | **0.671** | 0.298 | schematic | monitor |
| Logic bench: failed checks, checks, unknown outputs after reset | 0, 203, 0 | | | model and RTL | logic |

The supply pushing is larger than the oscillator gain at tt and ff, so a supply step moves the ring harder
than its control. A supply-independent bias for the always-on tail was tried and lost the band overlap, so it
was taken out (`doc/failures/ring-supply-pushing.md`).

This step changed six cells, each with its note in `doc/failures/`. The monitor mux passes every phase through
an identical clocked inverter, so its duty reading no longer depends on the select position. The skew trim's
two loaded nodes switch in opposite directions, so its rising and falling steps match. The comparator is a
double-tail design with a low-threshold input pair that resolves at the legs' common mode, and the legs are
back at a 50 ns time constant. The D2S has twice its tail current and wider mirrors, and the duty trim has
longer bias devices and a DAC that steers its current to vdd instead of switching it off, so a code step
settles within a cycle. The pump model now locks at the measured pump offset, and the loop bench adds the
ring's and pump's capacitance on vctrl to the model's C3.

### Third attempts (CI run of commit 80bc745)

The three rows that missed twice had their third recorded attempt, and the `.ci/run` of commit 80bc745 in a
fresh clone with an empty HOME did not finish green. The monitor bench at ff reached its 30-minute limit,
and the loop bench at ss stalled in the whole core's operating point for 47 minutes until the run was
stopped, so `lock` at ss and the monitor rows at ff were not judged. The monitor bench's limit is now 45
minutes, and a development run at ff then took 42.3 minutes and met `monitor_error` (-0.48 to -0.11 deg) and
`trim_step` (0.270 deg). The loop bench's start state now also solves the idle mux and sets its nodes in the
core, which got a development run at ss through that operating point. Lock at ss with it is not shown yet
(`loop_ss_start` in `signoff/pending`). Nothing after commit 80bc745 has been through CI. The other figures
below are that CI run's.

- `monitor_mismatch` is met. The mux takes chop as an input and exchanges a and b with it, so the chopped
  reading cancels any a against b path difference and averages each phase over its two gates, whose nfets
  are now 1.68/0.3 um. The eight samples read -1.38 to +0.76 deg at -10 and +10 deg, against -3.13 to
  +4.16 deg. Each phase input loads the spine with 11.9 fF against 6.5 fF
  (`doc/failures/monitor-mismatch-paths.md`).
- `trim_step` is met at tt (0.381 deg) and ss (0.526 deg, 0.671 before) and was not reached at ff. The cell
  is unchanged. The monitor bench had timed the steps on unlike runs, whose first edges come early at ss,
  and each code's delay now has a run of its own (`doc/failures/monitor-step-timing.md`).
- `model_agreement` misses at tt with 112.1 % (transistor overshoot 3.38 %, model 7.17 %) and at ff with
  148.4 % (8.57 % against 10.71 %, so the model's response leaves the 10 % band again). The model's pump
  now carries the measured PFD and pump gain (`pump_gain`, 1.085 to 1.094) over the first 20 ps of a lone
  pulse, and the pre-runs read the ring's frequency from a line through all their edges. Against the
  transistor responses of the CI run of c3efade, the new pump model gives 23.6, 18.0 and 4.4 % at tt, ss
  and ff. The transistor loop settles 0.1 to 0.2 mV of vctrl away from the preset that the pre-runs find
  with the PFD held off, which is a frequency step of about 100 ppm that the model is not given. This stays
  in `signoff/pending` with its three records (`doc/failures/model-pump-gain.md`, `doc/loop.md`).

The monitor bench at tt read -0.54, -0.59 and -0.86 deg at -10, 0 and +10 deg and at ss -0.12, -0.02 and -0.73
deg. The loop locked at tt with a residual of 5.83 ps and 9.36 mW, and at ff with 7.67 ps and 11.04 mW. The
ring-and-trim bench gave spacings of 89.51 to 90.22 deg and duties of 49.74 to 50.19 % after trim at the three
corners, and 89.50 to 91.23 deg and 49.33 to 50.20 % in the eight samples. The model bench gave calibrated
spacings of 89.60 to 90.42 deg and duties of 49.55 to 50.77 % over the three corners, and took 26.0, 24.0 and
36.1 minutes. The monitor block bench's chopped XOR offset is 0.085, 0.086 and 0.179 deg at tt, ss and ff
(development runs of `make blocks`), within the plan's 0.35 deg.

### CPU time

Wall time of each run on one core, with up to eight runs sharing the 8 cores, in the CI run. The loop
bench's own transistor run (`loop_run_min`) took 26.2, 22.4 and 30.6 minutes at tt, ss and ff, so ff is just
over the 30 minutes a corner. The sign-off of keaquad took 96 minutes (5732 s, 444 core minutes) against the
50 aimed at, which stands in `signoff/pending`. The pump and PFD runs of the model and loop benches now carry
the divider, which lengthened both benches.

| Bench | tt | ss | ff | Mismatch samples |
|---|---|---|---|---|
| loop | 52.0 | 47.4 | 60.1 | |
| model | 20.1 | 17.6 | 27.1 | |
| monitor | 14.3 | 12.6 | 23.6 | 7.4 to 12.2 |
| ringtrim | 6.4 | 6.9 | 6.8 | 5.7 to 7.7 |
| osc | 3.3 | 2.8 | 7.9 | |
| logic (no corners) | 6.0 | | | |
| ring (kq_ring alone) | 0.1 | 0.1 | 0.1 | |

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
corner, and 1 when one of them misses or the bench fails. It took 47 to 60 minutes a corner on one core in
the CI run.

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
| `bench/` | ngspice decks, the command benches, the logic bench and the measurement code |
| `signoff/` | the configurations, the copies of the locked limits, and the pending list |
| `doc/` | loop, logic and model notes, design review, design-failure notes and plots |
| `tests/` | tests of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |

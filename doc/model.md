# Block models

The model of kq_core is real-number SystemVerilog, one module a block under `model/`, wired as
`ip/kq_core.spice` and `ip/kq_vco.spice` wire the transistors. It carries the loop, the four phases
with their trims and the skew monitor at the level of edges and averages, so that a 40 us cold start
with `rtl/kq_ctrl.sv` runs in seconds. Every number comes from a parameter file measured at one corner.
The time unit and precision are 1 fs in every model file.

## Equations

| Module | Model | Parameters |
|---|---|---|
| kq_bias_model | `ready` rises t_bias after `en` rises and falls with `en` | bias_settle_s |
| kq_pfd_model | `ref` sets up, `fb` sets dn, both clear t_rst after both are set, outputs delayed by t_pfd, held clear while `en` is low | pfd_reset_s, pfd_delay_s |
| kq_cp_model | I_up = 2 Icp (1 + m) / (2 + m), I_dn = 2 Icp / (2 + m). A side that pulses alone carries g times its current for its first 20 ps and its own current after that, so a lone pulse of width w carries I_s Q(w) with Q(w) = g min(w, 20 ps) + max(w - 20 ps, 0). While up and dn overlap the net current is -I_s Q(t_off) / t_rst, with I_s = I_up for t_off > 0 and I_dn otherwise, so the loop locks at t_off | icp_a_n6, icp_a_n7, icp_a_n8, pump_mismatch, pump_offset_s, pump_gain, pfd_reset_s |
| kq_lf_model | closed-form step of the two capacitor voltages for a constant current and hold source, see below | filter_r_ohm, filter_c_f, filter_c3_f |
| kq_vhold_model | a Thevenin source of conductance 1 / R_hold at preset_v[p] while `hold` is high, none otherwise | hold_r_ohm, preset_v |
| kq_vco_model | f = F_b(vctrl), linear between the table points. The phase advances by f(mean vctrl) dt over each filter step, and edge j of cycle k falls at phase k + p_j | vctrl_points_v, band_freq_hz_0 .. 15, phase_offset_deg, duty_untrimmed_pct |
| kq_div_model | `fb` rises on every Nth `clk` edge and falls N/2 edges later, N loaded at the terminal count, delayed by t_div | div_delay_s |
| kq_trim_model | rising edge delayed by 200 ps + s[skew], falling edge by 200 ps + s[skew] + d[duty] T / 100 | skew_delay_s, duty_shift_pct |
| kq_monitor_model | reading R, legs v' = (chop ? -1 : 1) G (R - R0) / tau, `cmp` = v > V_os 0.5 ns after `cclk` rises | leg_tau_s, comp_offset_v, mon_gain_v_per_deg, mon_gain_v_per_pct, mon_pair_error_deg_chop0/1, mon_duty_error_pct_chop0/1, vdd_v |

Symbols: Icp is the table entry for N and the gain code, m is pump_mismatch, g is pump_gain, t_off is pump_offset_s,
T is the period from the last two rising edges of the phase.

### Filter

With the hold released, the total charge Q = C3 v3 + C vc ramps by I dt, and the difference
d = v3 - vc relaxes toward I R C / (C + C3) with tau = R C C3 / (C + C3). Both capacitor voltages and
the mean of vctrl over the step follow in closed form. With the hold source (g, vp) on, the state
x = (v3, vc) obeys x' = A x + b, relaxes toward vp + I / g, and exp(A t) is written through the two real
eigenvalues of A. The filter steps at every change of its inputs, every 10 ps while the pump drives
and every 100 ps otherwise. The oscillator places every edge that falls before the next step from the
phase and frequency of the current step. An edge is then off by the frequency change within one step,
a few femtoseconds for these filter values. The phase at each step is exact while vctrl stays on one
segment of the table.

### Phases

The ring's four phases rise at 0, 90, 180 and 270 deg plus phase_offset_deg (I is 0 by definition)
and stay high for duty_untrimmed_pct of the period. These are the untrimmed spine phases with every
duty code at 32 and every skew code at 64. The divider clock is I before its trim, as the tap sits
ahead of the trims. Below the first window point the band table runs linearly to the vss point at
0 V, and above the last point it is held.

### Monitor

The monitor reads the latest rising and falling edges of the four trimmed phases once a reference
cycle and whenever the select or chop changes:
- a spacing pair (m3 = 0, m2 = 0) reads R = (s_rise + s_fall) / 2 + mon_pair_error_deg_chop<c>[pair],
  against R0 = 90 deg with gain mon_gain_v_per_deg, because the XOR averages both edges
- a duty reading (m3 = 0, m2 = 1) reads R = duty + mon_duty_error_pct_chop<c>[phase] against
  R0 = 50 % with gain mon_gain_v_per_pct
- an idle mux (m3 = 1) and stopped phases give XOR low and XNOR high, -vdd at the legs

The pair and duty errors are the reading errors at the legs in each chop state, without the
comparator. The comparator adds comp_offset_v on its own, with the sign that the chop flips. The
legs move toward their target as a first-order filter of leg_tau_s, evaluated exactly at each
update and at each `cclk` edge.

## Assertions

Every module stops the run with `$fatal` when a parameter is missing, has the wrong number of values
or lies outside its range, and when an input that it uses is unknown after time zero: the pump and
divider codes, a preset code of 3 while `hold` is high, the band with the bias on, the trim codes,
the monitor select and chop. The filter stops when vctrl leaves -0.5 to 2.5 V. Note that kq_ctrl's
reset must be asserted by an edge at the start, because an initial value raises no event.

## Parameter file

One parameter a line, `name value [value ...]`, `#` starts a comment. `kq_params` reads the file
named by `+params=FILE` on first use and stops on a line that does not parse, a repeated name or a
name without values. A name is read only where a model needs it, so `tb_step` needs only the loop's
names (those of kq_pfd_model, kq_cp_model, kq_lf_model, kq_vhold_model, kq_div_model and the band
table), and the cold start needs them all.

Two optional plusargs inject errors into the ring: `+skew_error_deg=X` moves Q by X deg and
`+duty_error_pct=X` adds X % to the duty of I.

The sets in `tests/cases/model_params_{tt,ss,ff}.txt` are copied from named block runs. Their first
lines say which run gave which value and which values have no run yet.

## Testbenches and runner

| Testbench | Plusargs | Prints |
|---|---|---|
| `model/tb_step.sv` | params, n, band, gain, vctrl0, freq_offset, step_s, cycles | `t_s phase_error_s` at every reference edge, t from the first reference edge after the step |
| `model/tb_coldstart.sv` | params, n, limit_s, skew_error_deg, duty_error_pct | settled, settle_s, spacing_deg (I-Q, Q-Ib, Ib-Qb, Qb-I), duty_pct (I, Q, Ib, Qb), band, gain, locked, cal_done, cal_fail |

In `tb_step` the ring runs open loop at vctrl0 until two fb edges give its period. The first
reference edge then leads the next fb edge by step_s, and the reference period is the fb period
times (1 + freq_offset), so a positive offset is a ring that starts fast. The phase error is the fb
edge less the nearest reference edge. The cold start holds reset for three reference cycles,
writes CTRL with the enable bit and N, and waits for lock and calibration done, up to limit_s
(100 us by default). Spacing and duty are then averaged over 64 cycles of I.

`model/run.py` holds the runner that the benches import.

| Function | Returns |
|---|---|
| `write_params(values, path, comments=())` | writes a set, rejects a value that is not a finite number |
| `read_params(path)` | name to list of floats, rejects garbled lines |
| `step_response(params_path, n, band, gain, vctrl0, freq_offset, step_s, cycles, workdir, simulator="icarus")` | times and phase errors in s |
| `cold_start(params_path, n=8, workdir=None, skew_error_deg=None, duty_error_pct=None, simulator="icarus", limit_s=100e-6)` | settle_s (inf when not settled), spacing_deg, duty_pct, band, gain, cal_fail, cal_done, locked |

Each raises on a missing parameter, a compile error, a non-zero exit, a `$fatal`, a missing summary
line or a line that does not parse. `simulator="verilator"` builds with `--binary --timing`.

## Checks

We ran `tb_step` at N = 8 with a 0.2 ns reference phase step and no frequency offset for 100 reference
cycles, at the band and gain code that the cold start picks and with vctrl0 where that band gives
800 MHz. The loop equations are those of `bench/loopdesign.py` with the same set's filter, pump current
and the band's local gain. The linear responses are its loop integrated in time with a loop delay of
1 ns.

| Set | Band, gain | Crossover, margin, closed-loop bandwidth | Model: within 20 ps from, overshoot | Linear: within 20 ps from, overshoot |
|---|---|---|---|---|
| `model_step_params` (500 MHz/V, 40 uA, 7.5 kOhm, 40 pF, 1.2 pF) | 3, 5 | 2.91 MHz, 64.3 deg, 4.62 MHz | 0.310 us, 24.6 ps | 0.311 us, 24.7 ps |
| tt | 5, 7 | 2.77 MHz, 64.4 deg, 4.38 MHz | 0.300 us, 23.4 ps | 0.329 us, 25.2 ps |
| ss | 1, 4 | 4.18 MHz, 58.0 deg, 7.64 MHz | 0.060 us, 13.7 ps | 0.061 us, 17.8 ps |
| ff | 10, 11 | 3.18 MHz, 63.1 deg, 5.08 MHz | 0.310 us, 28.8 ps | 0.298 us, 28.0 ps |

The model settles at the pump's static offset (+1.6 ps at tt, +3.7 ps at ss), which the linear loop
leaves out. Note that the margin of the loop equations includes half a reference period of delay. With
that delay the linear loop is slower than the model (tt 0.326 us and 27.3 ps, ss 0.141 us and 26.0 ps),
because the pump delivers its charge at the edge and not spread over the period.

The cold start ran `rtl/kq_ctrl.sv` around the core model from reset at every corner and N, in Icarus
and in Verilator with the same results. Every run locked and calibrated with no fail.

| Corner | Settle at N = 6, 7, 8 (us) | Spacing after calibration (deg) | Duty after calibration (%) | Band, gain at N = 8 |
|---|---|---|---|---|
| tt | 35.65, 35.88, 35.78 | 89.79 to 90.18 | 49.87 to 49.96 | 5, 7 |
| ss | 35.65, 35.91, 35.88 | 89.87 to 90.15 | 49.82 to 49.94 | 1, 4 |
| ff | 35.95, 35.74, 35.82 | 89.90 to 90.11 | 49.86 to 49.97 | 10, 11 |

These sets have no monitor reading error yet, so the calibrated spacing and duty show the trim steps and
the duty within each pair, not the monitor's own error. At N = 8 an injected skew of +-5 deg on Q
calibrates at every corner and +-25 deg raises calibration fail. A duty error of +-3 % on I calibrates,
except -3 % at ff, where I starts at 45.3 % and the duty trim reaches only +3.8 %, so I ends at 49.1 %
with calibration fail.

| Run | Icarus | Verilator |
|---|---|---|
| `tb_step`, 100 reference cycles | 0.6 s | 0.01 s, after a 42 s build |
| `tb_coldstart`, reset to settled and 64 cycles measured | 22 to 29 s | 1.2 s, after a 37 s build |
## Model bench

`bench/model.py` measures every parameter of the file at one corner from block runs, computes the loop
figures, and runs the cold start. The block runs are in `bench/blockruns.py`, except for the oscillator
sweep (`bench/osc.py`), the PFD and pump transfer (`bench/pump.py`) and the monitor extraction
(`bench/monitor_extraction.py`).

| Run | What it measures | Parameters |
|---|---|---|
| Support | presets and hold path by operating points, the filter alone by AC, the bias start by a transient | preset_v, hold_r_ohm, filter_r_ohm, filter_c_f, bias_settle_s |
| Oscillator | every band at vss, the window ends and the three presets, and the bands that the start-up picks for N = 6, 7 and 8 at every window point | vctrl_points_v, band_freq_hz_0 to 15 |
| Pump currents | up and down currents by operating points at the middle preset, every N and gain code | icp_a_n6, icp_a_n7, icp_a_n8 |
| PFD and pump | net charge over two reference cycles at 0 and +-10 ps, and at +20 or -20 ps when the zero crossing lies beyond, at the 800 MHz lock point and the gain code chosen for N = 8 | pump_mismatch, pump_offset_s, pump_gain, pfd_reset_s |
| Loop delay | reference edge to half the pump current, fb 1 ns late | pfd_delay_s |
| Divider | clock through a tap at 800 MHz, N = 8, PFD as load | div_delay_s |
| Trims | duty and skew chains side by side at 800 MHz, each with spine buffer and 150 fF | duty_shift_pct, skew_delay_s |
| Ring with trims | ring, converters, taps, divider and four chains at the 800 MHz lock point | phase_offset_deg, duty_untrimmed_pct |
| Capacitance on vctrl | the loaded ring, the idle pump and the released hold, vctrl stepped by 20 mV | filter_c3_f, with the filter's own C3 |
| Monitor | leg and comparator runs of the monitor extraction | leg_tau_s, comp_offset_v, mon_* |

### Start-up choices

For each N the bench takes the band and gain code as `kq_ctrl` picks them, with the counts, targets and
pump table read from `rtl/kq_ctrl.sv`:
- a binary search from band 8 at the middle preset, counting fb over 32 reference cycles, which keeps a
  trial's bit when it counts above 32, and then takes the trial whose count lies nearest 32
- one band step when the low preset counts above 64 or the high preset below 64 over 64 cycles
- the gain code whose table entry times the count difference between the presets (times N) lies nearest
  the logic's loop target

The counts are whole fb periods, and in the logic each can land one count either side, so the loop figures
are taken at every code that a count difference one off gives. The bench used to follow the binary
search to its end and to set the code from the measured currents, which at ss picked band 0 and code 0 at
N = 8 where the model's cold start settled on band 1 and code 3.

Only the picked bands are run at every window point. The logic's band search and gain counts read the
presets alone, and the loop figures and the cold start stay in the picked bands. The other bands are run at
vss, the window ends and the presets, and their lines in the parameter file are linear between those
points. Between them such a line lies up to 2.2 % off the swept curve (bands swept in the CI run of ef2370f
at tt, ss and ff).

The credited window of the chosen band is the stretch around the presets where the local gain stays within
0.7 to 1.4 of the secant between the presets. `bandwidth_mhz` and `phase_margin_deg` are printed at both of
its ends for every such code, with the measured filter, C3 with the rest of the load on vctrl, and a loop
delay of half a reference period plus the measured loop and divider delays.

### PFD and pump as the loop drives them

The PFD and pump transfer gives the model its pump offset, so it is driven as in the core. The reference
comes through the loop bench's two inverters and fb from `kq_div`, whose clock runs at N fref through two
more. A phase error moves the divider's clock, and every run checks that fb lands where its error puts it.
The offset is the phase error, read between the mid-level crossings of both PFD inputs as the loop bench
reads its own, at which the net charge crosses zero. The run takes the band's 800 MHz lock point from the
oscillator table and the gain code that the start-up would choose. In the loop bench, `loop_params` runs the
same transfer at the loop's own corrected preset and gain code.

The gain needs 0 and +-10 ps. The offset is read between the two errors on either side of the zero
crossing, so +20 or -20 ps is run in a second deck only when the crossing lies beyond +-10 ps (at ss).

The static up and down currents come from the pump-currents deck at the transfer's vctrl and gain code, run
in a folder of its own. A first run up to 2 ns into the second fb period finds the divider's edges, and it
is run to two whole periods only when that leaves fewer than two. The divider's first edge
out of its operating point comes 4.5 ps early (tt), so the reference is aligned to the sequence from the
second edge on. The divider's clock then starts a whole
number of cycles late, so that the reference's first edge waits less than a clock cycle for fb, where it
waited up to a reference period before.

### Capacitance on vctrl

C3 in the parameter file and in the loop equations is the filter's own C3 plus the rest of the
capacitance on vctrl: the ring's tail gates, the idle pump's output and buffer input, and the released hold.
One run holds the ring with its duty trims and divider, the idle pump and the released hold, with vctrl
from a source through a kit resistor and about 1 pF of kit capacitor behind an ammeter, which stands in for
the filter's C3 in the ripple. vctrl is stepped by 20 mV at 26 ns. The charge into vctrl runs from the last
ring edge before the step to each ring edge from 12 ns after it, so whole ring periods cancel the ring's
own kicks. The mean current over the ring periods of the 10 ns before the step is taken out as leakage.

The charge after the step swings about its final value with a period of about 17 ns, by a fifth at first
(tt), so the bench takes the mean over the edges of the 40 ns after the step, where one end edge would read
up to 0.02 pF off. The two runs that the loop bench used before (with and without the step) took 85 to 89 s
a corner. With vctrl on the source itself the deck with the phase chains did not find its operating point
at tt, which is why the resistor is there.

### Operating points

Several block decks start their operating point from node sets of an earlier or smaller run, because ngspice
otherwise finds it by gmin stepping after plain Newton has failed. A node set only starts the search, so the
point found is the deck's own.
- `ring_start` solves the bias, oscillator and divider with the ring's `.ic`, which leaves the divider's
  flops half-way between their states, and the four trim chains alone with their inputs held at the
  oscillator's output levels. The ring with trims starts from both. The capacitance run starts from the
  first with the idle pump's nodes of the transfer probe.
- Every source of the PFD and pump transfer sits at its level of time zero through the operating point, so
  the transfer runs start from the probe's.
- The monitor extraction starts each run from the latest run whose mux select and chop differ from its own
  in the fewest bits.

At ff the capacitance run leaves the released hold's nodes free, and its operating point still steps gmin.
The failure note “Model bench time in operating points” gives the cost of each before.

### Solver settings and tolerances

Each setting that saves time was kept only where the printed figures agree with the default solver within
the tolerance below (tt unless stated).

| Run | Setting | Difference | Tolerance kept |
|---|---|---|---|
| PFD and pump | KLU | charge 0.0002 fC (0.01 ps of Icp) | 0.1 ps of offset, 0.5 % of gain |
| PFD and pump | DC pump moved to the first run, reference aligned by the divider's clock | offset 0.02 ps, gain 0.02 %, net charge 0.02 ps of Icp | as above |
| PFD and pump | device bypass | charge 17 fC | not kept |
| PFD and pump | 10 ps time step in place of 5 ps | offset 0.55 ps | not kept |
| PFD and pump | one reference cycle less before the measured two | offset 0.07 ps, gain 0.3 % (tt), 0.6 % (ss) | not kept |
| Trims | KLU | 0.0001 % of duty, 0.001 ps of delay | 0.01 %, 0.1 ps |
| Ring with trims | KLU | 0.0001 deg, 0.0001 %, 0.2 ppm | 0.05 deg, 0.02 %, 10 ppm |
| Oscillator | device bypass and the short start-up of `osc.sweep` | band frequency 0.021 %, window end and lock point 0.22 mV, local gain 0.055 % | 0.05 %, 1 mV, 1 % |
| PFD and pump | 0 and +-10 ps, +-20 ps only when the crossing lies beyond, in place of seven errors | offset 0.006 ps (tt), 0.025 ps (ff), none at ss; gain none | 0.1 ps of offset, 0.5 % of gain |
| PFD and pump | static currents from the pump-currents deck in place of a second pump in the first run | none in six digits (tt, ss, ff) | 0.2 % of Icp |
| Loop delay | run ends 2 ns after the measured edge, not 6 ns | 0.0004 ps | 0.1 ps |
| Divider | 24 ns, two fb edges measured, in place of 40 ns and three | 0.0005 ps | 0.1 ps |
| Trims | two measured cycles in place of three | 0.0025 % of duty, 0.005 ps of delay (tt, ss, ff) | 0.01 %, 0.1 ps |
| Ring with trims | 10 ps time step in place of 6 ps | 0.011 deg, 0.018 % (tt, ss, ff); frequency 163 ppm | 0.05 deg, 0.02 %; the frequency is printed only |
| Ring with trims, capacitance on vctrl | fixed gmin steps (gminsteps=10) for the operating point | 0.0002 deg, 0.0002 %, 0.00001 pF at tt; both gmin and source stepping failed at ff (ring) and ss (capacitance), and the transient operating point did not end within 17 minutes | not kept |
| PFD and pump | 10 ps time step, with trtol=1 | charge 19 aC (0.6 ps of Icp) | not kept |
| Capacitance on vctrl | 40 ps time step in place of 20 ps | 0.008 pF | not kept |
| Trims | 100 time steps a period in place of 200 | 0.045 % of duty, 0.38 ps of delay | not kept |
| Oscillator | four or five measured cycles in place of six | band frequency 0.047 % (four) or 0.041 % (five) at ss, on top of the 0.021 % above | not kept |
| Ring with trims | operating point started from the node sets of `ring_start` | within 10 uV of the gmin-stepped point; phases, duties and frequency the same in six digits (tt, ss), phases within 1.6e-7 deg (ff) | 0.05 deg, 0.02 %, 10 ppm |
| Capacitance on vctrl | operating point started from `ring_start` and the probe's idle pump | within 1 pV (tt), the same capacitance in six digits (tt, ss, ff) | 0.001 pF |
| Capacitance on vctrl | node sets of `ring_start` alone, the pump's nodes left free | 0.15 mV on the pump's output node, 0.0006 pF | not kept |
| PFD and pump | operating points started from the probe's | net charge within 3e-23 C, printed figures the same in six digits (tt, ss, ff) | 0.1 ps of offset, 0.5 % of gain |
| PFD and pump | probe ends 2 ns into the second fb period in place of 21 ns | the same fb and reference edges | 0.5 ps of alignment |
| Monitor extraction | each run started from the latest run nearest in select and chop bits | one duty error 1e-6 % (ff), pair errors up to 8.6e-6 deg and duty errors up to 6e-6 % (ss), the rest the same in six digits | 0.01 deg, 0.01 % |

The ring's phases are still moving at the end of its 30 ns run (Q at -0.030 deg over 18 to 30 ns against
-0.081 over 14 to 22 ns), so the run is not shortened.

### loop_params

`loop_params(env, directory, vdd, band, gain, vctrl_lock, n=8)` gives the loop bench the model's parameters
for its step comparison. It runs the support, pump currents, PFD and pump transfer at five errors, loop delay,
divider and capacitance runs at the loop's band, gain code and corrected preset. `tb_step` reads one band, so
only that band is swept, at vss and every window point, and its curve stands in every band's line.

### A design that misses

A design that simulates but performs badly still gets every figure, so that its rows fail rather than the
bench. A loop equation without a crossover or a -3 dB point between 1 kHz and 1 GHz prints that figure as 0.
A cold start that has not locked and calibrated within its 100 us prints settle_us as the run's length,
and spacing_calibrated_deg and duty_calibrated_pct as 0, with the spacing and duty at the end of the run in a
note. A block or monitor run that fails, and a cold start that fails or prints a garbled result, still stop
the bench with an error.

### Results

The table gives the figures of `signoff sim signoff/keaquad.toml model --corner C` at commit 4f63ede, each
run in a clone of its own (build/signoff/keaquad.sim.model/spec/model/C/ there). Bandwidth, margin and spur
give the range over N = 6, 7 and 8, both window ends and every candidate gain code.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, N = 6, 7, 8 | 8, 6, 4 | 3, 2, 1 | 15, 12, 10 |
| Gain codes, N = 6, 7, 8 | 7 to 8, 5 to 7, 3 to 4 | 4 to 5, 3 to 4, 1 to 3 | 10 to 11, 8 to 9, 7 to 9 |
| Model cold start, N = 8: band, code | 4, 4 | 1, 1 | 10, 8 |
| Bandwidth at the window ends (MHz) | 2.94 to 3.46 | 3.83 to 4.49 | 2.54 to 3.01 |
| Phase margin at the window ends (deg) | 64.05 to 64.26 | 63.14 to 64.24 | 59.67 to 61.34 |
| Spur (dBc) | -76.4 to -73.1 | -74.1 to -71.1 | -76.7 to -73.4 |
| Pump offset at the N = 8 lock point (ps) | +7.69 | +10.50 | +6.69 |
| pump_gain | 1.086 | 1.089 | 1.101 |
| C3 of the filter, rest on vctrl (pF) | 1.222, 0.182 | 1.373, 0.188 | 1.080, 0.182 |
| Settle from cold start (us) | 37.77 | 37.53 | 37.61 |
| Spacing after calibration (deg) | 89.60 to 90.42 | 89.85 to 90.21 | 89.70 to 90.29 |
| Duty after calibration (%) | 50.28 to 50.33 | 50.63 to 50.73 | 49.55 to 49.67 |

Every row that the bench holds is met at the three corners. The model's cold start picked a code inside
the bench's candidates at every corner. The lowest bandwidth is 2.54 MHz at ff, N = 7, with code 8 at the
low end of its candidates and the local gain at 0.7 of the secant, 1.6 % above the limit.

The settle time was 35.9 us at tt before these changes and 37.8 us after them. The logic's calibration
changed between the two runs (a one-sided second chop pass and a repeated decision at an end code), and
40 us is the limit.

### Bench time

The laps are CPU minutes of the bench and its ngspice processes (`lap_<step>_min`), with the wall minutes of
the whole run. The machine carried a load of 5 to 8 on its 8 cores during these runs, against about 4 for
the first tt run (commit 69de90b, before these changes), so the laps of different runs compare only
roughly.

| Lap (CPU minutes) | tt before | tt | ss | ff |
|---|---|---|---|---|
| support | 0.05 | 0.07 | 0.08 | 0.06 |
| oscillator | 2.79 | 3.10 | 2.34 | 5.00 |
| pump_currents | 0.19 | 0.19 | 0.30 | 0.25 |
| pfd_pump, delays | 5.65 | 3.59, 0.70 | 4.96, 0.43 | 2.81, 0.44 |
| trims, ring | 2.65 | 1.33, 2.47 | 1.17, 1.71 | 0.92, 1.61 |
| vctrl_load | not run | 1.50 | 1.70 | 1.02 |
| monitor | 5.69 | 11.30 | 9.94 | 10.29 |
| cold_start | 0.59 | 0.76 | 0.86 | 0.73 |
| Whole bench, CPU | 17.6 | 25.0 | 23.5 | 23.1 |
| Whole bench, wall | 18.2 | 25.3 | 23.7 | 23.2 |

Runs side by side at the same load give the savings of each change:
- the PFD and pump runs without the DC pump took 28 % less CPU a run, and KLU about 15 % less again
- the reference aligned by the divider's clock cut each run from 48 to about 41 ns at tt
- device bypass and the short start-up cut the oscillator sweep from 3.11 to 2.11 minutes at tt

The bench is still over its 12 minutes at every corner. Without the monitor extraction and the cold start
it took 12.9 (tt), 12.7 (ss) and 12.1 (ff) minutes in these runs.

### Bench time after the block-run cuts

The CI run of ef2370f took 18.2, 17.2 and 22.4 minutes of CPU at tt, ss and ff, of which 11.3, 10.7 and
13.1 outside the monitor extraction. The block runs were then cut as listed under solver settings, and the
bench was run with `signoff sim signoff/keaquad.toml model --corner C`, tt and ss in the working tree and ff
in a clone of its own, two runs at a time on a machine loaded to 6 to 8. The columns name the commit of the
model bench's own files. The trees of the runs also held other parts' later commits (the clone of the last
ff run was at be55c57), and the monitor extraction changed between the runs on its own account.

| Lap (CPU minutes) | CI tt | CI ff | c575d14 tt | c575d14 ff | 3093fc7 tt | 0668d8d tt | 0668d8d ss | 0668d8d ff |
|---|---|---|---|---|---|---|---|---|
| support | 0.03 | 0.06 | 0.06 | 0.06 | 0.06 | 0.04 | 0.04 | 0.06 |
| oscillator | 2.06 | 3.59 | 1.93 | 3.27 | 1.85 | 1.68 | 1.99 | 3.03 |
| pump_currents | 0.26 | 0.26 | 0.16 | 0.26 | 0.27 | 0.14 | 0.14 | 0.23 |
| pfd_pump | 3.97 | 4.20 | 2.15 | 2.33 | 1.60 | 1.23 | 1.67 | 1.39 |
| delays | 0.60 | 0.55 | 0.34 | 0.39 | 0.44 | 0.33 | 0.29 | 0.28 |
| trims | 1.07 | 1.03 | 0.73 | 0.89 | 0.84 | 0.77 | 0.62 | 0.67 |
| ring | 1.72 | 1.66 | 1.55 | 1.33 | 0.96 | 1.07 | 0.77 | 0.93 |
| vctrl_load | 1.02 | 1.18 | 0.92 | 0.83 | 0.55 | 0.69 | 0.65 | 1.00 |
| monitor | 6.80 | 9.14 | 5.37 | 7.86 | 4.99 | 4.32 | 5.47 | 7.48 |
| cold_start | 0.57 | 0.61 | 0.62 | 0.57 | 0.80 | 0.62 | 0.74 | 0.50 |
| Whole bench, CPU | 18.10 | 22.27 | 13.83 | 17.78 | 12.35 | 10.89 | 12.38 | 15.56 |
| Outside the monitor extraction | 11.30 | 13.13 | 8.46 | 9.92 | 7.36 | 6.57 | 6.91 | 8.08 |
| Whole bench, wall | | | 14.0 | 18.0 | 12.5 | 10.9 | 12.6 | 15.8 |

Commit c575d14 holds the first cuts (0 and +-10 ps and one more error of +-5 or +-20 ps next to the
crossing, the picked bands only, two trim cycles, the shorter divider and loop delay runs). 3093fc7 adds
the 10 ps ring step, +-20 ps only beyond the crossing, and fixed gmin steps on the ring and capacitance
runs. Those gmin steps failed the operating point at ff and ss, so the ff and ss runs of 3093fc7 were
stopped (the ff ring run had searched its operating point for 17.5 minutes) and 0668d8d takes them out
again. The ring and capacitance laps of 3093fc7 at tt include the gmin steps' saving, which the load on the
machine leaves within its noise (0.96 and 0.55 minutes against 1.07 and 0.69 at 0668d8d).

The figures of the rows are those of the CI run or within a few hundredths of them.

| Figure | tt, 0668d8d | ss, 0668d8d | ff, 0668d8d | CI run of ef2370f, tt, ss, ff |
|---|---|---|---|---|
| Bandwidth (MHz) | 2.94 to 3.46 | 3.83 to 4.49 | 2.54 to 3.01 | 2.94 to 3.46, 3.83 to 4.49, 2.54 to 3.01 |
| Phase margin (deg) | 64.05 to 64.26 | 63.14 to 64.24 | 59.67 to 61.34 | 64.05 to 64.26, 63.14 to 64.24, 59.67 to 61.34 |
| Spur, worst (dBc) | -73.1 | -71.1 | -73.4 | -73.1, -71.1, -73.4 |
| Settle from cold start (us) | 37.77 | 37.52 | 37.61 | 37.77, 37.53, 37.61 |
| Spacing after calibration (deg) | 89.60 to 90.42 | 89.85 to 90.21 | 89.70 to 90.30 | 89.60 to 90.42, 89.85 to 90.21, 89.70 to 90.29 |
| Duty after calibration (%) | 50.28 to 50.32 | 50.62 to 50.72 | 49.55 to 49.66 | 50.28 to 50.33, 50.63 to 50.73, 49.55 to 49.67 |
| Pump offset (ps) | +7.70 | +10.50 | +6.72 | +7.69, +10.50, +6.69 |
| pump_gain | 1.086 | 1.089 | 1.101 | 1.086, 1.089, 1.101 |

Every row that the bench holds was met in these runs, apart from jitter, which the bench does not print
yet, and the parameter file was complete. With the
monitor extraction at about 3 minutes, the laps above give about 9.6, 9.9 and 11.1 minutes at tt, ss
and ff. The oscillator table is now the longest block step at ff (3.0 minutes), where its coarse sweep
takes 8.4 Newton iterations a time point.

### Bench time after the operating-point starts

The CI run of f5c6e36 took 14.2, 14.5 and 16.5 minutes at tt, ss and ff, of which 5.6, 5.2 and 6.3 in
the monitor extraction. We ran the bench before the operating-point starts (commit 7a6fb6d) and after them
(commit 159ceef) with `signoff sim signoff/keaquad.toml model --corner C -j 1`, one run at a time, under
build/signoff/ (base_tt, base_ff, base_ss, new3_tt, new3_ff, new3_ss). Other runs shared the
machine, at a load of about 3 during the tt and ss runs and 5 to 8 during the others, so the laps of two
runs compare only roughly. The unchanged oscillator sweep took 44 % more CPU at tt after than before, for the
same work, and at ss the savings lie within the noise of the unchanged laps.

| Lap (CPU minutes) | tt before | tt after | ff before | ff after | ss before | ss after |
|---|---|---|---|---|---|---|
| support | 0.03 | 0.04 | 0.03 | 0.04 | 0.04 | 0.06 |
| oscillator | 1.51 | 2.18 | 2.71 | 3.38 | 1.55 | 1.66 |
| pump_currents | 0.19 | 0.23 | 0.22 | 0.40 | 0.14 | 0.15 |
| pfd_pump | 1.12 | 1.53 | 1.62 | 1.93 | 1.64 | 1.63 |
| delays | 0.23 | 0.35 | 0.25 | 0.36 | 0.24 | 0.25 |
| trims | 0.58 | 0.72 | 0.71 | 0.86 | 0.61 | 0.54 |
| ring | 0.85 | 1.14 | 1.11 | 1.00 | 0.83 | 0.59 |
| vctrl_load | 0.79 | 0.75 | 0.71 | 0.96 | 0.73 | 0.62 |
| monitor | 4.12 | 4.93 | 6.98 | 5.18 | 4.09 | 4.31 |
| cold_start | 0.48 | 0.58 | 0.67 | 0.63 | 0.53 | 0.62 |
| Whole bench, CPU | 9.91 | 12.45 | 15.00 | 14.74 | 10.38 | 10.43 |
| Whole bench, wall | 9.9 | 12.5 | 15.3 | 14.8 | 10.4 | 10.5 |

The changed decks were also run back to back from the tt runs' folders, at a load of about 6:
- the transfer probe took 8.7 s of CPU in place of 15.7 s
- the three transfer runs took 1.8 s in place of 3.0 s for their operating points alone
- the ring with trims and the capacitance run took 112.7 s and the two start decks 7.8 s, in place of
  136.2 s
- the monitor extraction took 54400 Newton iterations at tt and 48000 at ss, as before, and 61300 in place
  of 70800 at ff

Together that is about half a minute of CPU at tt and ss and about a minute at ff, a few percent of the
bench, against the two and more minutes that the 12 minutes need. What is left is the work of the
runs themselves. The monitor extraction (4 to 7 minutes) is 23 reading runs of 6.5 ns each at tt,
the threshold's 11 short runs and the leg time constant, and its operating points now take under 60 Newton
iterations except at two runs at ff. The oscillator table (1.5 to 2.7 minutes) is 96 runs at vss, the
window ends and the presets of every band, and the picked bands' other window points, whose measured cycles
failed their tolerance when cut (solver table above). No figure and no check was dropped.

Every printed figure came out the same in six digits at tt. At ff the phase offsets moved by up to
1.6e-7 deg and one duty error of the monitor by 1e-6 %. At ss the monitor's pair errors moved by up to
8.6e-6 deg and its duty errors by up to 6e-6 %, and every other figure was the same. Every row that the bench
holds was met at every corner with the figures of the runs before, apart from jitter, which the bench does
not print yet.

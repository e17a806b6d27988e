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

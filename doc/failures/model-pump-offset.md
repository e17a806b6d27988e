# Pump offset applied with the wrong sign in the loop model

## What failed
In the CI run the loop bench's step comparison missed at ss with a model error of 24.7 % (tt 2.8 %, ff
8.5 %). After the 0.2 ns step the transistor loop settled at +8.2 ps and the model at -27.8 ps, and the
overshoots against each loop's own final value were 6.19 % and 4.66 %. The model settled at -23.8 and
-22.9 ps at tt and ff, where the transistors settled at -3.3 and +5.3 ps.

## Cause
There were three parts, found by rerunning the model against the saved transistor runs of the CI run.

- `bench/pump.py` gives pump_offset_s as the phase error at which the net charge a cycle crosses zero,
  which is where the loop locks (+14.9, +19.9 and +12.4 ps at tt, ss and ff). `kq_cp_model` put
  +Icp pump_offset_s on vctrl during the overlap of up and dn, so the charge at zero error had the sign of
  the offset and the model locked at minus the offset. Its overlap term also used the mean current, so even
  with the sign corrected a pump with mismatch locked off the offset by the ratio of the two currents.
- The pump bench drove both PFD inputs through identical inverters. In the core, fb comes from the
  divider's output stage with 50 ps edges (20 to 80 %) at ss, against 31 ps on the reference, and the PFD's
  flops answer to the slower edge later. With fb from `kq_div` and the reference through the loop bench's
  inverters, the zero crossing at ss moved from +19.9 to +10.8 ps, measured between the mid-level
  crossings of both inputs as the loop bench measures its error.
- The model's C3 was the filter's own capacitor from its AC run. The oscillator's tail gates, the idle
  pump and the released hold add 0.20, 0.20 and 0.17 pF on vctrl at tt, ss and ff (15 % at ss). The larger
  C3 slows the first 40 ns of the step and deepens the dip below the final value. With the offset alone
  corrected the model's overshoot at ss stayed at 4.6 % against 6.19 %, and the model error at 26 %.

The PFD's output pulses also differ by 1.08 times the input error near zero (ss), so the pump's charge
slope is 1.09 to 1.10 of its static current at all corners, where the model has 1. The parameter file has
no name for that, so it stays out of the model.

## Fix
- `kq_cp_model` carries -I_s pump_offset_s / pfd_reset_s during the overlap, with I_s the current of the
  side that pulses alone at that error (up for a positive offset). The model then locks at pump_offset_s
  for either sign and any mismatch (tests/test_loop_bench.py).
- `pump.transfer` drives fb from `kq_div`, clocked at N fref through two inverters, and the reference
  through the loop bench's two inverters. A first run finds the divider's edges and delays the reference
  onto them, and every run checks that fb lands where its error puts it. The offset is read against the
  measured error.
- The loop bench's model parameters put the measured capacitance on vctrl into filter_c3_f, from a 20 mV
  step of vctrl against a run without it.

## Run
The model part was rerun against the saved transistor responses of the CI run (`tb_step` with the CI
run's parameter files and single parameters changed), and the whole model part at ss against the CI run's
ss response gave 15.2 %. `signoff sim signoff/keaquad.toml loop --corner ss` and `--corner ff` with all
fixes (and the pre-run window of the note on it) then gave model errors of 12.4 % and 9.9 %, with the
model at +3.9 and -3.0 ps and the transistors at +8.2 and +5.0 ps over the last 20 cycles. tt was not run
with these changes.

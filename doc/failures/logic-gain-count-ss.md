# Gain code one step high at ss after raising the loop target

## What failed
With the loop target raised from 7941 to 8576 (commit 6c2ef6b), the logic bench's Verilator cold start at ss
and N = 7, with the parameters of the model bench's ss run on that commit, took gain code 6. The codes that a
count difference within one count of the static curve gives are 4 and 5 (4 for the exact gain), and the loop
constant came out 14.3 % high. Every other cold start passed.

## Cause
Each gain count starts after a park of 1.5 us. At ss the filter's main capacitor follows the preset through
R and the hold path, 9.05 + 5.30 kOhm into 44.8 pF, a time constant of 0.64 us, and vctrl keeps 0.37 of the
capacitor's lag, so 3.6 % of each preset step is still left when a count starts. The low count reads high
and the high count low, about 1.2 counts short out of 22 at N = 7, and the count's own resolution adds up to
one more. The codes taken at both targets put the logic's slope at 140 (20 counts times 7), where the static
curve gives 154. At 8576 that slope falls just on code 6's side (63 x 140 = 8820 against 59 x 140 = 8260); at
7941 it gives code 4, inside the window. The logic reads Kvco about 5 % low at ss for this reason at any
target, which the check only shows when the rounding tips.

## Fix
The loop target stays at 7941. The centring is made in kq_cp instead, whose unit carries 1.08 of the logic's
table unit, so kq_ctrl takes the same codes as before. The park itself is not changed: a park of about 2.2 us
would leave 1 % at ss, and would cost 1.4 us of the settle time, whose margin is 6 %.

## Run
`bench/logic.py --strict` (make model) with the parameter files of the model bench at tt, ss and ff on commit
6c2ef6b, with LOOP_TARGET at 8576 and then at 7941.

# Settling judged against zero phase error

## What failed
The first model comparison stopped with "the error is still beyond 10 % of the step at the last sample".
The real-number model's step response levelled out near -14 ps, while 10 % of the 0.111 ns step was 11 ps.

## Cause
Settling time and overshoot were taken against zero phase error. Each loop settles to its own static phase
offset, which the model takes from the pump's measured zero crossing, so a response could settle well and still
never come within 10 % of zero.

## Fix
Both figures are taken against the response's final value, the mean of its last 20 reference cycles. The
transistor response and the model response are cut to the same number of cycles and measured by the same
functions.

## Run
Model step response from the loop bench's own block runs at tt against the scratch transistor run above.

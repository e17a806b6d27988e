# Trim bench loses its nominal figures at ss

Once the duty trim worked at ss, the trim bench still printed no nominal duty, rise time or power there. The 80 % level of the output was searched from 3.6 ns, and at ss the previous rising edge ends just after 3.6 ns, so t80 fell before t20 and the check rejected the measure.

The bench now searches the 20 % level from 0.3 ns before the measured rising edge and the 80 % level from the 20 % crossing.

## Run
`bench/trim.sp` at ss, nominal codes.

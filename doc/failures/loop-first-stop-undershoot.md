# First look at ff 0.24 us after the transistors held lock

## What failed
In the CI run of ef2370f the ff loop deck ran to 0.636 us, where the transistors had held their 20 edges
within 20 ps from 0.411 us on. The deck took 28.75 of the bench's 49.7 minutes, against a budget of 30 for
the whole bench.

## Cause
The first look was the model's lock time with a third of margin. The model's undershoot at ff peaks at
22.1 ps, just past the 20 ps band, so its lock came only after that edge had passed and 20 more, at
0.449 us after the step instead of about 0.28 us. The margin then added 0.15 us more. The transistors'
undershoot peaks at 21.1 ps on one edge 0.18 us after the step, so they hold the band from 0.19 us.

## Fix
The model's lock time for the first look is read in a band widened by the model's agreement limit (24 ps),
and no margin is added, since a look costs about 30 ms. Replayed on the CI run's stored responses, the
looks fall at 0.336 us at every corner. At tt and ss the transistors hold lock there, and at ff the looks
at 0.336 and 0.386 us miss and the one at 0.436 us holds. The model comparison over the same edges gave
4.95, 4.95 and 5.39 % at tt, ss and ff, against 4.22, 4.95 and 7.67 % over the full runs.

## Run
The replay cut the CI run's transistor responses from `lock.csv` at each look and reran the model from the
run's own parameter files. The ff loop bench of commit 304d62a then stopped at 0.436 us, locked, with a
model error of 5.21 %.

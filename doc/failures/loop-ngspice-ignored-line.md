# Unread deck line passed as a good run

## What failed
A deck with a resistor line that has no value ran to its end, and the bench's ngspice call returned its log
as a good run.

## Cause
ngspice only warns that such a line "is not a valid resistor instance line, ignored" and simulates the rest.
The call failed a run on a non-zero exit or on the word error in the log, and the warning has neither.

## Fix
A run now also fails on a log line with fatal, an ignored line, aborted simulations, a time step too small,
an unknown command, an undefined parameter or a file that cannot be opened. No ngspice log of the CI run's
loop, model or other bench folders has such a line, so good runs still pass.

## Run
The garbled-deck test of the loop bench's ngspice call (`tests/test_loop_parallel.py`), then the loop bench
at ff.

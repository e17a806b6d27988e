# Comparator offset counted twice in the model

## What failed
The model bench took each pair's and each phase's monitor reading error from a full calibration search on
the transistor monitor. A search ends where the comparator flips, so its result holds the comparator offset
as well as the legs' error. The model adds comp_offset_v on its own, so the offset entered the calibration
twice. The searches also took 14 to 16 of the bench's 23 to 26 minutes a corner.

## Fix
The model bench now measures the parts apart, in one simulator process. The comparator threshold is found
with the idle legs started at known differences. Each pair and each phase's duty gets one settled run at the
centre codes in each chop state, and its leg difference is turned into degrees or percent with the measured
gain, less the true error of the phases in that run.

## Run
`signoff sim signoff/keaquad.toml model --corner tt` and `--corner ss`: the monitor part took 3.9 and 2.7
minutes, the whole bench 12.7 and 10.3 minutes.

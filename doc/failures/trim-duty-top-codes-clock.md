# Duty trim's top codes swallow the clock at ff with the passives high

## What failed
At ff, 1.89 V and -40 C with res and cap high, the model bench's trim table showed duty code 63 passing no
edge at 800 MHz and code 56 two of five, and the bench stopped with an index error in its trim table. A
copy of the trim chain (duty trim, skew trim at 64, spine into 150 fF) driven by a 50 % clock on the real
bias block read 61.6 % at code 0, 55.6 % at code 32 and no clock at codes 61 and 63 there, against 53.3,
50.0 and 45.6 % at tt.

## Cause
The bias block's beta multiplier gives 10.1 to 10.3 uA at tt, ss and ff but 6.6 uA at this crossing and
6.8 uA at ss, -40 C with the passives high, since its current goes as 1/(mu R^2). Two parts of the trim
followed that current badly.
- The DAC's l=14 units mirrored the bias block's l=1 diode. At low current the long and short devices sit at
  different thresholds, so the DAC took a larger share of the pull-down diode and code 63 starved it.
- The starving pfet ran in triode off a narrow diode at about 1.4 V of gate drive. With less current and cold
  devices its ramp stretched, which put code 0 at 61.6 %.

A local l=14 reference fed from a single 0.42 um pfet finger still lost codes 61 and 63 there, because that
narrow finger did not follow the 1.4 um diode either. A pull-down reference from a pfet diode whose width grew
with the code (units of 0.42 um against a diode of one wide finger) gave steps of 0.4 to 0.9 % a code at tt and
lost every code above 32, for the same reason.

## Fix
Every ratio in the trim is now one of finger counts. The pfets of both mirrors are 0.7 um fingers at l=0.5,
and the DAC units mirror local l=14 diodes of 0.42 um fingers (48 for the pull-down DAC, 32 for the pull-up
DAC), each fed by one 0.7 um finger from a diode that no code moves. A set bit takes a unit from the
pull-down diode and adds one to the pull-up diode (the note “Duty trim range and centre across corners”). The
capacitor on the slow node stays at 2 by 2 um, because 2.15 and 2.3 um lost codes 61 and 63 at both crossings
with the low bias.

With two pull-up diode fingers and six starving fingers the copy of the chain passed the clock at every code
run (0, 2, 32, 61, 63) at tt, ss, ff, ss at -40 C and this crossing, with code 63 at 33.3 and 32.1 % at the
two crossings. The final cell (four and ten fingers) was checked in the ring-and-trim bench, which now sets
both end pairs of codes on every phase after its search and prints their duties. On e20af63 every phase
passed the clock at both end settings at tt, ss, ff and the four crossings, with code 63 reading 33.7 to
33.9 % here and 9.2 to 15.5 % at ss, -40 C with the passives high, the smallest margin. Where a phase passes no clock, in the search or at the ends, it prints the duty that
the phase reads from its time above half the supply (0 % when held low), with the codes, and then fails.
The model bench's trim table reads such a code the same way, and a skew code that passes no clock gets a
delay of NaN, so the model's rows fail instead of the bench stopping.

## Run
Scratch copies of the chain on kq_bias, driven by a 50 % clock, at codes 0, 2, 32, 61 and 63, at tt, ss,
ff, ss_cold and ff_rc_high (`bench/crossings.toml` corners), for each step above. These decks are not kept
in the project. The ring-and-trim bench at the four crossings on e20af63 (the note “Ring-and-trim bench”).

## Taken back
The trim of this fix was taken back, because its coarser step moved the monitor's reading in mismatch beyond
its row (the note “Two-sided duty trim too coarse for the monitor in mismatch”). The failure stands open in
`signoff/pending`.

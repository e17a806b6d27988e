# Duty trim range and centre across corners

## What failed
At the review of 57ec9a7 the untrimmed duty read 49.3 % at tt, 53.5 % at ss and 48.0 % at ff, while the duty
trim reached +3.6 / -5.3 % around code 32 at tt (+4.5 / -8.2 % at ss, +3.1 / -4.6 % at ff in the trim bench).
In the ring-and-trim bench's mismatch samples two of eight at ss ended on code 63 at 51.31 and 51.69 %
(untrimmed up to 57.6 %) and two of eight at ff on code 0 at 48.50 and 48.74 % (untrimmed down to 44.9 %).

## Cause
The bias current is the same at the three corners (10.1, 10.1 and 10.3 uA), so the move comes from the
devices. A copy of the chain on the bias block, driven by a 50 % clock, read 50.0, 53.5 and 48.7 % at code
32 at tt, ss and ff, so the phase chain makes nearly all of the corner spread and the converter adds under
1 %. Within the chain the duty trim's own output moved from -3.2 % (ff) to +1.6 % (ss) against its input.
The starving pfet ran in triode off a 1.4 um diode at about 1.4 V of gate drive, so its current followed the
pfet's strength rather than the bias, and the slow pfets at ss stretched the pull-up ramp. The DAC only
took current from the pull-down diode, so its range was lopsided (+3.3 / -4.8 % at tt in that copy) and grew
steeper towards code 63.

## Fix
- A set bit also adds a unit to the pull-up diode, from a second DAC on its own local diode. The pull-down
  ramp lengthens and the pull-up ramp shortens, and the two bend opposite ways, so the range is wider on
  both sides with a nearly even step. The pull-down diode's feed and both DAC references come from a second
  pfet diode that no code moves.
- The pull-up diode has four 0.7 um fingers and the starving pfet ten, at a lower overdrive. Against two and
  six fingers this moved the copy's code 32 from 52.0 to 50.6 % at ss and left ff at 47.9 %.
- Every mirror ratio is one of finger counts (the note “Duty trim's top codes swallow the clock at ff with
  the passives high”).

In the ring-and-trim bench on e20af63 the untrimmed duty now reads 48.5 to 48.7 % at tt, 51.6 to 52.0 % at ss
and 47.6 to 47.8 % at ff, and codes 0 and 63 read 56.4 and 42.0 % at tt, 60.4 and 44.4 % at ss and 53.9 and
41.8 % at ff. The step near the trim point is about 0.3 % at tt and 0.4 % at ss, against 0.17 to 0.26 %
before, still small enough to end within 0.4 % of 50 % in every run that did not stop on an end code. In the eight samples at each corner
every duty after trim reads 49.61 to 50.74 %, but at ss sample 2 (untrimmed up to 56.9 %) ends Qb on code 63
and Ib on code 60, so the two-code margin at ss is still missed in one sample of eight. The ss centre is
what is left: the chain reads 3 % higher at ss than at tt with the same bias current.

The converter was left as it was. Its outputs read 49.7 to 49.8 % at tt (800 MHz) and 50.0 to 50.2 % at ff
(band 4, 1.13 GHz) in the converter bench, and its run at ss stopped on a measure, so its share of the ss
centre was not read.

## Run
Scratch copies of the chain on kq_bias at codes 0, 2, 32, 61 and 63 (tt, ss, ff, ss_cold, ff_rc_high). The
ring-and-trim bench at tt, ss and ff with eight samples each on e20af63, and sample 2 at ss again on edc805e
(the note “Ring-and-trim bench”).

## Taken back
The trim of this fix was taken back, because its coarser step moved the monitor's reading in mismatch beyond
its row (the note “Two-sided duty trim too coarse for the monitor in mismatch”). The failure stands open in
`signoff/pending`.

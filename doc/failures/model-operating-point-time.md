# Model bench time in operating points

## What failed
The model bench took 14.2, 14.5 and 16.5 minutes at tt, ss and ff in the CI run of f5c6e36, against 12.

## Cause
Several block runs spent much of their CPU on their operating point, which ngspice found by gmin stepping
after plain Newton had failed. We timed each deck once with its transient cut to 20 ps, on the decks of the
runs at commit 7a6fb6d.
- The ring with trims and the capacitance run leave the divider's flops half-way between their states,
  which only true gmin stepping finds. That took 16 of the ring run's 51 s and 13 of the capacitance run's
  47 s at tt. At ff the ring's trim chains also failed plain Newton from no start.
- Each run of the PFD and pump transfer stepped gmin for the same operating point, about 0.4 s a run.
- The transfer's alignment probe ran two whole fb periods (21 ns) to find fb's second edge, which came at
  10.9 ns (tt) and 10.8 ns (ff).
- At ff the monitor extraction's operating point failed plain Newton at eight of its 34 runs, each after a
  change of mux select or chop, and took 1250 to 2240 iterations of gmin stepping, about two thirds of a
  reading's transient (13700 of 70800 Newton iterations). At tt and ss every one took
  under 60.

## Fix
- A deck of the bias, oscillator and divider with the ring's `.ic`, and a deck of the four trim chains at
  the oscillator's output levels, give node sets to the ring with trims. The first deck and the transfer
  probe's idle pump give node sets to the capacitance run.
- The transfer runs take node sets from the probe's operating point, and the probe ends 2 ns into the
  second fb period. It is run to two periods only when that leaves fewer than two fb edges.
- Each monitor extraction run starts from the latest run that differs in the fewest select and chop bits.

The operating points land within 10 uV of the gmin-stepped ones. Every figure came out the same in six
digits at tt, and the few that moved at ss and ff moved by a thousandth of their tolerance or less (the notes
“Block models”). The savings come to about half a minute of CPU at tt and ss and about a minute at ff, so
the bench is still over its 12 minutes at every corner. What remains is the monitor extraction's readings
and the oscillator table's runs themselves.

These were tried and not taken:
- Node sets for the capacitance run from the first deck alone left the idle pump's nodes free. Its
  operating point then landed 0.15 mV away on the pump's output node, which moved the capacitance by
  0.0006 pF (tt). At ff the capacitance run still steps gmin with the pump's nodes set, because the
  released hold's nodes are not, so it is as before there.
- The divider's nodes from the divider run, whose clock is low, did not help the ring, which stepped gmin
  to the same half-way point.
- Counting a change of chop as half a select bit in the monitor extraction made five more chop-1 runs step
  gmin at ff, because a change of chop alone mostly failed where one select bit did not.
- Node sets for the oscillator sweep from its probe left half of the runs stepping gmin at ff, for 6 % less
  time, and `noopiter` saved 2 % of the iterations. Neither was taken.

## Run
`signoff sim signoff/keaquad.toml model --corner C -j 1` at tt, ss and ff before (7a6fb6d) and after
(159ceef), one run at a time on a machine shared with other runs. The laps and figures are in the notes
“Block models”.

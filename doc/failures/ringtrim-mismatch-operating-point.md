# Ring-and-trim operating point in mismatch at ss

## What failed
In the ring-and-trim bench's eight mismatch samples at ss on 57ec9a7, six samples never left the
operating point of their first band probe in 30 minutes, where a sample at tt takes 2 to 3 minutes. A rerun
of sample 1 at ss on 86ad4c2 spent 7 CPU minutes in that operating point before it was stopped.

## Cause
The first probe solved the whole deck from no start. Plain Newton failed, and gmin stepping had to carry
the beta multiplier out of its zero-current state together with the divider's flops and about 1000 other
devices. In mismatch at ss it did not get there.

## Fix
The first probe now starts from node sets solved in smaller steps. The bias is solved alone, and then the
four phase chains and the monitor mux on that bias, with the converter outputs held at the levels that the
ring's `.ic` gives them. A mismatch sample then solves the whole deck with mismatch switched off
(`MC_MM_SWITCH=0` in a copy of its header, same corner and draw), then at 0.25, 0.5, 0.75 and 0.9 of its
mismatch (`mismatch_factor`), each from the one before, and its own first probe starts from the last. The
figures still come from the sample's own deck.

Each step was needed.
- With node sets of the bias and chains alone, sample 1 at ss still ran for 4.5 CPU minutes in its first
  operating point before it was stopped.
- Going straight from the deck without mismatch, sample 1 at ss solved in 6 s, but sample 2 at ss ran for 6
  minutes before it was stopped.
- With one step at half its mismatch, seven of the eight samples at ss went through, but sample 2 ran for 11
  minutes in its first operating point from the half step before it was stopped.
- With the four steps, sample 2 at ss solved each step in 0.5 to 0.9 s and its own first probe (operating
  point and 7 ns) in 2.5 s. Each step is a process of its own, which costs 10 to 20 s of loading on a loaded
  machine.

A deck of the bias, oscillator and divider alone was tried as a first step and failed gmin stepping at tt
and ss on its way to source stepping, so the oscillator and divider get node sets only from the whole deck.

## Run
The ring-and-trim bench alone at ss on sample 1 (header of a `--samples 2` run on 86ad4c2) with the
netlists of 86ad4c2 and c2363e1, and on sample 2 (header of the `--samples 8` run on 2c053a2) with the
netlist of 2c053a2 and on edc805e, and at tt, ss and ff with eight samples each on e20af63 (the note
“Ring-and-trim bench”).

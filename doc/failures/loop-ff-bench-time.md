# Loop bench at ff over its time budget

## What failed
In the CI run of f5c6e36 the loop bench took 37.0 minutes at ff against a budget of 30, and 27.9 and 25.3
at tt and ss against 25. It is the longest run of the sign-off and sets the length of CI. With its runs in
two lanes the bench met the budget at tt and ss on a loaded machine (24.7 and 20.1 minutes), and at ff it
still took 31.9 minutes with the machine loaded to 6 or 7. At a load of 2 or 3 it took 25.4.

## Cause
The loop deck at ff runs to 0.536 us, because the transistors' undershoot holds the error outside the
20 ps band until 0.30 us after the step (see the note “Slow entry into the lock band at ff”). That took
23.2 minutes on a machine loaded to 6 or 7 and 17.9 at a load of 2 or 3. Ahead of the deck lies a chain
of runs in which each needs the result of the one before: the band search, the two presets, the tuning
runs, the loaded oscillator run, the start state and the pre-run. That chain took 8.6 minutes at a load of 6 or 7 and 7.4 at a load of 2 or
3, with the pre-run alone about 4.

Every oscillator run is mostly start-up. A 0.1 ns run of a band search deck took 20 s, of which 3.4 s went
to reading the netlist and the rest to the operating point, where plain Newton and dynamic gmin stepping
fail and true gmin stepping converges. A whole 32 ns band run took 25 to 33 s.

## Fix
The bench's runs now go in two lanes, and the deck starts as soon as the pre-run ends, with the model's
block runs and step beside it. Two more cuts were looked at and left out:
- `.option noopiter` on the band search deck, to skip the plain Newton that fails. ngspice then failed
  dynamic gmin, true gmin and source stepping and fell back to a pseudo-transient, which had not ended
  after 10 minutes when it was stopped.
- Placing the loaded oscillator run beside another run. It needs the tuning runs' estimate, and every run
  after it, the model's block runs included, needs its preset. Only the support and pump table runs could
  go beside it, and they already share the third tuning run's turn without lengthening it.

The remaining time at ff is the deck's, and the deck, the step, the lock band and the solver are figures of
the design, so the budget at ff needs the loop to enter the band sooner.

## Run
Loop bench (`signoff sim signoff/keaquad.toml loop --corner C -j 1`) at tt and ff on commit 99caca8 and at
ss and ff on commit 72aa173, each in a scratch clone while other benches loaded the machine to 5 to 7 (2
or 3 during the ff run of 72aa173). The start-up figures
come from the tt run's band search deck cut to 0.1 ns and run alone in ngspice with the run's
`.spiceinit`.

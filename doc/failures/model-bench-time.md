# Model bench time, third round

## What failed
The model bench took 18.2, 17.2 and 22.4 minutes of CPU at tt, ss and ff in the CI run of ef2370f,
against 12. The monitor extraction took 6.8, 6.4 and 9.1 of them and is cut on its own. The rest took
11.3, 10.7 and 13.1 minutes.

## Cause
Each run's own log (time points, Newton iterations, and `rusage all` on copies of the decks of that CI
run) shows where the time goes.
- Nearly every run steps at its maximum time step, so the cost is the simulated time times the devices.
- The PFD and pump transfer ran seven transients of 41 ns, of which the offset and gain use three or four.
  A shorter or coarser run moved the charge too far (see the solver table in the notes “Block models”), because the
  charge per cycle still swings by up to 0.5 ps of Icp from one reference cycle to the next at ff.
- The oscillator table swept nine bands (tt, ff) at every window point, where the loop figures and the cold
  start read the three picked bands alone.
- The trims, divider and loop delay runs went on past the cycles and edges that they measure.
- The ring with trims (30 ns at 6 ps) and the capacitance run spent 3200 and 3400 Newton iterations on
  their operating points, because the dynamic gmin stepping fails there before the true gmin stepping.

## Fix
- The transfer runs 0 and +-10 ps, and +20 or -20 ps only when the zero crossing lies beyond them (ss).
- The static pump currents come from the pump-currents deck, and the probe run holds no second pump.
- Only the picked bands are swept at every window point.
- Two measured trim cycles, a 24 ns divider run, and a loop delay run that ends 2 ns after its edge.
- The ring with trims steps at 10 ps, and the ring and capacitance runs use fixed gmin steps.

Each change was held to a tolerance against the longer run, listed in the notes “Block models”. Shorter PFD and pump
runs, a coarser step in the PFD and pump, trim and capacitance runs, and fewer oscillator cycles failed
theirs and were not taken. Fixed gmin steps (gminsteps=10) halved the ring's operating-point iterations at
tt, but at ff (ring) and ss (capacitance run) both gmin and source stepping failed and the transient
operating point ran on for minutes, so the default search stays.

## Result
At commit 0668d8d the bench took 10.89, 12.38 and 15.56 minutes of CPU at tt, ss and ff, of which
6.57, 6.91 and 8.08 outside the monitor extraction, with every row met and the figures of the CI run
within a few hundredths. The oscillator table (3.0 minutes at ff) is now the longest block step. The laps
of every run are in the notes “Block models”.

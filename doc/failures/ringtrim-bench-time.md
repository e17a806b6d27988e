# Ring-and-trim bench time, third attempt

## What failed
In the CI run of f5c6e36 the ring-and-trim bench took 3.1, 4.0 and 4.1 minutes at tt, ss and ff and 4.1 to
4.7 minutes in each of its 8 mismatch samples, about 46 of the sign-off's 272.5 core minutes. The runs fit
their budget of 6 minutes, but the sum of core minutes sits near the floor that the longest run sets.

## Cause
In the runs of 7a6fb6d the operating points took 94 s of 164 at tt, 130 of 273 at ss, 40 of 214 at ff and
71 of 242 in sample 1. Each gave up plain Newton and dynamic gmin stepping before true gmin stepping solved
it. The trim run also solved the last probe's operating point again and ran its first 7 ns again. The rest
is transient at the 25 ps step, most of it the trim settings that the search needs.

## Fix
- Every run after the first probe starts its operating point from the first probe's node voltages, set as
  `.nodeset` entries in a second session.
- The probes pause at their end, and the trim run carries on the last one where it ran at the chosen band and
  vctrl.
- A duty step waits 5 ns like a skew step. The 10 ns wait dates from before the duty DAC fix, and no output
  paused after a duty step in the runs of 7a6fb6d.

At the same machine load the CPU minutes went from 3.31 to 1.61 at tt, 4.88 to 2.41 at ss, 4.27 to 3.63 at
ff and 4.60 to 2.92 in a second mismatch draw, with every figure within the tolerances of the note
“Ring-and-trim bench”. Scaled to the CI run of f5c6e36 that is 29 to 31 core minutes against about 46. At ff
plain Newton fails even from the seeded nodes, so only the carried-on probe and the shorter waits save time
there, and ff stays the longest run of the bench.

## Run
`signoff sim signoff/keaquad.toml ringtrim --corner tt|ss|ff -j 1 --samples 0` on 7a6fb6d, ef1c3f8 and
e9c1cb4, and the samples as `bench/ringtrim.py` alone on the header and netlist of a `--samples 2` run (the
note “Ring-and-trim bench”, section Runs).

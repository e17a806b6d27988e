# Comparator slow at ss and -40 C

## What failed
At the crossing ss_cold (ss, 1.71 V, -40 C, resistor and capacitor high) the comparator block bench failed:
55 of its 78 threshold bisection runs had not decided 0.9 ns after the clock, and two had not decided by the
end of the clock phase at a 0.65 V common mode. In the monitor blocks bench at the same crossing the time
from the clock to out was 3.41 to 3.83 ns with about 44 mV at the inputs, against 0.25 to 0.54 ns at the other
three crossings. The monitor bench at ss_cold put its legs at 0.556 V, where the comparator had not decided
1.2 ns after the clock with 1.1 and 2.9 mV.

## Cause
The low-threshold input pair has almost no overdrive at a 0.6 V common mode at ss and -40 C. With 20 mV at
the inputs, di1 and di2 fell only from 1.71 V to 1.29 and 1.44 V in the first 1.4 ns after the clock, so the
hold devices kept lo1 and lo2 low and the latch split about 1.9 ns after the clock. A tail device four times
as strong (4/0.15 um in place of 2/0.3 um) left 51 bisection runs outside the window and three unresolved, so
the pair and not its tail limits the discharge.

## Fix
Not mended here, because a new input stage has to be checked at every corner and crossing and in the monitor
bench. Proposed: an input stage that keeps its overdrive at a 0.55 V common mode at ss and -40 C (a PMOS
pair or a complementary pair), or weaker hold devices so that the latch starts before di1 and di2 have
fallen far, with the offset checked in mismatch samples. The comparator block bench then adds a 0.55 V
common mode. The logic holds the comparator clock high for two reference cycles and first samples the output one
reference cycle after the clock rises, so a decision within about 10 ns is still read, but the model takes
0.5 ns and the monitor bench 0.9 ns.

## Runs
`signoff sim bench/crossings_blocks.toml comp --corner ss_cold` (build/runs/comp_ss_cold),
`signoff sim bench/crossings_blocks.toml monblocks --corner ss_cold` (build/runs/monblocks_ss_cold), the first on
c2da31c and the second on 0e332d4, whose blocks and block benches are the same, and scratch decks outside the tree: the
comparator bench with the stronger tail, and one decision at 0.6 V and 20 mV with di1, di2, lo1 and lo2 saved.

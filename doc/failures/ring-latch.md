# Ring stalls when the tail is starved

## What failed
The first ring (pair 8/0.3, cross-coupled load 4/0.3, triode tail 16/0.3, always-on tail 1/0.3) gave no
clean oscillation with vctrl at or below 0.8 V at tt. The D2S output of band 0 showed 0 to 3 edges in
30 ns, and band 15 never toggled at any vctrl.

## Cause
A stage can only switch when its pair, limited by the tail, pulls the high output below the threshold of
the load holding it up. The load PMOS was stronger than the starved tail, so the stage held its state
like a latch and the ring stalled.

## Fix
The load is half the pair width, and the always-on tail alone (8/0.3, gate at vdd) carries more than a
load at full drive, so the tail wins at every vctrl. vctrl then adds up to about 40% more current.
The oscillator bench starts the ring from all nodes at 0, all at vdd and a 20 mV imbalance in bands 0 and
15 with vctrl at vss and at the window top, and fails if any run stops toggling.

## Run
Oscillator sweep at tt, band 0 at vctrl 0, 0.6, 1.0 and 1.4 V, band 15 at 0, 0.6 and 1.4 V.

# Ring frequency follows the supply

## What failed
The oscillator bench moves the ring near 800 MHz by more per volt of vdd than per volt of vctrl at every
corner. The supply was stepped to 0.95 and 1.05 times the corner's vdd with vctrl held.

| Corner | Band, vctrl (V) | Frequency at 0.95, 1.00, 1.05 vdd (MHz) | Pushing (MHz/V) | Oscillator gain (MHz/V) |
|---|---|---|---|---|
| tt | 4, 0.880 | 731.4, 799.1, 865.9 | 747 | 569 |
| ss | 1, 0.911 | 735.2, 801.0, 866.5 | 768 | 731 |
| ff | 10, 0.990 | 737.1, 800.9, 862.2 | 662 | 435 |

## Cause
The always-on tail (gate at vdd) carries about 80 % of the cell current, so its gate drive follows the
supply. Taking the gate off vdd removes only part of the pushing. The cross-coupled PMOS loads hold the
ring's common mode a fixed drop below vdd, so the tail node rises with the supply, and the current of both
tails rises with it. With the gate held at a fixed 1.22 V the always-on current still rose by 27 % for a
10 % supply step.

The pushing only falls where the always-on tail barely beats the PMOS loads, because a higher supply then
also strengthens the load that the tail has to overcome. Near that point the ring's frequency rises
steeply with any added tail current, so the tuning curve bends and the credited part of each band
shrinks.

## What was tried
A scratch deck held the osc bench's ring, four converters and taps, with both always-on tails' gates moved
to a separate node, and each case was run at 0.95, 1.00 and 1.05 times the corner's vdd. A fixed gate
source was used first to find the trend.

| Always-on tail (each stage), gate drive | Corner, band, vctrl | Frequency at the three supplies (MHz) | Pushing (MHz/V) |
|---|---|---|---|
| 8/0.3, 4 fingers, gate at vdd (as built) | tt, 4, 0.867 V | 722.8, 790.8, 857.8 | 750 |
| 16/0.3, 8 fingers, diode 0.42/1 fed from vdd by res_high_po 0.35/30 (gate 1.18 to 1.25 V) | tt, 4, 0.867 V | 717.8, 781.0, 843.3 | 697 |
| 16/0.3, 8 fingers, gate fixed at 1.4 V | tt, 4, 0.867 V | 826.3, 886.3, 940.9 | 636 |
| 16/0.3, 8 fingers, gate fixed at 1.22 V | tt, 4, 0.867 V | 735.1, 767.9, 787.6 | 292 |
| 48/0.5, 24 fingers, gate fixed at 1.1 V | tt, 4, 0.867 V | 864.0, 928.1, 985.1 | 672 |
| 48/0.5, 24 fingers, gate fixed at 1.0 V | tt, 4, 0.867 V | 767.2, 795.5, 807.7 | 225 |
| 48/0.5, 24 fingers, gate fixed at 1.0 V | ss, 15, vss | 226.2, 226.9, 220.4 | -34 |

The fixed gate was then replaced by a bias inside kq_ring: a copy of kq_bias's 10 uA (nfet 2/1 from the
ib pin, pfet mirror 2/1) into a diode-connected nfet of 0.42 wide, with a 1 pF MIM capacitor on the gate
node. This needs an ib pin on kq_ring, which kq_vco already carries to the converters, so kq_core was not
affected.

| Diode length, gate | Corner | Pushing at 800 MHz (MHz/V) | Oscillator gain there (MHz/V) | Smallest credited overlap (%) |
|---|---|---|---|---|
| 1.0 um, about 1.0 V (osc bench) | tt | 490 | 698 | 1.87, six pairs under 8 |
| 1.2 um (scratch deck, two bands) | tt | 498 | 549 | 14.7 |
| 1.2 um (scratch deck, two bands) | ss | 614 | 401 | 1.81 |
| 1.2 um (scratch deck, two bands) | ff | 434 | 575 | 6.35 |

With the 1.0 um diode the ring still started with vctrl at vss (band 15 at 228.7 MHz at ss, 391.6 MHz at
ff). Neither diode kept 8 % of credited overlap at every corner. The 1.0 um diode lost it at tt, and the
1.2 um diode lost it at ss and ff and still pushed harder than the control at ss. The bias was taken out
again, and kq_ring is as it was.

## Next step
The ring already has its own supply pin (vring on kq_vco), so a regulated ring supply can be added without
touching the cell. A load whose strength does not follow vdd (a replica-biased symmetric load) is the other
way out, and it needs a new cell.

## Run
Oscillator bench at each corner (`signoff sim signoff/keaquad.toml osc --corner tt`, ss, ff) for the first
table and the 1.0 um row, and the scratch deck at tt, ss and ff for the others.

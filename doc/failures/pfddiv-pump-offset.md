# Net charge in lock of the PFD and pump together

## What failed
The first version of `bench/pump.py`, with the transistor PFD driving the pump into the filter at N = 8, gain code 6 and vctrl = 0.55 vdd, read a net charge at zero phase error of -14.7 ps of Icp at tt. Its deck read -19.1 ps at ss and -13.9 ps at ff. The loop must then lock with fb 13 to 17 ps behind the reference, which uses most of the 20 ps lock window. The pump bench (`bench/cp.sp`) read -1.6 to +1.0 ps at tt for the same pump, because its drive has true and complement edges that cross together.

## Cause
At the leading edge the PFD's complement outputs (upb, dnb) fell 16 to 21 ps after up and dn rose (18.7 and 16.4 ps at tt). Each switch of a pair takes its gate from its own input line through a skewed inverter, and those inverters were sized for aligned inputs. With the complement late, both up switches conducted for about 29 ps, so part of the source current went to the dummy node, while both down switches were open for about 37 ps, so the sink node discharged and was refilled from vctrl. A copy of the deck with a 0 V source in series with each switch gave 184 ps of up current against a 201 ps up pulse, and 201 ps of down current.

## Fix
The complement branch of each PFD output stage was made faster at the leading edge:
- the first complement inverter's pull-up (XMPu5, XMPd5) went from 2 to 3 um
- the complement driver's pull-down (XMNu6, XMNd6) went from 1 to 2 um
- the first complement inverter's pull-down (XMNu5, XMNd5) went from 1 to 1.35 um, which sets the trailing edge and trims the remaining charge

The complement now leads up by 5 ps at the leading edge at tt. The bench itself was also changed. The PFD is held in reset through the operating point, because a flop that settled set left charge on the filter's main capacitor, which bled through R into the measured cycle. The charge is averaged over two reference cycles, because at vctrl = 0.6 V at ff the replica buffer settles in an alternating pattern.

| Corner | Net at 0.55 vdd before (ps) | Net at 0.55 vdd after (ps) | At 0.6 V (ps) | At vdd - 0.4 V (ps) | Gain at +10 / -10 ps |
|---|---|---|---|---|---|
| tt | -14.7 | -1.07 | +2.08 | -0.55 | 1.087 / 1.089 |
| ss | -19.1 | +1.92 | +2.25 | +2.00 | 1.095 / 1.098 |
| ff | -13.9 | -2.90 | +3.77 | -2.49 | 1.104 / 1.102 |

In `bench/pfd.sp` the reset pulse grew from 201 to 207 ps at tt, from 253 to 260 ps at ss and from 161 to 166 ps at ff, and errors of +-5 ps still give +5.84 and -5.09 ps of net up time at tt (+5.97 and -4.68 ps at ff).

## Run
`signoff sim bench/blocks.toml pump` at tt, ss and ff before and after the change, and `bench/pfd.sp` at the three corners after it.

## Taken back
The closed loop disagreed with this bench. With the faster complement branch the transistor loop settled
with fb 19 ps from the reference at tt and 20 ps at ff (loop bench, final phase error), so the residual over the
last 20 cycles was 21.5 and 23.4 ps against 20. With the PFD's earlier output stage the same loop settled at
-3.3 ps at tt and locked with an 8.2 ps residual (loop bench at tt on a copy of the cells with the earlier
kq_pfd). The output stage is back to its earlier sizes. The lock row judges the loop itself, so it decides.

We have not found why the pump bench's net charge at zero error and the loop's own offset move in opposite
directions. The two differ in their drive: the loop's fb comes from the divider's flop and its reference from
two bench inverters, where the pump bench drives both inputs through identical inverters, and the loop's
vctrl moves with the pump, where the pump bench holds it. The table above was measured on the faster
stage. The transfer of the PFD as built (earlier stage) is the model bench's pump_gain_frac in the CI run.

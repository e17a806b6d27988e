# Pump static offset in the locked state

## What failed
With up and down both pulsing 150 ps wide at 100 MHz, the net charge a cycle corresponded to -4 to -16 ps of the up current at the typical corner, -9 to -14 ps at the slow corner and +3 to -20 ps at the fast corner over the vctrl window. The lock window is 20 ps, and the target is 5 ps or less at every corner.

## Cause
There were three parts.

- The steering switches only conduct with their gate about 0.3 V from the rail that turns them on, while the PFD's true and complement outputs cross near mid-rail. Both switches of a pair were off for about 30 ps at each edge. The source node of the up side (about 47 fF) and of the down side (about 27 fF) then moved by 20 to 30 mV, and they relax only through the switch, with a time constant longer than the pulse. Most of the charge stored at the leading edge was still on the node at the trailing edge and went to the dummy node instead of vctrl. With an ideal buffer this alone read about -9 ps at every corner, because the up side has the larger node.
- The replica buffer let the dummy node sit up to 8 mV off vctrl. Its output carries the difference of the up and down currents whenever both halves rest on the dummy node, and its gain was only about 50 because the output mirrors ran at other drain voltages than their diodes. The locked charge moves by about 0.8 ps per millivolt of this offset, since the source nodes follow the drain of a switch in triode.
- The current mismatch (+2.5 % at 0.6 V to -0.9 % at the top, typical) adds its share of the 150 ps overlap, up to +5.6 ps at 0.6 V at the fast corner.

## Fix
Each switch gate is now driven by a skewed inverter inside the pump. The PMOS pair's inverters have a strong pull-down and the NMOS pair's a strong pull-up, so each pair closes before it opens. The up source node now moves by less than 10 mV at an edge (typical), against 30 mV before. The down source node still moves by 20 to 50 mV, but it is the smaller node. Both switches of a pair take their drive from the same inverter type, which keeps their pulse width.

The buffer mirrors are cascoded, with bias diodes that leave 0.2 to 0.3 V across the PMOS mirrors and about 0.15 V across the NMOS mirrors, the output branches are scaled by 3, and the input pair is twice as wide. The dummy node now tracks vctrl within 0.5 mV at mid window and within 1.7 mV at the top. At 0.6 V, where the tail is in triode, it is 2.1 mV (typical) and 3.7 mV (fast) off.

The drive in `bench/cp.sp` now uses a smaller output inverter, which gives edges of about 50 ps with true and complement crossing at 0.94 to 1.02 V. The locked charge is integrated with vector operations so that the deck prints no measure lines.

| Corner | static_offset_ps over 0.6 V to vdd - 0.4 V | power_uw |
|---|---|---|
| tt | -1.1 to +1.5 | 291 to 331 |
| ss | -3.6 to -1.7 | 288 to 314 |
| ff | -1.5 to +6.9 | 292 to 354 |

The fast corner at vctrl = 0.6 V is still 1.9 ps over the target. There the current mismatch is +3.8 % and the buffer offset 3.7 mV. A buffer output scaled by 5 brought it to +5.9 ps but moved the slow corner to -4.3 ps, so it was not kept. Removing the rest needs the down current matched to the up current at the actual vctrl, for example by a loop that sets the sink bias from the buffer's output current.

Gain table, currents and mismatch figures are unchanged. The pump takes about 45 uW more than before.

## Run
`bench/cp.sp` at the tt, ss and ff corners, all sections.

# Finishing devices load the opposite ramp

The first duty trim with finishing devices (an nfet and a pfet gated by the output, from the slow node to the node between each starving device and its switch) stopped toggling at tt. After a falling edge the nfet stays on through the next rising ramp, so the rising ramp also charges the internal node and the channel of the starving nfet, about 30 fF with the w=12 l=0.3 device we had, and the node rose at 1.3 mV/ps.

The starving devices now sit at the rails with the input switches next to the slow node, and each finishing device is placed beside its starving device. The switch that is off isolates the other side for the whole ramp. The internal node of the side that turns on starts at its rail, so each ramp gets a fixed head start of a few hundred millivolts from charge sharing, the same at every code.

## Run
`bench/trim.sp` at tt, duty codes 0, 32 and 63.

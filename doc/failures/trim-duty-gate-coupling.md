# Duty trim pull-up held by its own starving device

With the switch at the rail and a wide starving device next to the slow node (pfet w=12 l=0.5), the slow node fell at about 0.5 mV/ps against an expected 2 mV/ps, and the output stopped toggling at mid codes in the tt trim bench. A probe of the device currents showed 12 uA still flowing through the starving pfet while its switch was off.

The source node between switch and starving device follows the slow node down until the device cuts off, and its 30 fF or more of gate-source capacitance then drains into the slow node. We cut the starving pfet to l=0.15 (w=6), moved the pull-down starving nfet to l=0.5, and placed a pfet decoupling gate on vbp so the DAC diode node stays put at each edge.

The rebuild for the slow corner later moved the starving devices back to the rails with small local diodes and dropped the decoupling gate (see "Finishing devices load the opposite ramp").

## Run
`bench/trim.sp` at tt, duty sweep.

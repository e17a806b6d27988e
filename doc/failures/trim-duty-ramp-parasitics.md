# Doubling the starved currents does not speed the duty ramps

As a first try at the slow corner we doubled the fixed leg, the starving pfet and the starving nfet of the first duty trim. The tt trim bench then read 29 to 31 % duty over the whole code range and the ss run still found no edges.

The starving nfet takes its gate from the bias line, where an l=0.5 device gives only about 4 uA/um, so its drain and overlap capacitance dominates the slow node and grows with the current. The ramp rate stayed near 3 mV/ps.

The starving devices are now mirrored from local diodes of w=0.42 l=0.15 that carry 18 uA, about 43 uA/um, so a starving device of w=1.5 carries 60 uA. The pull-down diode is fed from the pull-up diode through a pfet copy. With these two devices and the two finishing devices, and without the decoupling device on vbp, kq_duty has 24 transistors against 21.

## Run
`bench/trim.sp` at tt and ss, duty codes 0, 16, 32, 48 and 63.

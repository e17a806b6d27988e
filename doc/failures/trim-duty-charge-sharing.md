# Charge sharing with rail-side starving devices

Moving the starving devices to the rails and the switches next to the slow node removed the gate coupling, but the tt trim bench then showed the slow node jumping from 1.8 V to 0.94 V the moment the input rose. The node between the starving nfet and the switch sits at ground while the switch is off and is about as large as the slow node, so it takes half the swing at once and the code has little left to act on.

We returned the switches to the rails with short starving devices next to the slow node (see the note on gate coupling), which bounds the inner nodes near the rails and keeps the jump small.

With the small starving devices of the rebuild for the slow corner the head start from charge sharing is a few hundred millivolts and the same at every code, so the starving devices sit at the rails again (see "Finishing devices load the opposite ramp").

## Run
`bench/trim.sp` at tt, duty sweep.

# Duty trim operating point fails at the slow corner

With the DAC unit at w=0.42 l=20, the trim bench stopped at its first operating point at ss (1.71 V, 105 C), with gmin and source stepping both failing and the bias node reading nan. The bias alone and the skew and spine cells alone solved at ss, and the duty cell solved once its units were l=16.

The unit sat on the upper length edge of the kit's model bins, which the slow corner pushes out of range. The unit is now l=18, which solves at tt, ss and ff and gives about 0.15 uA a finger.

The rebuilt DAC uses a unit of l=14, which also solves at all three corners.

## Run
`bench/trim.sp` at the ss corner.

# Duty trim mirrors set the duty spread

In the converter bench's eight mismatch samples at tt the phase chain at code 32 (duty trim, skew trim
and spine) moved the duty by -11 to +6 % from the converter output, and the duty trim's vbn read 0.81 to
1.04 V across its four instances in the eight samples. The local diodes were w=0.42 l=0.15 and the
starving devices l=0.15, so each current ratio carried a threshold sigma of 7 to 23 mV in the kit's
mismatch model, at a high overdrive.

We moved the diodes and the starving devices to l=0.5 with the widths scaled for the same ratios. The
phase outputs then followed the converter outputs within about 1 % plus a fixed offset. The larger drains
on xp and xn give each ramp a larger head start from charge sharing, though, and the trim's range fell to
+2.0 / -5.1 % around code 32 at tt.

To win range back, the pull-down diode now takes twice the fixed current, so the DAC moves it by at most a
third and the step varies less across the codes, the starving nfet is 1.8 times its diode, and a 2 by 2 um
MIM capacitor on the slow node lengthens the pull-down ramp that the code sets. With a 3 by 3 um capacitor
the range at tt grew to +5.1 / -11.2 %, but the output stopped toggling at the top codes at ss. The starving pfet (w=4.8) sets the duty at
code 32 so that the converter bench's phases sit near 50.6 % at tt.

The range around code 32 is now +3.6 / -5.2 % at tt, +4.5 / -8.1 % at ss and +3.0 / -4.5 % at ff, with the
largest step between codes 17 and 47 at 0.17, 0.24 and 0.16 %. This is short of the +-6 % we aimed at,
and the step at ss is above the 0.2 % of the plan.

The later change to a steering DAC (see "Duty DAC kicks the shared bias line") leaves these figures
almost as they were. Code 0, 32 and 63 read 55.20, 51.61 and 46.35 % at tt, 60.27, 55.81 and 47.65 % at ss
and 54.48, 51.43 and 46.88 % at ff, with the largest step between codes 17 and 47 at 0.18, 0.26 and 0.17 %.

## Run
Duty sweep of `bench/trim.sp`, run alone, at tt, ss and ff. `bench/d2s.sp` at tt, eight mismatch samples,
with the phase duty at codes 0, 32 and 63. After the steering change, the same duty sweep from a copy
of its run folder with the new duty cell, at tt, ss and ff.

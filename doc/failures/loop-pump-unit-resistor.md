# Bandwidth outside its limits at the crossings

## What failed
At ss, 1.71 V and 105 C with the resistor and capacitor low, the model bench read 9.12 to 9.77 MHz at the
lock points against the 8 MHz limit, and 4.86 to 5.47 MHz at the credited window's ends. At ff, 1.71 V and
105 C with the passives low it read 8.49 to 8.79 MHz at the lock points (model bench on `bench/crossings.toml`
at commit 86ad4c2, corners ss_rc_low and ff_hot). Phase margin held at 57.0 deg or more. The cold crossings
missed the other limit: at the window's ends the bandwidth fell to 2.17 MHz at ss, 1.71 V and -40 C with the
passives high, and to 2.03 MHz at ff, 1.89 V and -40 C with them high (loopcheck on the same commit's benches,
corners ss_cold and ff_rc_high).

## Cause
The pump's unit current came from the beta multiplier, whose current goes as 1/(mu R^2). The gain code is set
from two fb counts, so it takes out the oscillator gain and nothing else. At the two hot crossings the unit
current read 1.50 to 1.62 times its 5 uA while the filter resistor read 0.90 to 0.92 of its 7.5 kOhm, so the
product that the code never sees (unit, preset spacing and resistor, see the spread table in the loop notes)
stood at 1.46 to 1.57 against 1.02 to 1.03 at tt. At the cold crossings the unit fell to 0.65 at ss and
0.66 at ff with the resistor high, and the product to 0.76 and 0.71. At the CI corners the beta multiplier's current happened
to hold within 2 % while the resistor moved from 0.85 to 1.21 of its value, which spread the bandwidth by
about 1.4 times between ff and ss.

## Fix
The pump unit is now vdd / 2 forced across a res_high_po resistor of the filter's own width by an amplifier
and a PMOS pass device in kq_bias (section Pump reference of the loop notes). Icp R then follows vdd alone,
and the count slope that sets the code reads the presets' spacing, which also follows vdd, so the two cancel.
The same product now reads 0.94 to 1.03 at every corner and crossing, times the 1.08 by which the pump's
unit was then set above the logic's table to centre the bandwidth.

## Run
Model bench at ss_rc_low and ff_hot and loopcheck at ss_cold and ff_rc_high, on commit 86ad4c2 (before) and
7a12796 (after), and `bench/loopspread.py` on each run's folder. The after figures are in the loop notes.

# Monitor reading offset at the slow corner from the complement delay

## What failed
With the split stacks the reading offset was -0.25 deg at tt and ff but -1.17 deg at ss, and the slope rose to 27 mV/deg. An output inverter after each AOI gate made ss worse (60 mV between the legs at zero skew, about -2.2 deg).

## Cause
The complements an and bn came from inverters, while the true inputs went straight to the gates. The XOR then switches on the direct input at two events and on the delayed complement at the other two, so its pulses are 90 deg plus and minus the inverter delay, while the XNOR pulses are both 90 deg. At ss the AOI edges take 150 to 330 ps against pulses of 312 ps, so the short XOR pulse loses more area than the long one gains, and the x leg reads low.

## Fix
The true inputs now pass an always-on transmission gate sized to match the inverter delay (within 20 ps at ss), so both gates see aligned true and complement edges. The output inverters were removed again. The offset is 0.03 deg at tt and 0.38 deg at ss.

## Run
`bench/monblocks.sp` at the ss corner (offset_deg), and a 30 ns deck at zero skew printing the leg input averages.

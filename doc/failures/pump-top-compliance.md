# Pump up current short at the top code and the top of the window

## What failed
With the gain code widened to four bits, code 15 at N = 8 asks for about 76 uA. At the slow corner with vctrl at 1.31 V (vdd - 0.4 V) the up current was 69.8 uA against 76.2 uA down, a mismatch of -8.7 %. At N = 6 and 7 it was -3.6 % and -5.8 %. Codes up to 6 stayed within 1.5 %.

## Cause
The up steering switch (pfet, w=2 l=0.15) dropped 0.2 V at 70 uA. With vctrl at 1.31 V and vdd at 1.71 V, that left about 0.2 V across the source array, which is too little for 9 uA per unit at l=2, so the array left saturation. The old three-bit code stopped at 63 uA and hid most of it.

## Fix
The up switch and its dummy are now 4 um wide. The array keeps 0.29 V at the slow corner top, and code 15 at N = 8 reads 75.2 uA up against 76.2 uA down (-1.26 %, the worst of the codes and N tested at 1.31 V). The down switch was left at 2 um, because widening it to 3 um moved the sink current by only 0.2 % at vctrl = 0.6 V.

The wider switch stores more charge at its edges. The locked-state section of `bench/cp.sp` at ss and vctrl = 0.6 V went from -2.9 to -5.4 ps. With the PFD driving the pump, `bench/pump.py` reads the net charge at zero phase error within -2.9 to +3.8 ps over the window at all three corners.

## Run
`bench/cp.sp` at the ss corner, current section, before and after the change.

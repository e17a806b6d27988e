# Monitor reading offset from the XOR stack order

## What failed
The first chopped reading at the tt corner sat 0.69 deg from the injected skew in both chop states, against 0.35 deg in the monitor budget for the gate asymmetry.

## Cause
Both AOI22 gates put a on the upper nfet and b on the lower one. The mux outputs therefore saw different Miller loads, and the a to b spacing left the mux 3.3 ps short of the I to Q spacing at the rising edge and 1.4 ps long at the falling edge. The gates also answered an a edge and a b edge with different delays, which the chop does not cancel.

## Fix
Every series pair in `kq_xor` is split into two half-width stacks with opposite order, and the PMOS network into two halves with the groups exchanged. a and b now see the same gate and the same load, and the mux output spacing matches the input spacing within 0.4 ps. The tt reading offset fell to -0.25 deg.

## Run
`bench/monblocks.sp` at the tt corner (offset_deg, offset_chop_deg), with a short deck on the mux and gate edges.

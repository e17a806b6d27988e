# XOR duty reading low at the slow corner

## What failed
With b at logic zero the XOR output should carry a and the XNOR output its complement, so that their difference gives the duty of a. With the first clocked-inverter mux, the XOR and XNOR read the duty of a 0.6 % low at tt and 2.1 % low at ss, and 0.2 % high at ff.

## Cause
In duty mode x follows a through the complement inverter and one AOI gate, while xn follows a through the always-on transmission gate and the other AOI gate. The transmission gate (0.42 um nfet and pfet) passed a rising edge more slowly than a falling one and shortened the high time at its output by 1.1 % at tt and 1.5 % at ss. Its slow edges then drove the XNOR gate, which lengthened the high time of xn by 1.0 % at tt and 4.0 % at ss. The x path has two inverting stages whose errors largely cancel, and the xn path has one.

## Fix
The transmission gate's pfet is now three times its nfet (2.52 and 0.84 um), so it passes both edges alike, and the complement inverter is 0.84/1.68 um, so the two AOI gates see sharp edges of about the same slope. The mux drives the larger inputs through a final inverter of 3.36/6.72 um. The XOR's part of the duty reading is now +0.04, -0.17 and +0.25 % at tt, ss and ff.

The larger inputs have a cost that is still open. With them the comparator takes 0.81 to 0.90 ns from its clock to a decision at tt, against 0.50 to 0.57 ns with the old XOR sizes and the new mux, and the monitor bench's decisions near the null no longer resolve within its 0.9 ns. The path from the XOR sizes to the comparator was not isolated. The chopped reading offset is 0.06 deg at tt, against 0.03 deg before.

## Run
`signoff sim bench/blocks.toml muxorder` at tt, ss and ff (duty_read_error_pct less duty_a_error_pct, codes 4 to 7), and a short deck that printed the duty at a, at, an, x and xn. The figures for the old sizes are from that deck with a clocked-inverter mux and a single output inverter, before the bench drove the phases through spine buffers.

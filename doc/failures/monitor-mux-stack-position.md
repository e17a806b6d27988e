# Monitor duty reading set by the mux stack position

## What failed
In duty mode the monitor read the spine duty 2.1, 3.1, 4.2 and 5.2 % low for I, Q, Ib and Qb at tt, in both chop states. The calibration therefore left the duty at 52.1 to 55.0 % across the corners, and the pair Qb to I missed its spacing at ff, because the XOR reading carries the duty difference within a pair.

## Cause
kq_monmux combined the four gated phases in a NAND4 with the nfet of phase k at stack position k. A falling edge through that nfet also discharged the internal nodes between it and the output, so it came later the lower the position, while the rising edge passed one pfet for every phase. The duty at a was 1.2, 2.2, 3.2 and 4.3 % below the input duty at tt. The chop switch sits after the mux, so it cannot remove this error.

## Fix
Each phase now drives its own clocked inverter onto a shared node, and the eight gates (four for a, four for b) are the same circuit. Every phase reaches a or b through the same devices, and each phase input carries the same load. With no gate selected, a small pfet pulls the shared node high, so a and b sit at logic zero in idle and b in duty mode.

A single inverter after the shared node was tried first. It left the duty at a 1.7 % high at tt and 1.9 % at ff but 0.9 % at ss, because the stacked gate and a plain inverter change their ratio of rise to fall differently with the corner. The gate is now followed by a replica, a clocked inverter held on and loaded like the shared node, so the two stacked stages cancel, and two inverters with a fanout of about two drive a and b. With the replica and the larger output stages the monitor draws 0.60 mW at tt while it reads a pair, against 0.33 mW before. Idle it draws 23 nW, with a and b within 0.2 uV of ground.

With the spine buffers driving the mux, the duty at a is 0.05 to 0.09 % below the input for every phase at tt, ss and ff, and the four phases agree within 0.03 %. In the model bench the monitor now reads the duty of I, Q, Ib and Qb within 0.09 % at tt and within 0.16 % at ff in both chop states, and the calibrated duty is 49.90 to 50.03 % at tt and 49.76 % at ff. At ss the readings are -0.37, -0.42 and -0.48 % for I, Q and Ib but -1.11 % for Qb, which leaves Qb at 51.11 %. The bench averages the legs from two periods after the phases start, so it takes in the first Qb pulse, and at ss the first pulse at a is 10 ps shorter than the later ones (about 9 ps more are lost in the XOR, as with the old mux). That start-up error is still open.

## Run
`signoff sim bench/blocks.toml muxorder` at tt, ss and ff (duty_a_error_pct and duty_read_error_pct for codes 4 to 7), and a short deck that printed the duty at every node of the path. The figures for the NAND4 and for the single output inverter are from the same bench before it drove the phases through spine buffers. `signoff sim signoff/keaquad.toml model` at tt, ss and ff gave the monitor's reading errors and the calibrated duty.

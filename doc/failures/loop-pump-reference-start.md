# Slow start of the resistor-referenced pump current

## What failed
The first cuts of the pump reference in kq_bias (a five-transistor amplifier forcing a fraction of vdd across
RCP through a PMOS pass device) missed in three ways, all seen on the block bench `cpref`:
- With 0.6 vdd across RCP and a pass device of w=8 l=2, the pass device sat at the edge of triode at tt
  (1.21 V of gate drive with 0.72 V across it), and the output copy read 1.6 % under the current in RCP.
- With the pass device 64 um wide and vdd / 2 across RCP, the pump current at ss, 1.71 V and -40 C had not
  settled 2.9 us after enable, and vr still sat 97 mV under vref.
- Commit 655772e compensated the loop with 1 pF straight from the pass device's gate to vr and a 1 uA tail.
  The pump current took 1.06 to 2.39 us from enable to 1 % of its final value (2.39 us at ss, -40 C, against
  the 1.5 us that kq_ctrl waits for the bias), and the loop's phase margin was 48.5 deg at ff, 1.71 V, 105 C.
  The model bench read bias_settle_us 1.15 to 1.43 at tt, ss and ff.

## Cause
At enable the gate sits at vdd, where the disable clamp holds it, and vr at 0 V. The amplifier must pull the
gate down by about 1.2 V and then hold it while vr rises by vdd / 2, and both moves charge the Miller
capacitor from the tail current alone. The gate's fall also pulls vr below ground through the capacitor
(-0.30 V at tt). At -40 C and ss the tail is squeezed to 0.17 V and gives less than its share, so the
slew is slowest there.

## Fix
- The pass device and its output copy are w=16 l=2, which keeps the gate's load small, and vdd / 2 leaves the
  pass device 0.85 V or more.
- The Miller capacitor is 0.5 pF with a 10 kOhm zero resistor in series, and the tail carries 2.5 uA.

The pump current now starts in 0.46 to 1.36 us from enable at every corner and crossing, with the loop's
unity gain at 3.5 to 8.3 MHz and 52.3 to 74.4 deg of phase margin. The margin was read from a copy of
kq_bias with the loop broken at XMA1's gate by a 1 GH inductor and driven through 1 F, at the seven corners,
as a scratch deck that is not kept.

## Run
`signoff sim bench/blocks.toml cpref` at tt, ss and ff, and the same deck through a scratch configuration
with the corners of `bench/crossings.toml`. The first two cuts ran on the working tree ahead of commit
655772e, the others at 655772e and 1ae5064.

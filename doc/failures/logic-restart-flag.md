# Sequencer restart flag synthesised as a latch-like load

## What failed
Yosys (`read_slang rtl/kq_ctrl.sv; synth -top kq_ctrl`) warned that the asynchronous load value of
`sequencer.restart` was missing and built an async-load flop for it, although the flag only collects the
restart requests of one clock cycle.

## Cause
The flag is a blocking variable inside the sequencer's `always_ff`, and it was cleared only in the clocked
branch. In the reset branch it kept its old value, so the tool had to hold it through reset.

## Fix
The flag is cleared before the reset test, so it is combinational in both branches. Yosys now reports no
warning and no flop for it (3894 cells after `synth`, against 3901).

## Run
`yosys -p "read_slang rtl/kq_ctrl.sv; synth -top kq_ctrl; stat"` before and after the change.

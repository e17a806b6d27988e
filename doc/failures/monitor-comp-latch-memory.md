# Comparator threshold moved with its last decision

## What failed
With typical models and no mismatch, the first comparator's threshold was 2.39 mV at a 0.75 V input common mode and 4.09 mV at 0.9 V, with its SR latch holding a low decision. A symmetric circuit should sit within microvolts of zero.

## Cause
The regenerating nodes on and op drove the NAND latch directly. Each NAND input is the upper device of a two-stack whose lower device conducts or not with the latch's state, so the two nodes carried different gate loads, set by the previous decision. This is the likely cause, and it was not isolated on the first comparator.

## Fix
An inverter now sits between each side of the latch stage and the NAND latch, so the regenerating nodes see the same load whatever the latch holds. With no mismatch the threshold of the present comparator is within 4 uV at common modes of 0.65, 0.8 and 0.95 V at the tt, ss and ff corners. The inverters went in together with the new latch stage, and they were not tried on the first comparator alone. Within a few nanovolts of the threshold the latch state still settles the tie, which the block bench lists as a decision from both starts.

## Run
`bench/comp.sp` through `bench/blocks.toml` at the tt corner (offset_mv), on the first comparator and on the present one.

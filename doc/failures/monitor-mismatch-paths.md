# Monitor error in mismatch samples set by the mux paths

## What failed
The monitor bench's eight mismatch samples at tt read the I to Q spacing with errors from -3.13 to +4.16 deg at -10 and +10 deg injected, against a limit of 1.5 deg. Each sample kept about the same error at both skews, so the error was an offset of the sample and not a gain error.

## Cause
The calibration trims duty through the monitor before it trims spacing, so that after both searches the spine's rising-edge spacing is wrong by the difference of the two phases' rising-edge delays from the spine to the XOR. In chop low, I reached a through its a gate and the shared a path, and Q reached b through its b gate and the shared b path. The chop swapped only the RC legs, which removes the leg and comparator offsets but leaves any a against b mismatch in the reading. The gate's nfets were 0.84/0.15 um, for which the kit's mismatch formula gives a threshold spread of 24 mV, and a 10 mV shift on either nfet of the stack moved the rising delay by 0.8 to 0.9 ps.

A deck built from the CI run's sample 2 (seed 2) at its final codes measured the path delays of every gate. The rising delay from the spine to the mux output was 335.5 ps for I through a, 345.4 ps for Q through b and 347.5 ps for Q through a, and the gate stage alone spread from 94.9 to 104.1 ps over the six gates measured. The analysis gives an error of +3.7 deg from these delays, against +3.56 and +4.16 deg in the CI run. The same delays show that the a and b paths after the gates differ little next to the gates themselves, so exchanging a and b alone would still have left sample 2 at +2.4 deg.

## Fix
kq_monmux takes chop as an input. With chop high the a gates take the select code plus one and the b gates the code less one, so each pair reaches the XOR with its phases exchanged and a phase in duty mode is read on b with a held at logic zero. The XOR is symmetric, so its output and the logic's decision inversion are unchanged. In the mean of the two chop states the paths after the gates cancel, together with any a against b mismatch in the XOR, and each phase's error is the mean over its a gate and its b gate.

The gates' nfets, the replica's nfets and the idle gate loads are now 1.68/0.3 um, which takes the threshold spread that the kit's mismatch formula gives from 24 to 7 mV for each device. The longer nfets slowed the replica's pull-up more than the gate's, which left the rise at a 27 ps later than the fall at tt, so the replica pfets are 2.2 um instead of 1.95 um. Rise less fall at a is then +2.6, -2.3 and +1.2 ps at tt, ss and ff, against +0.9, -1.7 and +2.4 ps before.

Each phase input now loads the spine with 11.9 fF, against 6.5 fF before (large-signal charge on a 50 ps edge at tt). The path from the spine to a is 411 ps at tt, against 339 ps before. The monitor draws 0.68 mW at tt while it reads a pair, against 0.60 mW before, and 30 nW idle against 24 nW. In the block bench the leg difference is 21.8 mV/deg against 21.1 mV/deg before, and the chopped reading offset is 0.085 deg against 0.067 deg.

## Result
The eight samples at tt now read -1.38 to +0.76 deg at -10 and +10 deg, with a standard deviation of 0.64 deg over the 16 values against 1.95 deg in the CI run. The kit draws each device's mismatch in netlist order, and the mux has more devices than before, so a sample of the same seed is a different draw for every block after the mux and the samples cannot be compared one by one.

| Sample | Before, -10 / +10 deg | After, -10 / +10 deg | Mean of both edges after |
|---|---|---|---|
| 1 | -2.07 / -1.57 | +0.37 / +0.35 | -0.05 / -0.28 |
| 2 | +3.56 / +4.16 | -0.11 / +0.24 | +0.41 / +0.50 |
| 3 | -0.49 / -1.34 | +0.76 / +0.72 | +0.34 / +0.52 |
| 4 | +0.20 / +0.12 | +0.55 / -0.28 | -0.79 / -1.06 |
| 5 | -1.27 / -1.24 | +0.06 / +0.03 | -0.68 / -0.58 |
| 6 | -2.47 / -3.13 | +0.35 / -0.02 | -0.37 / -0.30 |
| 7 | +0.60 / +0.08 | -0.78 / -1.38 | -0.69 / -0.75 |
| 8 | +1.46 / +1.05 | -1.06 / -1.00 | -1.57 / -1.39 |

Two parts of the error remain. The nominal tt corner reads -0.54, -0.59 and -0.86 deg at -10, 0 and +10 deg, against -0.05, -0.19 and -0.47 deg before. Both chop searches now end one code higher (90, 65 and 37 against 89, 64 and 36), while the chopped offset in the block bench moved by only 0.02 deg, so the nulls lie close to a code boundary and a small shift moved all three by a step (0.42 deg). The loaded code lies up to one code above the null through the logic's rounding, as before. In sample 7 at +10 deg the duty of Q at the spine is 0.37 % below that of I at the loaded codes, which moves the rising-edge spacing 0.63 deg away from the mean of both edges. A deck built from that sample's monitor deck gave a difference of 0.26 % at skew code 64 and 0.37 % at code 7, so about a third of it comes from the skew trim's unequal rising and falling steps and the rest was left by the duty search.

At ss the nominal corner reads -0.12, -0.02 and -0.73 deg at -10, 0 and +10 deg (-0.19, -0.43 and -0.70 deg before), and the largest trim step is 0.630 deg (0.671 deg before). At ff it reads -0.11, -0.48 and -0.23 deg (-0.15, -0.51 and +0.13 deg before), with a largest step of 0.320 deg (0.298 deg before). The chop-low errors of the other three pairs at ss spread wider than before (+1.31, -0.84 and -1.85 deg for Q to Ib, Ib to Qb and Qb to I, against +0.44, -0.02 and -0.51 deg), while at tt they are within 0.03 deg of the earlier figures. A deck built from the ss monitor deck ran each pair for 30 ns at code 64 in chop low and averaged x less xn over 16 periods from 10 ns. The four pairs then read 0.24, 0.10, 0.16 and 0.17 deg above their spacing, so the mux and XOR read the pairs alike once settled, and the wider spread comes from the bench's short runs or from the trims of the other phases. The path from the spine to a is 530 ps at ss against 452 ps before, which moves more of the first edges into the bench's averaging window, but that was not tested.

## Run
A deck built from the CI run's monitor decks of samples 2 and 6 at their final codes gave the gate delays, and one built from sample 7 of the new run gave its duty at two codes. The 30 ns pair runs at ss used the ss monitor deck of the new run. A stage deck at tt, ss and ff gave the rise and fall of every mux stage and set the replica pfet width, and a deck with a ramp on one phase input gave the input charge. `signoff sim bench/blocks.toml muxorder` was run at tt, ss and ff with the new mux, and `signoff sim bench/blocks.toml monblocks --corner tt` with the earlier mux and the new one. `signoff sim signoff/keaquad.toml monitor --corner tt -j 4` gave the nominal corner and the eight samples, and the same bench with `--samples 0 -j 1` gave ss and ff.

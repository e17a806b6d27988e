# Crossings

The specification's ranges allow four corners beyond tt, ss and ff, and each block's shortest bench runs once
at each of them outside CI before the corners count as closed. The corners are in `bench/crossings.toml`
(which includes `signoff/keaquad.toml`), `bench/crossings_ring.toml` (which includes `signoff/kq_ring.toml`)
and `bench/crossings_blocks.toml` (which includes `bench/blocks.toml`), so no CI configuration runs them.

| Corner | Process | vdd (V) | Temperature (C) | Resistor and capacitor |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot | ff | 1.71 | 105 | low |
| ss_rc_low | ss | 1.71 | 105 | low |
| ff_rc_high | ff | 1.89 | -40 | high |

Each run is one bench at one corner, for example
`signoff sim bench/crossings.toml monitor --corner ss_cold --samples 0 -j 1 --out build/runs/monitor_ss_cold`.
The monitor bench runs without its mismatch samples. The block benches have no rows, so the table gives
their own figures and whether their own checks passed.

## Results

The commits 0e332d4, c2da31c and 51f2d25 hold the same blocks, block benches and oscillator bench. c2da31c
differs from the other two in the monitor bench alone, and no monitor run in the table was made on it.

| Block | Bench | Crossing | Figures | Row | Run |
|---|---|---|---|---|---|
| kq_ring | ring | ss_cold | top 1303.5 MHz | ring_top met | 0e332d4, build/runs/ring_ss_cold |
| kq_ring | ring | ff_hot | top 1457.4 MHz | ring_top met | 0e332d4, build/runs/ring_ff_hot |
| kq_ring | ring | ss_rc_low | top 1116.5 MHz | ring_top met | 0e332d4, build/runs/ring_ss_rc_low |
| kq_ring | ring | ff_rc_high | top 2047.1 MHz | ring_top met | 0e332d4, build/runs/ring_ff_rc_high |
| kq_ring, kq_d2s, kq_tap | osc | ss_cold | covered 260.9 to 1236.4 MHz, smallest overlap 9.93 %, 255.4 MHz at vss | range_low, range_high, band_overlap, ring_at_vss met | 0e332d4, build/runs/osc_ss_cold |
| kq_ring, kq_d2s, kq_tap | osc | ff_hot | covered 353.2 to 1389.0 MHz, smallest overlap 13.28 %, 316.3 MHz at vss | all four met | 0e332d4, build/runs/osc_ff_hot |
| kq_ring, kq_d2s, kq_tap | osc | ss_rc_low | covered 250.5 to 1051.0 MHz, smallest overlap 29.48 %, 222.9 MHz at vss | all four met | 0e332d4, build/runs/osc_ss_rc_low |
| kq_ring, kq_d2s, kq_tap | osc | ff_rc_high | covered 426.8 to 1967.5 MHz, **smallest overlap 4.85 % (bands 0 and 1)**, 398.6 MHz at vss | **band_overlap missed**, the other three met | 0e332d4, build/runs/osc_ff_rc_high |
| kq_duty to kq_comp | monitor | ss_cold | **error +3.390, +0.909, +0.376 deg** at -10, 0, +10 deg; step 0.477 deg; legs at 0.556 V | **monitor_error missed**, trim_step met | 86ad4c2, build/runs/monitor_ss_cold |
| kq_duty to kq_comp | monitor | ff_hot | error -0.223, -0.394, -0.735 deg; step 0.339 deg | monitor_error, trim_step met | 0e332d4, build/runs/monitor_ff_hot |
| kq_duty to kq_comp | monitor | ss_rc_low | error +0.212, +0.000, +0.171 deg; step 0.531 deg | monitor_error, trim_step met | 0e332d4, build/runs/monitor_ss_rc_low |
| kq_duty to kq_comp | monitor | ff_rc_high | error +0.290, -0.104, +0.025 deg; step 0.432 deg; Qb-I pair 2.51 deg | monitor_error, trim_step met | 0e332d4, build/runs/monitor_ff_rc_high |
| kq_pfd | pfd | ss_cold | reset pulse 278 ps, net +5.61 / -5.08 ps for +-5 ps, no activity with en low | none, own checks pass | 0e332d4, build/runs/pfd_ss_cold |
| kq_pfd | pfd | ff_hot | reset pulse 194 ps, net +5.99 / -5.21 ps for +-5 ps, no activity with en low | none, own checks pass | 0e332d4, build/runs/pfd_ff_hot |
| kq_pfd | pfd | ss_rc_low | reset pulse 253 ps, net +5.35 / -5.50 ps for +-5 ps, no activity with en low | none, own checks pass | 0e332d4, build/runs/pfd_ss_rc_low |
| kq_pfd | pfd | ff_rc_high | reset pulse 161 ps, net +5.97 / -4.82 ps for +-5 ps, no activity with en low | none, own checks pass | 0e332d4, build/runs/pfd_ff_rc_high |
| kq_div | div | ss_cold | /6, /7, /8 at 2300 and 600 MHz, reset and recovery correct; clock to fb 374 ps | none, own checks pass | 0e332d4, build/runs/div_ss_cold |
| kq_div | div | ff_hot | as ss_cold; clock to fb 277 ps | none, own checks pass | 51f2d25, build/runs/div_ff_hot |
| kq_div | div | ss_rc_low | as ss_cold; clock to fb 381 ps | none, own checks pass | 51f2d25, build/runs/div_ss_rc_low |
| kq_div | div | ff_rc_high | as ss_cold; clock to fb 228 ps | none, own checks pass | 51f2d25, build/runs/div_ff_rc_high |
| kq_monmux, kq_xor, kq_rcleg, kq_comp | monblocks | ss_cold | decisions correct in both chop states, offset 0.24 deg, 20.1 mV/deg, **clock to out 3413 to 3828 ps** | none, own checks pass | 0e332d4, build/runs/monblocks_ss_cold |
| kq_monmux, kq_xor, kq_rcleg, kq_comp | monblocks | ff_hot | decisions correct, offset -0.005 deg, 20.3 mV/deg, clock to out 319 to 384 ps | none, own checks pass | 51f2d25, build/runs/monblocks_ff_hot |
| kq_monmux, kq_xor, kq_rcleg, kq_comp | monblocks | ss_rc_low | decisions correct, offset -0.052 deg, 25.1 mV/deg, clock to out 443 to 538 ps | none, own checks pass | 51f2d25, build/runs/monblocks_ss_rc_low |
| kq_monmux, kq_xor, kq_rcleg, kq_comp | monblocks | ff_rc_high | decisions correct, offset -0.169 deg, 21.9 mV/deg, clock to out 252 to 309 ps | none, own checks pass | 51f2d25, build/runs/monblocks_ff_rc_high |
| kq_spine, kq_monmux, kq_xor | muxorder | ss_cold | every pair in order, pair reading -0.23 to +0.97 deg at 80 to 100 deg, duty reading +1.92 to +1.95 % | none, own checks pass | 0e332d4, build/runs/muxorder_ss_cold |
| kq_spine, kq_monmux, kq_xor | muxorder | ff_hot | pair reading -0.06 to +0.07 deg, duty reading -1.01 to -0.96 % | none, own checks pass | c2da31c, build/runs/muxorder_ff_hot |
| kq_spine, kq_monmux, kq_xor | muxorder | ss_rc_low | pair reading -0.42 to +0.40 deg, duty reading -0.23 to -0.19 % | none, own checks pass | c2da31c, build/runs/muxorder_ss_rc_low |
| kq_spine, kq_monmux, kq_xor | muxorder | ff_rc_high | pair reading -0.01 to +0.02 deg, duty reading +0.29 to +0.30 % | none, own checks pass | c2da31c, build/runs/muxorder_ff_rc_high |
| kq_rcleg, kq_comp | comp | ss_cold | leg 61.5 ns, **55 of 78 bisection runs past 0.9 ns, 2 unresolved at 0.65 V** | none, **own checks fail** | c2da31c, build/runs/comp_ss_cold |
| kq_rcleg, kq_comp | comp | ff_hot | leg 40.5 ns, decision 302 to 708 ps, none past 0.9 ns | none, own checks pass | 51f2d25, build/runs/comp_ff_hot |
| kq_rcleg, kq_comp | comp | ss_rc_low | leg 39.8 ns, decision 409 to 1312 ps, 16 past 0.9 ns, none unresolved | none, own checks pass | 51f2d25, build/runs/comp_ss_rc_low |
| kq_rcleg, kq_comp | comp | ff_rc_high | leg 63.2 ns, decision 237 to 861 ps, none past 0.9 ns | none, own checks pass | 51f2d25, build/runs/comp_ff_rc_high |

The oscillator bench at ss_cold gave the same 9.93 % as its run on 57ec9a7. The crossing runs of the model,
ring-and-trim and trim benches, and of the bias, cp, pump and d2s block benches, go with the changes to
`kq_bias`, `kq_cp`, `kq_d2s` and `kq_duty` that are in progress and are not in this table.

## What missed

Three blocks missed at a crossing, and each has a failure note.

- The monitor reads 3.39 deg off at -10 deg at ss_cold (the note “Monitor reads up to 3.4 deg off at ss and
  -40 C”). The duty trim at code 32 leaves the spine phases at 57.8 %, where the XOR reads 2.1 to 2.2 deg of
  spacing that is not there. The calibration trims duty first, but at ss_cold the duty trim swallows the
  clock from code 56 up and falls from 50.5 % at code 44 to 22.1 % at code 52, so a monitor bench that trims
  duty first (tried on c2da31c, build/runs/monitor_ss_cold_dutyfirst) stopped on a dead phase at code 63.
  With every duty code at 44 (a scratch run) the error was still +1.69 deg at 0 deg, because near that code
  the duty trim multiplies a duty difference by about ten and the rising and falling edges part. The duty
  trim needs the fix of W7 at this crossing as well. The legs sit at 0.55 V whatever the duty, against 0.75
  to 0.78 V at the other crossings, because the XOR does not complete its 310 ps pulses at -40 C.
- The comparator needs 3.4 to 3.8 ns from its clock with about 44 mV at ss_cold, and its block bench fails
  there (the note “Comparator slow at ss and -40 C”), because the low-threshold input pair has almost no
  overdrive at a 0.6 V common mode at -40 C.
- Bands 0 and 1 overlap by 4.85 % at ff_rc_high, against 10.42 % at ff (the note “Fastest bands overlap
  4.85 % at ff with the capacitor high”), because the high MIM capacitance makes the step between the two
  fastest bands 18.8 % in place of 12.8 %. The ring core is resized when it is drawn.

At ff_rc_high the monitor met its row, but the Qb-I pair read 2.51 deg off at zero skew, against 0.18 deg
or less for the other pairs. At the centre codes its mean spacing was already 1.03 deg short of 90 deg while
the other pairs were within 0.09 deg, so the four add to 358.8 deg and I's edges still move from cycle to
cycle in the reading window. This was not looked into further.

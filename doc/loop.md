# Loop design and bring-up

## Loop

The loop is a type-II charge-pump PLL with a passive R-C-C3 filter. We hold the loop constant
Icp Kvco / N at 2500 A Hz/V, which with the filter below puts the crossover near 2.9 MHz, the closed-loop
bandwidth near 4.6 MHz and the phase margin near 64 deg with half a reference period and 1 ns of delay in the
loop. The equations are in `bench/loopdesign.py`.

| Part | Value |
|---|---|
| R (res_high_po) | 7.5 kOhm |
| C, C3 (cap_mim_m3_1) | 40 pF, 1.2 pF |
| Pump unit | N x 5 uA, gain codes 0 to 7 from 0.63 to 1.57 of it, steps of 15 % or less |
| Oscillator gain near 800 MHz, tt | 414 to 464 MHz/V (oscillator and loop benches) |

The pump current scales with N, and the gain code takes out the oscillator's gain at the chosen band and
corner. The loop bench picks the code the way the sequencer will: the code whose measured Icp times the
measured Kvco over N lies nearest the target on a log scale. At tt it picks code 4 (42.4 uA) for a Kvco of
464 MHz/V, which is 0.98 of the target.

The plan's filter values were kept. The measured gain at tt sits inside the range that the gain code covers,
so the filter needs no change for the first loop. At ff the gain near 800 MHz falls to about 235 MHz/V at the
bottom of the window, which needs about 85 uA and is beyond code 7 (62.7 uA). The model bench must show what
that does to the bandwidth before the corners close.

## Loop bench

`bench/loop.py` runs at each corner and works in this order:
- a binary search of the band with vctrl parked at the middle preset by `kq_vhold`, ring, converters and
  taps on transistors, as the sequencer will do it
- the oscillator gain from two runs at the presets 0.2 V below and above the middle
- the pump current of every gain code from two operating points (up alone, dn alone)
- the operating point of the bias, pump, hold and filter with vctrl at the preset, whose bias voltages are
  the node sets of the whole core's operating point
- a 40 ns pre-run of the whole core with the PFD disabled, which places the divider's edges
- the whole transistor loop at N = 8 for 100 reference cycles, with vctrl and the filter's main node preset to
  the Kvco estimate for 800 MHz, the reference placed 1 ns ahead of the second fb edge after 15 ns, and the PFD enabled
  between the first fb edge and the first reference edge

The reference comes from a pulse source with 60 ps edges through two kit inverters. Every code pin is tied to
a rail through 1 kOhm. The monitor is present and idle (comparator clock low).

Lock follows the plan's definition: the divided output within 20 ps of the reference for the last 20
reference cycles, and the output frequency within 0.1 % of 800 MHz over the same cycles. The bench prints
lock, lock time, residual phase error, output frequency, vctrl in lock, power, the four untrimmed rising-edge
spacings and duties, and its CPU time.

## Bring-up

The loop was first closed with every block behavioural (an XSPICE PFD and divider, a current-source pump, a
phase-integrator oscillator) to check the filter, the start sequence and the lock measurement. The PFD
enable fault in `doc/failures/loop-pfd-enable.md` was found there. The transistor PFD, pump, filter and bias
then replaced their stand-ins with the oscillator and divider still behavioural, and that loop settled from
0.58 ns in about 0.2 us at tt. The ring, converters, taps, divider, trims, spine buffers and monitor then went
in together, because each had passed its own block bench. No behavioural block is kept, since no bench uses
one.

# XOR pulses narrowed at ss and -40 C

## What failed
At the crossing ss_cold (ss, 1.71 V, -40 C, resistor and capacitor high) the monitor bench missed
`monitor_error` with +3.39 deg at -10 deg (the note “Monitor reads up to 3.4 deg off at ss and -40 C”). The
XOR and XNOR outputs peaked at 1.55 to 1.6 V and the legs settled at 0.55 V, against about half the supply at
the other corners, where the comparator has almost no overdrive (the note “Comparator slow at ss and -40 C”).

## Cause
The AOI pfets are twice the nfets, which at ss and -40 C leaves each output rising in about 180 ps and
falling in about 100 ps, so every pulse comes out about 70 ps narrow. The narrowing cancels between the XOR
and XNOR while every pulse completes, but with 55 to 58 % duty on the spine the XNOR's short pulse
(185 to 250 ps) does not complete, and a duty error reads as spacing. A scratch deck of the spine, mux, XOR,
legs and comparator read within 0.05 deg with the spine near 50 % duty for every XOR size tried, so the
untrimmed duty is the larger part of the error.

## Attempts
Each was run on a copy of the tree at 231c8ca (the duty trim and the pump reference were not in it), with
`signoff sim bench/crossings.toml monitor --corner ss_cold --samples 0`:
1. A comparator with a PMOS input pair and an NMOS latch: it decided in time from 0.55 to 0.95 V, but the
   errors stayed +3.39, +0.91 and +0.15 deg, and with the kit's mismatch its threshold lay beyond +-40 mV
   in 11 of 12 seeds at tt (the NMOS-input comparator: -12.3 to +6.8 mV), against about 18 mV that the
   chopped duty search holds. Not taken.
2. Every XOR device twice as wide: +2.27, +0.39 and +0.15 deg, legs at 0.62 V.
3. AOI pfets four times the nfets, inputs and transmission gates three times as wide: +2.25, -0.01 and
   -0.14 deg, legs at 0.82 V, and every row at tt, ss and ff still met in the monitor bench. The larger gate
   loads the mux outputs, so the duty reading moved by -0.40, -0.18 and -0.55 % at tt, ss and ff, and the
   model bench's `duty_calibrated` came to 50.80 to 50.92 % at ss, 0.08 % inside its limit, and the monitor
   draws 1.06 mW against 0.68 mW while it reads. Not taken.

## Fix
None yet. The duty trim that passed every code at ss_cold was taken back (the note “Two-sided duty trim too
coarse for the monitor in mismatch”). A mux output stage sized for a larger XOR, and a
comparator input stage that keeps both overdrive and matching at 0.55 V (a complementary pair), are the next
steps. The miss stands in `signoff/pending` with its figures.

# Control logic

`kq_ctrl` (rtl/kq_ctrl.sv) runs on the 100 MHz reference and takes the divided clock fb as a second clock. It
brings the loop up from reset, picks the band and the pump gain code, declares lock, watches the reference,
and trims duty and spacing against the skew monitor. Software sees it through a small register block.

## Start-up sequence

After reset the enable bit is set, so the sequence starts on its own at N = 8. A write of N during the bias
wait only changes N. A later write restarts the sequence from the band search.

| Step | Outputs | Time (reference cycles of 10 ns) |
|---|---|---|
| Bias wait | bias_en high, hold high at the middle preset, PFD off, divider in reset | 150 |
| Park | divider released, hold at the middle preset | 50 |
| Band trial (4) | band under trial, fb counted over 32 cycles | 20 settle (not before the first), 32 count, about 6 read back |
| Gain counts | low preset, then high preset, each parked and counted | 2 x (150 + 64 + about 6) |
| Band step (at most once) | band one step toward the target, both counts again | 2 x (150 + 64 + about 6) |
| Gain code pick | one code a cycle | 16 |
| Release | hold low, then pfd_en high one cycle later | 2 |
| Lock | running difference unchanged over four windows of 64 cycles | 256 or more |
| Calibration | eight searches, see below | about 2450 |

The PFD enable is gated by hold inside the logic, so the pump never runs while vctrl is parked. The 50-cycle
park before the band search covers the 0.45 us that vctrl needs to come near the middle preset, which is
enough for a 32-cycle count with a resolution of 3 %. A gain count needs vctrl much closer to its preset, and
the hold path (4.97 kOhm into the filter) settles with a time constant of about 0.35 us in the model, so each
gain park lasts 1.5 us.

### Band search

The search is a binary search from band 8, one bit a trial, where a higher band is slower. A trial that
counts more than 32 fb edges in 32 reference cycles keeps its bit. After four trials the band whose count
was nearest 32 is taken, so band 0 is only reached through the band step below.

fb is never sampled by the reference clock. A gate level from the reference domain crosses into the fb
domain through two flops, a counter there counts fb edges while the gate is high, and a valid flag crosses
back through two flops once the gate has fallen. The count is read only after the valid flag has been seen
low and then high within the same trial. If fb does not answer within 24 cycles the trial reads 0, which
means slow.

### Gain code

Two counts over 64 cycles at the low and high presets give Kvco. The hold block bench puts them at 0.796
and 1.183 V at tt, 0.388 V apart. The target count of 64 must lie between them. Where it does not, the band is stepped once toward it
(up when the low count is above 64, down when the high count is below 64) and both counts are taken again.

The code is the one whose product of pump units (times 64), count difference and N lies nearest 7941. This
is Icp Kvco / N = 40 uA x 500 MHz/V / 8 with Icp = N x 5 uA x units and the presets 0.388 V apart. The pump
units are a named table in the RTL (`pump_units_x64`), typed from the pump block bench at tt and N = 8: 0.63
at code 0, 0.99 at code 6 and 1.92 at code 15.

Note that the preset spacing scales with vdd, so the Kvco read from the counts is 5 % high at 1.71 V and 5 %
low at 1.89 V. One count of resolution is 6 to 10 % at a count difference of 10 to 16.

## Lock and loss of lock

A free-running Gray counter in the fb domain is sampled on the falling reference edge through two flops. In
lock the fb edges sit within a few picoseconds of the rising reference edge, so this sample never falls on an
fb edge, and the difference between the fb and reference counts is exactly constant. Lock is declared when
that difference has not changed for 256 cycles. Any steady frequency error above 1/256 (0.39 %) moves it by at
least one cycle within that time, so it is never declared locked. The difference at that moment is kept.

Loss of lock is a departure of two cycles from the kept difference. It sets the loss-of-lock flag (sticky)
and restarts the sequence from the park before the band search. A loop that does not lock within 4096 cycles
also restarts from there.

## Reference watchdog

A 5-bit Gray counter on the reference is sampled in the fb domain. Four fb cycles in a row without a change
mean that the reference has stopped. The watchdog then forces locked and pfd_en low directly, because the
reference-domain flops are frozen, and toggles an event flag. It lets go after eight fb cycles with recent
reference edges. When the reference returns, the event reaches the reference domain, sets the
reference-lost flag (sticky) and restarts the sequence from the band search.

The counter wraps in 32 reference cycles, so it is read correctly for any fb above 3.1 MHz. The slowest band
with vctrl at vss gives at least 100 MHz at the ring, 12.5 MHz at fb.

## Calibration

Calibration starts after the first lock of each sequence. It runs eight searches, each on one pair of the
monitor, with the trim named below.

| Search | Monitor (m3 m2 m1 m0) | Reading | Trim | Code rises when the reading is |
|---|---|---|---|---|
| 0 to 3 | 0 1 k | duty of I, Q, Ib, Qb | duty code k | low |
| 4 | 0 0 00 | I to Q | skew of Q | low |
| 5 | 0 0 01 | Q to Ib | skew of Ib | low |
| 6 | 0 0 10 | Ib to Qb | skew of Qb | low |
| 7 | 0 0 11 | Qb to I | skew of Qb | high |

I keeps its skew code at 64. Qb is set to the mean of searches 6 and 7.

Each search is a binary search for the last code whose reading asks for a higher code. It starts from one
below code 0 and one above the top code, so the first trial is the centre code and the search tests code 0
when every decision points down. It runs first with chop low over the whole range, then with chop high and
the decision inverted over a window of 8 codes (skew) or 4 codes (duty) each way around the first result.
The loaded code is the rounded mean of the two results. When both chop states point beyond the same end
code, the search sets its out-of-range bit and calibration fail. After the last search the monitor is
parked on the idle pair (m3 = 1).

Each decision waits for the legs to absorb the code step made before it. With the slow-corner time
constant of 66 ns the wait is 6.6 cycles times ln(10 x step), rounded up. A new pair waits 6 time constants
and the first trial after a chop toggle at least 2.3.

| Code step before the decision | 1 | 2 | 3, 4 | 5 to 8 | 9 to 16 | 17 to 32 | 33 to 64 | new pair | chop toggle |
|---|---|---|---|---|---|---|---|---|---|
| Wait (cycles) | 16 | 20 | 25 | 29 | 34 | 39 | 43 | 40 | 16 |

The comparator is clocked by a two-cycle `cmp_clk` pulse, and its output passes two flops, so every
decision adds three cycles to its wait.

## Registers

Addresses 1 to 10 can be written only while manual override is set. Any write that arrives during a search
is held and lands when that search ends (STATUS bit 6 shows it). A write of CTRL with enable and override
set restarts the sequence from the band search, except a start-calibration write with an unchanged N after
calibration, which reruns only the calibration.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [1:0] N select (N - 6, 3 reads as 2), [2] start calibration (reads 0), [3] manual override, [4] enable | N = 8, enable 1 |
| 1 | BAND | [3:0] band, [7:4] gain code | 8, 6 |
| 2 to 5 | DUTY0 to DUTY3 | [5:0] duty code of I, Q, Ib, Qb | 32 |
| 6 to 9 | SKEW0 to SKEW3 | [6:0] skew code of I, Q, Ib, Qb | 64 |
| 10 | MON | [3:0] m3 to m0, [4] chop, [5] one comparator decision (write 1), [8] last decision | 1000, 0 |
| 11 | STATUS | [0] locked, [1] loss of lock, [2] reference lost, [3] band done, [4] calibration done, [5] calibration fail, [6] write pending, [15:8] out of range of searches 0 to 7 | 0 |
| 12 | COUNT | [7:0] last fb count, [15:8] the count before it | 0 |

STATUS bits 1 and 2 are cleared by writing 1 to them. Other addresses read 0.

## Testbench

`bench/logic.py` runs the logic around the real-number models (model/, wrapper `kq_core_model`) in Icarus
and Verilator, and a reset test in Icarus. The models read the parameter sets typed into
`tests/cases/model_params_{tt,ss,ff}.txt`, and the trim cases read a copy of the typical set with one phase
moved beyond the trim range. The script prints `failures`, `checks` and `reset_unknown_outputs`, and each
failing check by name. `make model` runs the same script and fails on any failure.

Verilator runs every case. Icarus needs about 20 s for each 35 us of loop, so it runs the cold starts at
tt with N = 8, ss with N = 6 and ff with N = 7, the skew beyond code 0, the lost reference and every case
of the count bench. Verilator is built with seed 1.

| Case | Bench | What must hold |
|---|---|---|
| cold start at N = 6, 7, 8 with each parameter set | loop | lock and calibration done within 40 us, spacing 90 +- 2.5 deg and duty 50 +- 1 % on the model's phases, monitor idle, lock held, no pump while held, fb below 200 MHz in every search at N = 6 |
| the same runs against the parameter file | loop | chosen band covers N x 100 MHz in the vctrl window, gain code within one count of the exact gain, vctrl at lock between the gain presets |
| N written during calibration and after lock | loop | write held to the end of the search, restart, lock and calibration at the new N |
| skew beyond each end of the trim, duty beyond its trim | loop | calibration fail and the search's out-of-range bit |
| reference stopped for 2 us with vctrl at vss | loop | locked and pfd_en low while stopped, reference-lost flag, relock and calibration within 40 us |
| fb at 0.97, 1.00 and 1.03 of the reference | count | band count 31, 32, 33 |
| fb 20 ps and 0 ps after the reference | count | count 32, lock held |
| steady errors of 0.5 % and 1.25 % from three start phases | count | never locked for more than 160 cycles |
| oscillator gains of 250, 500, 900 MHz/V at N = 8, 400 at N = 7, 375 at N = 6 | count | gain code from the counts read, and within one code of the exact gain |
| target outside the two gain counts | count | band stepped once toward it and both counts taken again |
| fb at 12.5 MHz and at 200 MHz with the reference running | count | reference-lost flag stays clear |
| manual override | count | register writes reach the outputs, one comparator decision is read back |

## Results

The figures below come from one run of `signoff sim signoff/keaquad.toml logic` on the parameter sets in
tests/cases, with the models in model/. It made 203 checks (65 in Icarus, 138 in Verilator) with no failure,
and the reset test found no unknown output. Both simulators gave the same times wherever both ran. The run
took 255 s on one core.

| Parameter set, N | Band, gain code | Lock (us) | Lock and calibration (us) | Icp Kvco / N against target |
|---|---|---|---|---|
| tt, 6 | 9, 11 | 11.19 | 35.64 | +0.4 % |
| tt, 7 | 6, 8 | 11.43 | 35.88 | -1.3 % |
| tt, 8 | 5, 7 | 11.32 | 35.77 | -1.7 % |
| ss, 6 | 4, 9 | 11.19 | 35.64 | +10.9 % |
| ss, 7 | 2, 6 | 11.45 | 35.90 | +7.8 % |
| ss, 8 | 1, 4 | 11.43 | 35.88 | +5.1 % |
| ff, 6 | 15, 12 | 11.49 | 35.94 | -10.2 % |
| ff, 7 | 13, 13 | 11.29 | 35.74 | +6.9 % |
| ff, 8 | 10, 11 | 11.36 | 35.81 | +5.9 % |

The loop constant uses the secant of the chosen band between the two presets and the pump current of the
chosen code, both from the parameter file. Two runs miss the 10 % that the gain code aims at: ss with N = 6
(+10.9 %), where the presets are 0.367 V apart against the 0.388 V that the logic assumes, and ff with N = 6
(-10.2 %), where the count difference is only 12.5 and one count is 8 %. The model bench judges the
bandwidth that results.

After calibration the four spacings measured on the model's phases lie between 89.79 and 90.18 deg and the
duties between 49.82 and 49.97 %. The parameter sets give the monitor no reading error and no comparator
offset yet, so these figures show the search and its step times, not the monitor's accuracy.

Other cases:
- N written during calibration: the write was held (STATUS 0x0049), the restart came 1.69 us later at the
  end of the search, and N = 6 was locked and calibrated 34.2 us after the restart.
- N written after lock: hold rose within three cycles, and N = 8 was done 34.1 us after the write.
- Reference stopped for 2 us: the PFD was held and lock cleared 65 ns after the last reference edge (fb at
  100 MHz), the reference-lost flag was set, and lock and calibration were done 34.1 us after the reference
  returned, from vctrl at vss.
- Skew beyond code 0 and beyond code 127 and duty beyond code 0 each raised calibration fail with the
  out-of-range bit of their search.

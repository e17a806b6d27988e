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
| Calibration | eight searches, see below | about 2630 |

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

Every restart (loss of lock, a returned reference, a write of N, a lock time-out) loads the trim codes of the
last completed calibration before the band search, or the centre codes (duty 32, skew 64) when no calibration
has completed since reset. A second register set keeps those codes and is written when the last search of a
calibration ends, whether or not it failed. A search cut short by a restart therefore leaves no trial code on
the outputs while the loop locks again, and the searches already finished in that calibration are dropped as
well. Codes written under manual override are also replaced by the kept set at the next restart.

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

The codes hold the duty and spacing at the temperature and supply where the calibration ran. When the die
temperature then moves to either end of its range, the duty leaves the specification's 49 to 51 %, because
the untrimmed chain's duty moves by several percent over temperature, and a drift loses no lock, so nothing
trims again (the design review, Z1). Software must rerun calibration after the temperature has moved: CTRL
written with enable and start calibration set, override clear and N unchanged (0x14 + N - 6). The phases
move while the searches run, since the trial codes are on the trims.

| Search | Monitor (m3 m2 m1 m0) | Reading | Trim | Code rises when the reading is |
|---|---|---|---|---|
| 0 to 3 | 0 1 k | duty of I, Q, Ib, Qb | duty code k | low |
| 4 | 0 0 00 | I to Q | skew of Q | low |
| 5 | 0 0 01 | Q to Ib | skew of Ib | low |
| 6 | 0 0 10 | Ib to Qb | skew of Qb | low |
| 7 | 0 0 11 | Qb to I | skew of Qb | high |

I keeps its skew code at 64. Qb is set to the mean of searches 6 and 7.

Each search is a binary search for the last code whose reading asks for a higher code, and it runs in two
passes. The first pass runs with chop low over the whole range. It starts from one below code 0 and one above
the top code, so the first trial is the centre code and code 0 is tested when every decision points down.

The second pass runs with chop high and the decision inverted, and it is one-sided. Its first decision is
taken at the first pass's result (code 0 when that pass ran past code 0) right after the chop toggle's wait,
and it picks the side. Steps of 8, 4, 2 and 1 codes then search that side, so the second pass reaches up to
15 codes from its start, for duty and skew alike. The loaded code is the rounded mean of the two results.

The two passes null at minus and plus the comparator offset, so they differ by twice it. The offset before
the chop stays under 1 deg (about 20 mV), which is 10 skew codes at ff and N = 6 and 6 duty codes, so the
15-code reach holds it with margin. In the 16 mV offset case below the passes differ by 6 to 7 duty codes and
3 to 4 skew codes.

A pass whose result lies beyond an end code (code 0 asking for a lower code, or the top code for a higher
one) takes one more decision at that end code, in the same chop state, after a one-code wait. When that decision
still points outward, the search sets its out-of-range bit and calibration fail. A pass whose last decision
at an end code points inward needs no repeat, so a trim whose answer is an end code passes. A comparator
stuck at either level drives the first pass past one end and points outward again there, so it raises
calibration fail in every search. A search that fails still loads its mean code and calibration goes on to
the last search. After the last search the monitor is parked on the idle pair (m3 = 1).

Note that a null closer to an end code than the comparator offset (about 0.1 code at tt) can fall beyond it
in one chop state and then fails like a trim out of range.

Each decision waits for the legs to absorb the code step made before it. With the slow-corner time
constant of 66 ns the wait is 6.6 cycles times ln(10 x step), rounded up. A new pair waits 6 time constants,
the first trial after a chop toggle at least 2.3, and the repeat at an end code 2.3 as after a one-code step.

| Code step before the decision | 0 or 1 | 2 | 3, 4 | 5 to 8 | 9 to 16 | 17 to 32 | 33 to 64 | new pair | chop toggle |
|---|---|---|---|---|---|---|---|---|---|
| Wait (cycles) | 16 | 20 | 25 | 29 | 34 | 39 | 43 | 40 | 16 |

The comparator is clocked by a two-cycle `cmp_clk` pulse, and its output passes two flops, so every
decision adds three cycles to its wait. A duty search takes 6 or 7 decisions in its first pass and up to 5
in its second, a skew search 7 or 8 and up to 5. Calibration takes about 26.3 us from lock, of which the
waits are about 23 us and the three cycles a decision about 3 us.

## Registers

Addresses 1 to 10 can be written only while manual override is set. Any write that arrives during a search
is held and lands when that search ends (STATUS bit 6 shows it). A write of CTRL with override set enters
manual override, and one with enable clear stops the sequence. Any other write of CTRL after the bias wait
restarts the sequence from the band search, except a start-calibration write with an unchanged N after
calibration, with override already clear, which reruns only the calibration.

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
`tests/cases/model_params_{tt,ss,ff}.txt`. The monitor and trim cases read a copy of the typical set that the
script writes into its run folder with one change:

- beyond a trim: one phase moved 3 deg (skew) or 2 % (duty) past the trim's reach,
- offset: the comparator offset `comp_offset_v` set to +16 or -16 mV, which the chop cancels,
- nulls by the end codes: Ib's duty and Q's phase set so that the monitor's chopped null lies 0.3 code inside
  an end code, which is then the nearest code. Q gets I's duty and duty-reading errors, so both get the same
  duty code and Q's falling edges read like its rising edges. One set holds a duty null at code 0 and a skew
  null at code 127, the other a duty null at code 63 and a skew null at code 0.

The stuck comparator is set in the testbench, which then drives the logic's `cmp` input at a fixed level
from reset instead of the monitor model's output. The script prints `failures`, `checks` and
`reset_unknown_outputs`, and each failing check by name. `make model` runs the same script and fails on any
failure.

Verilator runs every case. A loop case costs Icarus about 10 to 30 s of CPU against 1.4 to 4.4 s in
Verilator (`signoff sim` at 956f119), so Icarus runs the cold starts at tt with N = 8, ss with N = 6 and ff
with N = 7, the skew beyond code 0, the three lost-reference cases, both stuck comparators, the +16 mV
offset, both null sets and every case of the count bench. Verilator is built with seed 1. Both of its
testbenches are built in one folder, so that the count bench reuses the runtime objects of the loop bench.
The loop testbench's own C++ is compiled at -O2, which runs its cases about a fifth faster than make's -Os,
and the count testbench's at -O0, because its cases take well under a second in all.

The script runs the builds and simulations of both simulators side by side, at most four processes at once,
because the sign-off counts the bench as one core. The builds start first, then the cases that lock twice
(stopped reference, N written), then the others. The checks are judged once every run has ended, in the
order of the case list, so the printed failures and figures do not depend on which run ended first. Any
error (a missing tool, a build or run that fails, crashes, runs past 600 s or prints a line that cannot be
parsed) kills the running processes with everything they started and fails the bench.

The loop testbench sets the filter model's two steps through parameters of `kq_core_model`. With the pump
off the filter steps every 1 ns in Icarus and every 200 ps in Verilator, and while the pump drives every
100 ps in both. The model's own steps are 100 ps and 10 ps, and the model and loop benches keep them. Each
step wakes the oscillator model, so with the model's steps a cold start made over 100 filter steps in each
reference cycle and took 49 s in Icarus. With a 1 ns step Verilator ran vctrl out of the supply range in the
cold start at tt and N = 6, so it takes 200 ps. The testbench's phase watchers wait for `cal_done`, so they
do not wake on every output edge before the phases are measured.

We compared the shorter runs with runs at the model's own steps on the former parameter sets (commit 4af20e5
against the bench of e246370, every case in both simulators). Every check and every code came out the same.
Spacings moved by at most 0.0023 deg, duties by 0.0007 % and vctrl at lock by 10 uV. In Icarus the relock
after a stopped reference came one reference cycle earlier (36.179 against 36.189 us), because the
oscillator follows the emptied vctrl at the next filter step, which is now up to 1 ns later.

| Case | Bench | What must hold |
|---|---|---|
| cold start at N = 6, 7, 8 with each parameter set | loop | lock and calibration done within 40 us, spacing 90 +- 2.5 deg and duty 50 +- 1 % on the model's phases, monitor idle, lock held, no pump while held, fb below 200 MHz in every search at N = 6 |
| the same runs against the parameter file | loop | chosen band covers N x 100 MHz in the vctrl window, gain code within one count of the exact gain, vctrl at lock between the gain presets |
| N written during calibration and after lock | loop | write held to the end of the search, restart, lock and calibration at the new N |
| skew beyond each end of the trim, duty beyond its trim | loop | calibration fail and the search's out-of-range bit |
| reference stopped for 2 us with vctrl at vss | loop | locked and pfd_en low while stopped, reference-lost flag, relock and calibration within 40 us |
| reference stopped for 2 us, 1.5 us into the third duty search of the first calibration | loop | a trial code on the outputs at the stop, centre codes on every trim from the restart to lock, calibration done without fail within 40 us |
| the same, 1.5 us into the third spacing search of a rerun after a completed calibration | loop | the completed calibration's codes on every trim from the restart to lock, otherwise as above |
| comparator stuck at 0 and at 1 from reset | loop | calibration done with calibration fail and the out-of-range bits of all eight searches |
| comparator offset of +16 and -16 mV at tt, N = 8 | loop | the cold start's checks, and every duty and skew code within one code of the cold start without the offset |
| nulls 0.3 code inside each end code of duty and skew | loop | the cold start's checks, and the trim's code at its end code or the next one inside |
| fb at 0.97, 1.00 and 1.03 of the reference | count | band count 31, 32, 33 |
| fb 20 ps and 0 ps after the reference | count | count 32, lock held |
| steady errors of 0.5 % and 1.25 % from three start phases | count | never locked for more than 160 cycles |
| oscillator gains of 250, 500, 900 MHz/V at N = 8, 400 at N = 7, 375 at N = 6 | count | gain code from the counts read, and within one code of the exact gain |
| target outside the two gain counts | count | band stepped once toward it and both counts taken again |
| fb at 12.5 MHz and at 200 MHz with the reference running | count | reference-lost flag stays clear |
| manual override | count | register writes reach the outputs, one comparator decision is read back |

## Results

The figures below come from `signoff sim signoff/keaquad.toml logic` at commit 465cd70, on the parameter
sets in tests/cases, which are the model bench files of the CI run of ef2370f. It made 292 checks (105 in
Icarus, 187 in Verilator) with no failure, and the reset test found no unknown output. With these sets both
simulators gave the same times wherever both ran.

| Parameter set, N | Band, gain code | Lock (us) | Lock and calibration (us) | Icp Kvco / N against target |
|---|---|---|---|---|
| tt, 6 | 8, 8 | 11.43 | 37.68 | +1.3 % |
| tt, 7 | 6, 6 | 11.38 | 37.63 | +0.9 % |
| tt, 8 | 4, 4 | 11.51 | 37.76 | +0.6 % |
| ss, 6 | 3, 5 | 11.40 | 37.53 | +8.0 % |
| ss, 7 | 2, 4 | 11.34 | 37.47 | +10.1 % |
| ss, 8 | 1, 1 | 11.39 | 37.52 | -0.8 % |
| ff, 6 | 15, 10 | 11.40 | 37.65 | -6.6 % |
| ff, 7 | 12, 8 | 11.39 | 37.64 | -8.3 % |
| ff, 8 | 10, 8 | 11.35 | 37.60 | +1.4 % |

The loop constant uses the secant of the chosen band between the two presets and the pump current of the
chosen code, both from the parameter file. Every chosen code lies within one count of the exact gain. The
run at ss with N = 7 misses the 10 % that the gain code aims at (+10.1 %), because the presets scale with vdd
and one count is 6 to 10 % of the count difference. With the former sets the worst was ss with N = 8
(band 1, code 3, +13.7 %). The model bench judges the bandwidth that results.

After calibration the spacings measured on the model's phases lie between 89.56 and 90.42 deg and the duties
between 49.55 and 50.73 % over the twelve cold starts. The parameter sets carry the monitor's measured reading
errors, which the chop does not cancel, so these figures include them.

Other cases:
- N written during calibration: the write was held (STATUS 0x0049), the restart came 2.05 us later at the
  end of the search, and N = 6 was locked and calibrated 36.15 us after the restart.
- N written after lock: hold rose within three cycles, and N = 8 was done 36.17 us after the write.
- Reference stopped for 2 us: the PFD was held and lock cleared 64 ns after the last reference edge (fb at
  100 MHz), the reference-lost flag was set, and lock and calibration were done 36.179 us after the
  reference returned, from vctrl at vss.
- Reference stopped during a search: the trial codes at the stop were Ib's duty code 22 (third duty search)
  and Qb's skew code 72 (third spacing search of a rerun). From the restart to lock (9.98 us) every trim
  held the centre codes and the first calibration's codes (duty 24, skew 64, 65, 66, 65), and calibration
  was done without fail 36.235 us after the restart.
- Comparator stuck at 0 and at 1: calibration fail with all eight out-of-range bits (STATUS 0xff39), done
  40.24 and 39.86 us after reset.
- Comparator offset of +16 and -16 mV: the two passes of each search lay 6 to 7 duty codes and 3 to 4 skew
  codes apart, and every code was within one code of the cold start at tt and N = 8 (duty 24, skew 65, 66,
  65), with no calibration fail.
- Nulls 0.3 code inside the end codes: duty codes 1 and 63 for the nulls by codes 0 and 63, skew codes 1
  and 127 for the nulls by codes 0 and 127, with no calibration fail.
- Skew beyond code 0 and beyond code 127 and duty beyond code 0 each raised calibration fail with the
  out-of-range bit of their search.

## Bench time

The architecture gives the bench 6 minutes of CPU. The planted logic fault (the first pass of every search
starts at code 0) reruns it, and each run below with the fault applied failed the two stuck-comparator checks
in both simulators, 4 failures in 292 checks. CPU is user and system time of the whole `signoff sim` command,
with Icarus and Verilator as the bench prints them. The machine carried 6 to 8 other simulations during our
runs.

| Run | Commit | Parameter sets | CPU (min) | Icarus (s) | Verilator (s) | Checks, failures |
|---|---|---|---|---|---|---|
| CI run | ef2370f | 80bc745 | 12.8 | 593, wall | 172, wall | 292, 0 |
| signoff sim | c8083d1 | 80bc745 | 6.1 | 199 | 164 | 292, 0 |
| make model | e246370 | 80bc745 | 4.6 | 167 | 109 | 292, 0 |
| signoff sim, beside a second bench run | e246370 | 80bc745 | 6.4 | 202 | 181 | 292, 0 |
| signoff sim, beside the fault run below | 465cd70 | ef2370f | 4.8 | 146 | 137 | 292, 0 |
| signoff sim, alone | 09ea71e | ef2370f | 6.0 | 187 | 172 | 292, 0 |
| signoff sim with the fault, beside make model | 3093fc7 with the bench of c8083d1 | 80bc745 | 5.8 | 159 | 188 | 292, 4 |
| signoff sim with the fault | 465cd70 | ef2370f | 4.8 | 152 | 132 | 292, 4 |

At c8083d1 only Icarus had the longer filter steps. The bench files of 465cd70 and 09ea71e are the same, so
the two runs differ by the load alone, by a quarter. The bench therefore keeps little margin to 6 minutes on
a loaded machine.

Up to 7a6fb6d the bench ran one build or simulation at a time, so its wall time was its CPU time: 5.3
minutes in the CI run of f5c6e36, and 4.7 minutes for the fault's rerun, which the sign-off makes alone
after the spec part. Since 956f119 both simulators run side by side in up to four processes, with the
Verilator builds cut as the note “Logic bench wall time” describes. The runs below were made with the
parameter sets of ef2370f. Load is the machine's one-minute load average at the start and the end of a run,
and CPU is that of the whole command, or of the bench alone where the sign-off ran it on the patched copy.

| Run | Commit | Load | Wall (min) | CPU (min) | Icarus CPU (s) | Verilator CPU (s) | Checks, failures |
|---|---|---|---|---|---|---|---|
| signoff sim | 7a6fb6d | 2 to 4 | 4.7 | 4.7 | 137 | 144 | 292, 0 |
| signoff sim | 7a6fb6d | 9 to 5 | 5.3 | 5.3 | 183 | 130 | 292, 0 |
| signoff sim | 956f119 | 5 to 8 | 1.5 | 4.9 | 172 | 117 | 292, 0 |
| signoff run, only faults, with the fault | 956f119 | 6 to 9 | 1.3 | 4.9 | 175 | 120 | 292, 4 |
| make model | 956f119 | 8 | 1.3 | 5.2 | 169 | 140 | 292, 0 |

The runs without the fault printed the same figures as the run at 465cd70 (Results above), and the run with
the fault failed the two stuck-comparator checks in both simulators. A development run of the side-by-side bench before the
loop bench's -O2 build took 6.7 minutes of CPU at a load of 5 rising to 10, so the CPU time still moves by
up to a half with the machine's load.

Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each fault
below was shown with a failing case, and the plan was changed for it without easing any limit. A second
reading of the plan added five more cases (S1 to S5). The first closed loop was then read as a review (F1 to
F7), and the revised plan once more (P1 to P5). The logic, models and corners were read next (T1 to T9), and
the plan revised for them once more (V1 to V4). The bench time, comparison and calibration work was read next (W1 to W7, two of them from crossing runs), and one reviewer worked cases through the plan revised for them (X1 to X5). The crossing runs made for W1 to W7 found five more (Y1 to Y5), and the CI run of this step a sixth (Y6). A reading of the documents against runs found Z1. A test marked *not built* does not exist yet and stands in
``signoff/pending``. Where a row is still missed, its figures are in ``signoff/pending`` and the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The logic ran on the reference alone and sampled fb at 100 MHz, which aliases. At N = 8 a trial band
       at 776 MHz read 1 edge a window instead of 31, and in lock the count never reached 64.
     - high
     - fb is a second clock of ``kq_ctrl``. A counter in the fb domain is gated by a synchronised start and
       stop toggle and read back by handshake. The flow declares both clocks and the crossing.
     - Logic bench with fb at 0.97, 1.00 and 1.03 of the reference (31, 32, 33), lock with fb 20 ps and 0 ps
       from the reference (logic bench). Slack of both domains in the flow (*not built*).
   * - R2
     - Trimming I-Q, Q-Ib and Ib-Qb left Qb-I with three times the monitor's common error, 86.4 deg against
       87.5.
     - high
     - Each spacing search runs in both chop states and loads the mean code. Qb is trimmed against Ib and
       against I and set to the mean. Row ``spacing_calibrated`` holds the calibrated spacings in the model.
     - Monitor bench error in each chop state and chopped, model bench calibrated spacings. ``make bist``
       (*not built*).
   * - R3
     - With switched-capacitor bands Kvco scales with the band frequency, so N x 5 uA left the crossover
       proportional to N. The bandwidth spread 2.25 to 11.2 MHz against 2.5 to 8.
     - high
     - The pump current scales with N and with a gain code (4 bits since P4) set from two fb counts at the
       low and high presets, so Icp Kvco / N holds within 10 %. The filter is centred at 2.9 MHz crossover.
     - ``kq_cp`` has the N select and gain code. The loop bench measures Kvco and the pump current at the
       corner and picks the code as the logic will. Model bench bandwidth and margin at every corner and N,
       logic bench code choice for known oscillator gains.
   * - R4
     - A 6-bit skew trim of 0.35 deg at tt reached only +-7.7 deg at ff, so +10 deg read 7.7 deg. A 6-step
       search never tested code 0.
     - high
     - ``kq_skew`` has 7 bits of about 0.30 deg at tt, ``kq_duty`` 6 bits. End codes are tested before
       calibration fail is raised.
     - Trim bench step and range at each corner (``bench/trim.sp``). Monitor bench at -12, -10, +10 and
       +12 deg (``make bist``, *not built*). Monitor bench at -10, 0 and +10 deg at every corner, logic bench
       cases beyond each end of the skew and duty trims.
   * - R5
     - With no PFD enable the pump drove 20 uA into the hold divider during the band search, moving vctrl by
       0.2 V, so every band within 25 % read the same count.
     - high
     - ``kq_pfd`` has an enable and is held in reset whenever vhold is asserted.
     - PFD bench shows no up or dn activity with en low (``bench/pfd.sp``). Model run of the band search
       with the hold divider's measured resistance and the pump held off (logic bench).
   * - R6
     - A lost reference froze the logic with lock set, and the pump drove vctrl out of its window in 0.3 us.
     - high
     - A watchdog clocked by fb clears lock, sets a sticky reference-lost bit and holds the PFD in reset
       after four fb cycles without a reference edge.
     - Logic bench stops the reference for 2 us and checks flags and relock in ``bench/logic/kq_count_tb.sv`` and
       ``kq_loop_tb.sv``. See S3 for the ring's part.
   * - R7
     - The budget paired the slow corner's ring noise with the typical loop, 9.5 to 10.3 ps against 10.
     - medium
     - Every jitter line is taken with each corner's own loop. The ring needs about -93 dBc/Hz at 1 MHz
       from 800 MHz at the slow corner.
     - Model bench jitter by source at every corner (*not built*).
   * - R8
     - The XOR average is the mean of rising and falling spacings, so a 0.4 % duty difference in a pair moves
       the reading by 0.72 deg.
     - medium
     - Spacing is defined at rising edges and duty is trimmed first through the same monitor.
     - Monitor bench known-answer case with 0.4 % duty difference (``duty_shift_deg``).
   * - R9
     - One monitor reading was budgeted, not a sweep. CI came to 36 to 52 minutes on 8 cores.
     - high
     - Legs start from ``.ic`` values, step times are graded, CI reads three skews a corner and ``make bist``
       keeps the full sweep. The loop is budgeted at 25 minutes a corner and measured.
     - The CI log prints the time of every bench, and the README records the loop's CPU time per corner.
   * - S1
     - No row held the duty that the monitor-driven calibration leaves. A 9 mV comparator offset (0.25 %)
       and a 12 ps mux rise-fall difference (1 %) put all four phases about 1.3 % from 50 %.
     - high
     - The duty search runs in both chop states and loads the mean code. The monitor's duty-reading error is
       measured at each corner and in mismatch and applied in the model's calibration, and a row holds the
       calibrated duty to 49 to 51 %.
     - Monitor duty-reading error in both chop states, measured by the model bench, and row
       ``duty_calibrated`` from the model's calibration.
   * - S2
     - A loop pinned at the top of the pump's range at 790 MHz counts 63 or 64 in a 64-cycle window, so lock
       stays set while the phase slips a cycle every 80 reference cycles.
     - high
     - The lock detector keeps a running difference of fb and reference cycles from the moment of lock and
       declares loss of lock when it moves by more than one.
     - Logic bench cases with steady 0.5 % and 1.25 % frequency errors, each from three start phases.
   * - S3
     - After a lost reference dn pulled vctrl below the ring's threshold before four fb cycles, the ring
       stopped, and with it fb and the watchdog.
     - high
     - ``kq_ring`` has an always-on tail path beside the triode tail, so it oscillates with vctrl at vss.
     - Oscillator bench figure ``vss_freq_mhz`` at every corner (339, 208 and 534 MHz at tt, ss and ff), held
       by the project's row ``ring_at_vss``. The logic bench stops the reference with the ring at its
       measured vss frequency.
   * - S4
     - A 4.5 ps delay difference between the XOR inputs doubles on Qb-I when the last pair is taken in the
       opposite order, 87.4 deg against 87.5.
     - medium
     - With chop low ``kq_monmux`` puts the earlier phase on a and the later on b for all four pairs, Qb on a
       and I on b for the last. With chop high it exchanges a and b, so the chopped reading cancels an a
       against b delay difference. Each pair's error is measured in both chop states and used in the model.
     - ``bench/muxorder.sp`` (``make blocks``) drives the four phases at 80, 85, 95 and 100 deg spacing and
       reads each select code's lag from a to b, 79.9, 84.9, 95.0 and 100.2 deg at tt, so Qb is on a and I on b
       for the last pair, at tt, ss and ff. Monitor bench ``pair_error_deg`` of each pair in
       each chop state, which the model bench measures too and the model applies pair by pair.
   * - S5
     - Bandwidth was checked with Kvco from the middle third of the vctrl window only. A top band reaching
       800 MHz at 1.3 V with 35 % less gain gives 2.1 MHz against 2.5.
     - medium
     - Bandwidth and margin are computed with Kvco across the whole window credited to coverage, with the
       gain code that the start-up measurement would pick.
     - Model bench bandwidth and margin at both ends of the credited window at N = 6, 7 and 8.
   * - F1
     - The transistor loop took 36.6 to 45.3 minutes a corner and CI 46 minutes on 8 cores with no model,
       ring-and-trim or monitor bench yet.
     - high
     - A 0.2 ns step from a corrected preset, the idle monitor parked on its idle pair, 60 reference cycles
       after the step, and a profile of the loop deck (``rusage all``) before anything was cut. At ss the loop
       deck once ran past 77 minutes in a pseudo-transient operating point, so the pre-runs and the loop run
       now solve one identical operating point.
     - CPU time of every loop run (``loop_run_min``, ``cpu_min``) and the CI log's bench times and core
       minutes. The profile is in the notes “Loop design and bring-up”.
   * - F2
     - Lock at ss missed by 2.1 ps after 100 cycles, still settling from a 2.6 % preset frequency error.
     - high
     - The preset is corrected from whole-core pre-runs (P3).
     - Row ``lock`` at every corner, loop bench.
   * - F3
     - Kvco was a chord between four vctrl points, which hid a gain of 235 MHz/V at the bottom of the window
       at ff against 365 MHz/V at its middle.
     - medium
     - The oscillator bench samples nine points in every band that reaches 600 to 800 MHz, and credits only
       the part of a band where the local gain is within 0.7 to 1.4 of the secant between the gain presets.
       Range and overlap are judged on that window. The narrower always-on tail keeps the overlap above 8 %
       there at every corner.
     - Oscillator bench figures at every corner, ``tests/test_waves.py`` (credited window), model bench
       bandwidth and margin at both ends of the window.
   * - F4
     - The ring moved 633 to 845 MHz per volt of vdd against a Kvco of 414 to 464 MHz/V.
     - medium
     - A supply-independent gate bias for the always-on tail was tried and taken out again, because it lost
       the band overlap (the failure note “Ring frequency follows the supply”). The pushing is printed beside Kvco.
     - Oscillator bench ``pushing_mhz_per_v`` at every corner. Still above Kvco at tt and ff, listed in
       ``signoff/pending``.
   * - F5
     - Nothing showed the PFD and pump through zero phase error.
     - medium
     - ``bench/pump.py`` measures the net pump charge of the transistor PFD and pump at 0, +-5, +-10 and
       +-20 ps.
     - Model bench ``pump_gain_frac`` at -10 and +10 ps at every corner (1.09 to 1.10 in the model bench's
       development runs, no dead zone), ``make blocks`` bench ``pump``.
   * - F6
     - Edge measurement was written in two modules, and the ring, converter and tap wiring in two benches.
     - low
     - ``bench/waves.py`` is the one measurement module. ``ip/kq_vco.spice`` holds the ring, converters and
       taps, and every bench instantiates it.
     - ``tests/test_waves.py``.
   * - F7
     - ``make loop CORNER=tt`` ended with an error after a good lock, because ``model_error_pct`` was not
       printed.
     - medium
     - The loop bench prints every figure of its rows, ``model_error_pct`` included.
     - ``make loop CORNER=tt`` from a fresh clone. Its exit status follows the rows lock_typical, lock, power
       and model_agreement at tt.
   * - P1
     - The monitor's waits were graded the wrong way, so the first bits decided before the legs had settled.
     - high
     - Each wait is the legs' time constant at ss times ln(10 x the preceding step), with the second chop
       state searching 8 skew codes or 4 duty codes each way around the first.
     - Logic bench cold starts at every parameter set and N. Model bench ``settle_us``,
       ``spacing_calibrated_deg`` and ``duty_calibrated_pct``.
   * - P2
     - A 1 ns step could not settle within 30 minutes of transistor loop.
     - high
     - A 0.2 ns step. ``model_agreement`` always comes from a whole-transistor run.
     - Loop bench ``initial_error_ns`` (the bench fails more than 10 % from 0.2 ns), rows ``lock`` and
       ``model_agreement``.
   * - P3
     - A preset 0.3 % off frequency swamped the step response.
     - high
     - Whole-core pre-runs with the PFD held off correct vctrl until the divided clock is within 0.01 %.
     - Loop bench ``preset_offset_ppm`` (the bench fails above 100 ppm).
   * - P4
     - The gain code could not hold the bandwidth over the whole window at ff, and N = 6 at ff needed 1.82
       pump units against 1.57.
     - high
     - The pump has a 4-bit gain code from 0.63 to 1.92 units in steps of 9 % or less. The band is stepped
       once when the target count is outside the two gain counts.
     - ``make blocks`` bench ``cp``, model bench bandwidth and margin at both ends of the credited window at
       N = 6, 7 and 8, logic bench band-step case.
   * - P5
     - A lock detector that looked at two windows accepted a loop slipping at 1.25 %.
     - medium
     - Lock when the running fb-minus-reference count has not changed for 256 reference cycles, loss of lock
       at a departure of two.
     - Logic bench cases at 0.5 % and 1.25 %, each from three start phases.
   * - T1
     - signoff starts runs in the order of the rows, and the loop rows stood last, so the three loop benches
       began 36 to 42 minutes into the sign-off with most cores idle at the end. With the rows reordered the
       loop benches took 44 to 52 minutes, because each ran block runs beside its deck on one counted core.
     - high
     - The locked rows list the closed loop first. The loop bench runs its ngspice processes one after
       another, but for the model's block runs, which go beside its one pre-run for about 4 minutes.
     - Bench times and core minutes in the CI log (``bench/bench_times.py``), ``loop.wall_min`` and
       ``loop.cpu_min``. The loop bench is still over its budget at tt and ff (``loop_cpu`` in
       ``signoff/pending``).
   * - T2
     - The loop deck ran 60 reference cycles (0.63 us) while the lock window was met from 80 to 260 ns.
     - medium
     - The model runs the same step first. The transistor run's first look is at the model's lock time read
       in a band widened by the model's 20 % agreement limit, no earlier than 0.3 us, and the run goes on
       five reference cycles at a time in pipe mode until the transistors' last 20 edges are within 20 ps, up
       to 0.8 us. A look costs about 30 ms, so no margin is added. KLU and device bypass were measured on
       the loop deck and left off (``solver_settings`` in ``signoff/pending``).
     - Loop bench ``run_us``, ``first_stop_us``, ``model_lock_us``, ``loop_run_min`` at every corner (0.336,
       0.337 and 0.536 us in the CI run of f5c6e36). Tests of the look schedule and of pipe-mode runs on
       small decks.
   * - T3
     - Overshoot and 10 % settling of a 0.2 ns step read the static phase offset and the residual wobble, so
       the comparison read 104, 23 and 154 % while the two responses differed by 3 to 5 % of the step.
     - high
     - The model error is the largest of the rms share, the crossing-time difference and the fitted pump
       factor (V1), each response about its own settled phase over the first 0.3 us
       (``bench/stepresponse.py``).
     - Known answers in ``tests/test_stepresponse.py``. Row ``model_agreement`` at every corner.
   * - T4
     - The transistor loop settled at -5.6 ps at tt while the model headed for about +3 ps.
     - medium
     - The model's pump offset comes from the PFD and pump driven as the loop drives them: fb from the
       divider, the reference through the loop's driver, at the lock point. Both settled phases are printed.
     - Loop bench ``settled_phase_ps`` and ``model_settled_phase_ps`` (-6.41 and -7.87 ps at tt in a
       development run). The lone transfer still crosses zero at +6.7 to +10.5 ps (``pump_static_offset`` in
       ``signoff/pending``).
   * - T5
     - With the comparator stuck at 1, calibration ended with cal_done and no cal_fail, leaving spacings of 66
       to 114 deg at tt.
     - high
     - A pass that ends beyond an end code decides that code once more in the same chop state, and cal_fail
       with the search's status bit stands only if it still points outward.
     - Logic bench ``comparator_stuck_0`` and ``comparator_stuck_1`` in Icarus and Verilator, every search's
       status bit set.
   * - T6
     - The reference stopped during the third spacing search left a trial code (skew_ib = 72) on the outputs
       for 24 us, through lock.
     - medium
     - A kept register set holds the last completed calibration's codes (centre codes after reset), and every
       restart loads it before the band search.
     - Logic bench ``reference_stop_duty`` and ``reference_stop_spacing``, every trim code checked each cycle
       from the restart to lock.
   * - T7
     - The loop bench loaded the model bench's modules through importlib, and each of them imported the loop
       bench for its ngspice runner. The monitor bench and the model's monitor extraction shared one file.
     - low
     - ``bench/spice.py`` holds the ngspice runner, the deck helpers, the bench error and the bench's exit,
       and every bench imports it. The loop bench imports the model bench, never the reverse. The monitor
       chain, the monitor bench and the model's monitor extraction are three modules.
     - ``grep import bench/*.py`` (no import of ``loop`` outside the loop bench and its tests), ``duplicates``
       on the tree.
   * - T8
     - At 580 to 610 ns of the tt loop run vctrl dipped 0.3 mV and fb moved from -5.0 to +2.4 ps.
     - low
     - Not found. No source or idle monitor node moves there, and a 1 ps ``minbreak`` took out a 49 fs step at
       a reference corner but not the dip. The loop runs now end at 0.336 us at tt and ss, before it
       (``loop_tt_end_event`` in ``signoff/pending``, the failure note “Event at the end of the tt loop run”).
     - The tt loop waveform, vctrl in 10 ns windows over the lock window (development runs).
   * - T9
     - The extracted ring, the planted faults, the jitter budget and the flow would take CI to 80 to 95
       minutes.
     - high
     - Shorter runs in every bench: the loop's run length (T2) and one pre-run placed by a loaded oscillator
       run, the monitor's readings at the codes around each null from solved node sets, KLU and shorter runs
       in the ring-and-trim bench, device bypass and a shorter start in the oscillator sweeps, fewer PFD and
       pump errors and bands in the model bench, and a coarser filter step in the logic bench.
     - Bench times and core minutes in the CI log: 43.3 minutes and 272.5 core minutes in the CI run of
       f5c6e36, against 68.2 and 363.2 in that of ef2370f. The loop at tt and ff, the model and the monitor
       at tt and ff are still over the plan's table (``loop_cpu``, ``model_cpu``, ``monitor_cpu``).
   * - V1
     - A model 20 % off in loop gain passed T3's two figures, and the rms share grew with the run length.
     - high
     - A fixed window from the step to 0.3 us, each response about its own settled phase, and a third figure
       max(g, 1/g) - 1 for the pump factor g that best fits the transistor response in 17 model runs.
     - ``tests/test_stepresponse.py``: gain 0.75 and 1.25 with +-3 ps of offset read 31 to 35 %, 0.9 and 1.1
       read 12 % at most, identical responses read 0, a response that never falls below 10 % fails.
   * - V2
     - A run sized from the model's lock time alone cut ff short, because the transistors' undershoot
       crossed the 20 ps band and the model's did not.
     - high
     - The model sets the first look only, and the run goes on five reference cycles at a time until the
       transistors hold lock, up to 0.8 us.
     - Loop bench at ff: the looks at 0.336 to 0.486 us miss and the run locks at 0.536 us, with the
       transistors inside the band from 0.300 us after the step (CI run of f5c6e36).
   * - V3
     - Two chop passes null twice the offset before the chop apart, so a 16 mV offset needed 4.4 duty codes
       in a 4-code window, and a null on an end code failed under the first calibration-fail rule.
     - high
     - A one-sided second pass (side decision at the first pass's code, then 8, 4, 2 and 1 codes) and the
       end-code decision of T5.
     - Logic bench ``offset_plus_16mv`` and ``offset_minus_16mv`` (codes within one of the run without
       offset), ``nulls_duty_0_skew_127`` and ``nulls_duty_63_skew_0``. Settle 37.4 to 37.8 us.
   * - V4
     - The CPU table summed to 319 core minutes, a floor of 40 minutes on 8 cores.
     - medium
     - The budget gives the loop at ff 30 minutes and the faults 50, and CI is held under 45 minutes before the
       ring is drawn. No CI check is gated on a time.
     - Bench times and core minutes in the CI log, read against the table. CI took 43.3 minutes in the CI
       run of f5c6e36, 49.2 minutes in that of 0be5a1d and 36.9 minutes (250.4 core minutes) in that of c05f9d0.
   * - W1
     - At the credited window's ends the bandwidth read 2.94 to 3.46 MHz at tt, 3.83 to 4.49 at ss and 2.54 to
       3.01 at ff. The gain code takes out Kvco but not the filter resistor, so ff sat 1.6 % above the limit.
     - high
     - The spread is cut before it is centred (X1). The pump's unit current is vdd / 2 across res_high_po of
       the filter's width, so Icp R follows vdd alone, and the unit is 1.08 of the logic's table unit.
     - Rows ``bandwidth`` and ``phase_margin`` at tt, ss and ff with the lock points among their values. Model
       bench on 7a12796: window ends 3.10 to 3.66, 3.19 to 3.73 and 3.24 to 3.90 MHz at tt, ss and ff, lock
       points 5.32 to 6.17 MHz, 59.8 deg or more. The split of the spread by part is in the loop notes.
   * - W3
     - Lock and calibration from cold start took 37.5 to 37.8 us against 40, a margin of 5 % where the plan
       budgeted 10 %.
     - medium
     - The model bench prints ``settle_margin_pct`` beside the row. The re-centred loop did not shorten the
       sequence, whose steps are fixed waits, and no shorter calibration was tried in this step.
     - Row ``settle``: 37.745, 37.585 and 37.455 us at tt, ss and ff (margins 5.6, 6.0 and 6.4 %, model bench on
       7a12796). The margin below the plan's 10 % stands in ``signoff/pending``.
   * - W4
     - At ss the untrimmed duty read 53.5 % and calibration ended at duty code 58 of 63, at ff 48.0 % and code
       14. In mismatch at ss two samples ended on code 63 outside 49 to 51 % and six never left their first
       operating point, and at ff two ended on code 0.
     - high
     - Open. A two-sided duty trim, with a sample's first operating point reached in steps of its mismatch,
       met both rows at ss and ff (duty 49.61 to 50.74 %, spacing 88.03 to 91.59 deg, e20af63), but its
       coarser step moved the monitor's reading in mismatch beyond 1.5 deg, so both were taken back (the
       failure note on the two-sided duty trim's step).
     - Rows ``spacing_mismatch_corners`` and ``duty_mismatch_corners`` in CI, listed in ``signoff/pending``
       with their figures.
   * - W5
     - The CI run of 57ec9a7 took 36.9 minutes on the machine that landed it and 13.4 on another, with the
       same figures, and the pending rows on bench time quoted one machine's minutes.
     - low
     - Each bench time is read as its share of the run, and each pending row on time names its run and the
       machine's core count.
     - Bench times and core minutes in the CI log (``bench/bench_times.py``), read at each review.
   * - W6
     - At ss, 105 C, with res and cap low, the lock points read 9.12 to 9.77 MHz against 8, because the pump's
       unit current from the beta multiplier goes as 1/(mu R^2).
     - high
     - As W1. The cold crossings, which no run had read, missed the lower limit the same way (Y1).
     - Model bench at ss_rc_low on 7a12796 (``bench/crossings.toml``): window ends 3.31 to 3.66 MHz, lock points
       5.90 to 6.35 MHz, 61.5 deg or more.
   * - W7
     - At ff, 1.89 V, -40 C with res and cap high, duty code 63 passed no edge at 800 MHz and code 56 two of
       five, and the model bench stopped with an index error.
     - medium
     - A code that passes no clock now reads its time above half supply as its duty, so the model bench's
       trim table prints a failing figure instead of stopping. The trim that passed every code was taken back
       with W4, so the dead codes at ff_rc_high and ss_cold stay open.
     - ``tests/test_model_bench.py`` cases with a dead code. The model bench at the cold crossings, outside CI.
   * - X1
     - The rows read the window's ends only, where the local gain is 0.7 of the secant, while the loop locks
       near 1.17. A gain target 1.25 times higher would have put ss's lock point near 9 MHz.
     - high
     - The model bench prints the lock points under ``bandwidth_mhz`` and ``phase_margin_deg`` beside the
       window's ends, and the spread is cut (W1) before the loop is centred.
     - Rows ``bandwidth`` and ``phase_margin``. Model bench at tt, ss, ff and the four crossings on 7a12796:
       2.92 to 3.94 MHz at the window's ends and 5.05 to 6.41 MHz at the lock points, 59.7 deg or more.
   * - X3
     - With one D2S's inputs swapped the ring-and-trim bench raised an error, which counts as no catch, and a
       skew bit of the wrong weight could not fail the spacing row.
     - high
     - The planted fault is the skew trim's lowest bit at twice its weight, caught by ``trim_step``. The
       monitor bench's step table timed only carries, which shrink when bit 0 is heavy, so it now times bit 0
       alone too.
     - ``[[fault]]`` ``skew_trim_lsb_double``: step 0.819, 0.987 and 0.660 deg at tt, ss and ff against 0.6, and
       0.411, 0.520 and 0.352 deg without it (monitor bench on 955f1c9). The CI log prints the fault's time.
   * - X4
     - A missing band capacitor only speeds the ring, so no ring row can catch the layout's fault, and a pump
       gain bit on the wrong weight moves the loop gain by 7 to 8 %.
     - medium
     - The model's fault is the filter resistor at a tenth of its length, caught by ``phase_margin``. The model
       bench prints failing figures where the loop misses and stops only where a simulation fails. The layout's
       fault will name LVS.
     - ``[[fault]]`` ``filter_resistor_tenth``: phase margin 12.0 to 15.4, 15.8 to 20.8 and 9.1 to 12.0 deg at
       tt, ss and ff (model bench on 955f1c9). The layout's fault is *not built*.
   * - Y1
     - At the cold crossings, which no run had read, the window's ends fell to 2.17 MHz at ss_cold and
       2.03 MHz at ff_rc_high against 2.5, because the beta multiplier's unit current fell to 0.65 of its
       share there.
     - high
     - As W1: Icp R now follows vdd alone.
     - ``loopcheck`` in ``bench/crossings.toml`` at ss_cold and ff_rc_high on 7a12796: window ends 2.92 to
       3.69 and 3.08 to 3.94 MHz, lock points 6.12 to 6.41 and 5.05 to 6.07 MHz.
   * - Y2
     - The gain count reads Kvco about 5 % low at ss, because 3.6 % of each preset step is still on vctrl
       after the 1.5 us park. With the loop target raised 1.08 times the code at ss and N = 7 came out one
       step above the count's range.
     - medium
     - The target stays, and the pump's unit carries 1.08 of the logic's table unit instead. A longer park
       would cost 1.4 us of the settle margin and was not taken.
     - Logic bench cold starts with the parameter sets of 7a12796: Icp Kvco R / N within -6.0 to +5.0 % of its
       target.
   * - Y3
     - The monitor bench at ss_cold read +3.39 deg at -10 deg against 1.5. The spine carries 57.8 % duty at
       duty code 32, and the XOR's pulses do not complete at -40 C, which puts the legs at 0.55 V.
     - high
     - Open. The duty trim still passes no clock on its top codes at ss_cold. A larger XOR brought the error to
       +2.25 deg but moved ``duty_calibrated`` at ss to 0.08 % inside its limit, so it was not taken.
     - Monitor bench at ss_cold (``bench/crossings.toml``), outside CI. The miss stands in ``signoff/pending``.
   * - Y4
     - The comparator takes 3.4 to 3.8 ns at a 0.55 V common mode at ss_cold, beyond the monitor's 0.9 ns
       window, and leaves two decisions unresolved at 0.65 V.
     - medium
     - Open. A PMOS-input comparator decided in time but read beyond +-40 mV of offset in 11 of 12 mismatch
       seeds. A complementary input stage is the next step.
     - Comparator and monitor block benches at ss_cold (``bench/crossings_blocks.toml``), outside CI.
   * - Y5
     - At ff_rc_high the two fastest bands overlap by 4.85 % against 8, since the high MIM capacitance makes
       their step 18.8 % against 12.8 % at ff.
     - medium
     - Open. The ring and its bands are resized with the drawn ring core.
     - Oscillator bench at ff_rc_high (``bench/crossings.toml``), outside CI.
   * - Y6
     - With the pump reference's devices in ``kq_bias`` every mismatch sample drew anew, and two rows met in
       every CI run before missed: ``monitor_mismatch`` read -1.92 deg in sample 8 at tt and ``duty_mismatch``
       48.998 % in sample 3 at tt. The margin these rows had was that of one draw.
     - high
     - Open, and first to mend. No limit or sample count is changed. Both rows stand in ``signoff/pending``
       with their figures.
     - Monitor and ring-and-trim benches' eight samples at tt (CI run of 628a875).
   * - Z1
     - Held codes leave 49 to 51 % duty as temperature moves; the gain row's band isn't the loop's; ss_cold's
       failing calibrated duty read "not run".
     - medium
     - Documents say so.
     - Oscillator bench on ed111b0 (bands); else review runs.

# Logic bench wall time

## What failed
The logic bench took 5.3 minutes in the CI run of f5c6e36, and its rerun on the copy with the planted logic
fault took 4.7 minutes after the spec part, while seven of the eight cores stood idle. We aimed at 2.5
minutes of wall time for each, with the bench's CPU time held under the architecture's 6 minutes.

## Cause
The bench ran one build or simulation at a time, so its wall time was its CPU time. In `signoff sim` at
7a6fb6d (load 2 to 4 on the 8 cores) the file times of the run folder gave:

| Step | Wall (s) |
|---|---|
| Icarus, 16 loop cases and 7 count cases | 138 |
| Verilator builds, loop bench then count bench | 73 |
| Verilator, 29 loop cases and 7 count cases | 71 |

Two parts of the Verilator builds were compiled over and over:
- Verilator inlines a package function at every call. Each parameter look-up of the models called the file
  reader of `kq_params` two or three times (through `size` and `item`), so the loop bench's C++ held 117
  copies of the reader, 6.0 MB of the 6.8 MB of generated code.
- The count bench's own code (1.7 MB, mostly its case sequence with the register tasks inlined) took 11 s
  of its 26 s build at -Os, for cases that run 0.2 s in all.

## Fix
- Both simulators run side by side, at most four processes at once, because the sign-off counts the bench
  as one core. The builds start first, then the cases that lock twice, then the others. The checks are
  judged after the last run in the order of the case list, so the printout keeps its order. An error in
  any job kills the running processes with their children and fails the bench, as a missing tool, a crash,
  a run past 600 s or an unparsed line did before.
- Every look-up in `kq_params` calls the reader once, which leaves 73 copies and 3.4 MB of generated code.
  The look-ups stop on the same errors with the same messages.
- The loop bench's own C++ is compiled at -O2 instead of -Os. Its build takes about 6 s longer, and a case
  runs a fifth faster (the lost reference case took 5.3 s against 6.9 s). The count bench's own C++ is
  compiled at -O0, which halves its largest file's compile time.

No case, check or code changed. The 50 simulation logs of a development run with these changes were the
same as those of the run at 7a6fb6d apart from Verilator's closing report, and so was the printout apart
from the time lines.

Side by side costs CPU time. We ran the bench of 956f119 twice with one process at a time and twice with
four, alternately, at a load of 4 to 8:

| Processes at once | Wall (min) | CPU (min) | Icarus CPU (s) | Verilator CPU (s) |
|---|---|---|---|---|
| 1 | 4.2 | 4.2 | 141 | 111 |
| 4 | 1.5 | 5.3 | 182 | 134 |
| 1 | 4.9 | 4.9 | 166 | 130 |
| 4 | 1.3 | 5.2 | 189 | 126 |

The same work thus takes 6 to 26 % more CPU time with four processes, and the load of other simulations
moves it by as much again. A development run of the side-by-side bench before the -O2 build took 2.6
minutes of wall time and 6.7 of CPU at a load of 5 rising to 10, against 5.3 minutes for the bench of
7a6fb6d at a load of 9 falling to 5. The margin to 6 minutes of CPU is therefore small on a fully loaded
machine.

A profile of an Icarus cold start (`perf` on vvp) spread its time over the interpreter's own instructions,
with no model statement standing out. Writing the monitor model's edge tasks and the trim model's time
function inline, which leaves every value the same, took 7 to 9 % off an Icarus cold start in a trial. It was
not kept, since those models serve the model bench as well.

## Result
`signoff sim signoff/keaquad.toml logic` at 956f119 took 1.5 minutes of wall time and 4.9 of CPU (load 5 to
8) with 292 checks and no failure, against 4.7 minutes of both at 7a6fb6d (load 2 to 4). The planted fault's
rerun took 76 s and failed the four stuck-comparator checks. The note “Control logic” lists every run under
Bench time.

## Run
`signoff sim signoff/keaquad.toml logic -j 1` at 7a6fb6d (twice) and at 956f119, `signoff run
signoff/keaquad.toml --only faults` and `make model` at 956f119, and development runs of `bench/logic.py`
in the clone. The build times per file come from Verilator's makefiles run under `time` in a scratch folder.

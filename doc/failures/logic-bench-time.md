# Logic bench time

## What failed
The logic bench took 12.8 minutes of CPU in the CI run of ef2370f against the 6 that the architecture gives
it. Icarus took 593 s and Verilator 172 s. The planted logic fault reruns the bench after every other run of
the sign-off, so its time counts twice.

## Cause
Icarus spent 25 to 84 s on each loop case, about 1 s for each microsecond of loop, where Verilator took 2 to
7 s. The filter model steps every 100 ps with the pump off and every 10 ps while it drives, and each step
wakes the oscillator model, which places every edge up to the next step. A cold start thus made over 100
filter steps in each reference cycle against 64 edges of the four phases. A cold start at tt and N = 8 took 49 s in
Icarus with these steps and 15 s with a 1 ns step. The testbench's eight phase watchers also woke on every
output edge of every run, though only the phase measurement after calibration reads them. Verilator's two
builds took about 100 s, 14 s of which went to compiling its runtime objects a second time.

## Fix
- `kq_core_model` takes the filter's two steps as parameters, with the model's 100 ps and 10 ps as
  defaults, so the model and loop benches are unchanged. The logic bench steps the filter every 1 ns in
  Icarus and every 200 ps in Verilator with the pump off, and every 100 ps in both while the pump drives.
- With a 1 ns step Verilator ran vctrl to 2.5 V at 17 us in the cold start at tt and N = 6, where the
  filter's range assertion stopped it. Its cause was not analysed, and Verilator takes 200 ps instead.
- The phase watchers wait for `cal_done`.
- Both Verilator testbenches are built in one folder, and the second reuses the runtime objects.

No check, case or simulator was dropped. On the former parameter sets every check and every code came out
as at the model's own steps in both simulators. Spacings moved by at most 0.0023 deg, duties by 0.0007 % and
vctrl at lock by 10 uV, and in Icarus the relock after a stopped reference came one reference cycle earlier.

## Result
`signoff sim signoff/keaquad.toml logic` at commit 465cd70 took 4.8 minutes of CPU (Icarus 146 s, Verilator
137 s) with 292 checks and no failure, and 4.8 minutes with the fault applied, which failed 4 checks. The
same bench files took 6.0 minutes (Icarus 187 s, Verilator 172 s) in a later run at 09ea71e, and e246370
took 4.6 minutes under `make model` and 6.4 minutes beside another run of this bench. The time thus moves by
a quarter or more with the machine's load, and the margin to 6 minutes is small.

## Run
`signoff sim signoff/keaquad.toml logic` at c8083d1, e246370, 465cd70 and 09ea71e, and with the fault patch applied
to a clone of 465cd70. The step comparison ran every case of `bench/logic.py` in both simulators at
4af20e5 and with the new steps, in clones of the project.

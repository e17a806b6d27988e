# Model bench's band and gain code against the logic's

## What failed
At ss the model bench computed its N = 8 loop figures at band 0 and gain code 0, while the model's cold
start with `kq_ctrl` settled on band 1 and code 3 (development run of the model bench at ss). At ff it took
band 9 and code 7 where the cold start took band 10 and code 8. The bandwidth and margin rows were then
judged at a band and code that the logic does not pick.

## Cause
The bench followed the binary search to its last trial and set the gain code from the measured pump
currents and the secant gain. `kq_ctrl` keeps, of its four trials, the band whose fb count over 32
reference cycles lies nearest 32, and it picks the code from its own pump table (taken at tt) times the
count difference between the gain presets. At ss band 0 counts 36 and band 1 counts 31 at the middle
preset, so the logic stays on band 1, and the table's currents differ from the slow corner's, so the code
differs too.

## Fix
`loopdesign.logic_start` and `loopdesign.logic_gain_code` repeat the logic's choices on whole fb counts,
with the targets, count lengths and pump table read from `rtl/kq_ctrl.sv`. A count can land one either
side in the logic, so the loop figures are taken at every code that a count difference one off gives.

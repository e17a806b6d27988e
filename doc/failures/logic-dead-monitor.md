# A stuck comparator passed calibration

## What failed
With the comparator output held at 0 or at 1 from reset, the cold start at tt and N = 8 locked and ended
calibration with calibration done, no calibration fail and no out-of-range bit (STATUS 0x0019). A comparator
offset of +16 mV before the chop also left the duty codes up to 2 codes off the run without it.

## Cause
A fixed comparator level reads as one direction in the first pass and, through the inverted decision, as the
other direction in the second. The first pass ran to an end code, the second pass stayed inside its window
of 4 (duty) or 8 (skew) codes around that result, and calibration fail needed both passes beyond the same
end. The same window cut the offset case short, because at 16 mV the two duty passes lie 6 to 7 codes apart.

## Fix
A pass whose result lies beyond an end code decides that end code once more in the same chop state, and the
search raises calibration fail and its out-of-range bit when that decision still points outward. The second
pass is one-sided: its first decision picks the side and steps of 8, 4, 2 and 1 codes reach 15 codes. A stuck
comparator now fails all eight searches (STATUS 0xff39), and both offset cases load codes within one code of
the run without offset. Calibration takes about 2 us more, 37.4 to 37.7 us from reset in all.

## Run
`bench/logic.py` cases `comparator_stuck_0`, `comparator_stuck_1` and `offset_plus_16mv` in Verilator, on
the previous and the new `kq_ctrl`.

# Pump gain left out of the loop model

## What failed
In the CI run of commit c3efade the loop bench's step comparison missed at tt and ff, with model errors of
27.8 % and 143.3 % (ss 17.9 %). At tt the model overshot 7.44 % against 5.83 % on transistors. At ff it
overshot 10.18 % against 9.67 %, so its response left the 10 % band a second time and settled in 0.242 us
against 0.099 us.

## Cause
The transistor PFD and pump deliver 1.08 to 1.10 times Icp per unit of phase error between -10 and +10 ps,
where `kq_cp_model` took exactly Icp. The parameter file had no name for the slope. The slope holds out to
+-20 ps in the transfer run, but not to large errors. Over the first reference cycle after the 0.2 ns step,
the mean of vctrl rose by 3.06, 2.37 and 4.16 mV at tt, ss and ff in the transistor loop. The model with
the static current gave 3.10, 2.38 and 4.22 mV, and with 1.08 to 1.10 times it on the whole pulse 10 to
11 % more than the transistors.

The gain alone does not explain the miss at tt. The comparison there turns on the ring's frequency offset at
the step, which the loop bench passes to the model from 16 ring periods of its last pre-run. The model's
overshoot moves by 0.53 to 0.7 points for each 50 ppm of that offset, and single ring periods scatter by
0.8 ps rms in that run, so the 16-period reading carries tens of ppm of noise. The tt pre-run read +14 ppm
from the ring, while its divided clock read -57 ppm over its last four periods. The model meets the row at
tt with 50 to 200 ppm less offset than it is given, at ss with 0 to 200 ppm more and at ff with 0 to 150 ppm
less.

A 400 ns run of the CI run's last tt pre-run deck, with the PFD held off as before, reads the ring at
-30 ppm (-18 to -39 ppm over each 50 ns from 100 ns on, with vctrl steady), where the bench's 16 periods
gave +14 ppm. With -30 ppm the model gives 15.4 % at tt (6.72 % against 5.83 %, 71.7 against 73.6 ns), and
with the pump at Icp 19.2 %.

## Fix
- The parameter file has a new fixed name, `pump_gain`: the mean of the charge slopes over 0 to +10 ps and
  -10 to 0 ps, as a fraction of the static Icp at the lock point. Both slopes lie within 1.5 % of each other
  at every corner, so one value stands for both. `bench/model.py` and the loop bench's model parameters
  write it from the transfer run they already make, and the model bench prints it.
- `kq_cp_model` reads it, stops outside 0.8 to 1.25, and gives a side that pulses alone pump_gain times its
  current over its first 20 ps (the widest error of the transfer run) and its static current after that.
  The overlap carries the charge of a lone pulse as wide as pump_offset_s with the opposite sign, so the
  model still locks at pump_offset_s.

The loop bench's reading of the frequency offset is not changed here.

## Run
The model's step response was rerun against the saved transistor responses of the CI run at each corner
(`loop.raw`, with the loop bench's `loop_model_params.txt` of the same run and pump_gain added from the
transfer run in its `model_blocks`). Overshoot, settling time and model_error_pct:

| Model | tt | ss | ff |
|---|---|---|---|
| Transistors | 5.83 %, 73.6 ns | 6.71 %, 72.5 ns | 9.67 %, 99.4 ns |
| Pump at Icp | 7.44 %, 72.0 ns, 27.8 % | 5.51 %, 72.2 ns, 17.9 % | 10.18 %, 241.7 ns, 143.3 % |
| pump_gain on every lone pulse | 7.39 %, 66.0 ns, 26.9 % | 5.89 %, 65.9 ns, 12.2 % | 10.21 %, 225.4 ns, 126.8 % |
| pump_gain over the first 20 ps | 7.20 %, 70.5 ns, 23.6 % | 5.49 %, 71.0 ns, 18.0 % | 9.91 %, 95.0 ns, 4.4 % |

The last row is the fix. It meets the row at ss and ff and misses at tt. The ff result rests on an
overshoot 0.09 points inside the 10 % band, and with 4 ps less pump_offset_s the same model gives 128 % there.

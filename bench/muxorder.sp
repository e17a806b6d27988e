keaquad monitor mux, pair order for every select code at 800 MHz

.option method=trap
.param period=1.25n
.param tedge=75p
.param tstart=0.2n

* BENCH DRIVER
.subckt bench_inv vdd vss in out wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv

.subckt bench_drv vdd vss in out
x1 vdd vss in mid bench_inv wp=2 wn=1
x2 vdd vss mid out bench_inv wp=8 wn=4
.ends bench_drv

* PHASES
* Spacings of 80, 85, 95 and 100 deg, so that every pair reads its own lag.
* The spine buffers give the mux the edges of the core, since the duty error
* of its gates depends on the slope at their inputs.
Vdd vdd 0 {vdd}
Vpi pi 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
Vpq pq 0 pulse(0 {vdd} {tstart+period*80/360} {tedge} {tedge} {period/2-tedge} {period})
Vpib pib 0 pulse(0 {vdd} {tstart+period*165/360} {tedge} {tedge} {period/2-tedge} {period})
Vpqb pqb 0 pulse(0 {vdd} {tstart+period*260/360} {tedge} {tedge} {period/2-tedge} {period})
Xdi vdd 0 pi si bench_drv
Xdq vdd 0 pq sq bench_drv
Xdib vdd 0 pib sib bench_drv
Xdqb vdd 0 pqb sqb bench_drv
Xsi vdd 0 si i kq_spine
Xsq vdd 0 sq q kq_spine
Xsib vdd 0 sib ib kq_spine
Xsqb vdd 0 sqb qb kq_spine
Ci i 0 150f
Cq q 0 150f
Cib ib 0 150f
Cqb qb 0 150f

* CODES
Vm0 m0s 0 0
Vm1 m1s 0 0
Vm2 m2s 0 0
Vm3 m3s 0 0
Vchop chops 0 0
Rm0 m0s m0 1k
Rm1 m1s m1 1k
Rm2 m2s m2 1k
Rm3 m3s m3 1k
Rchop chops chop 1k

* MUX AND ITS LOAD
Xmux vdd 0 i q ib qb m0 m1 m2 m3 chop a b kq_monmux
Xgate vdd 0 a b x xn kq_xor

.tran 2p 9n 0 5p
.control
op
let supply_half = v(vdd) / 2
set half = $&supply_half
destroy all
let vhalf = $half
let vfull = 2 * vhalf
set failed = 0

* With chop high the mux exchanges a and b, so the phase that chop low puts on
* a is read on b and the figures keep their meaning.
foreach chop 0 1
alter vchop dc = $chop * vfull
if $chop = 0
  set tag = "_code"
else
  set tag = "_chop1_code"
end
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alter vm0 dc = b0 * vfull
  alter vm1 dc = b1 * vfull
  alter vm2 dc = b2 * vfull
  run
  if $chop = 0
    let first = v(a)
    let second = v(b)
  else
    let first = v(b)
    let second = v(a)
  end
  let ta = 1e9
  let fa = 1e9
  let xavg = 1e9
  let xnavg = 1e9
  meas tran ta when first=vhalf rise=4 > /dev/null
  meas tran fa when first=vhalf fall=4 > /dev/null
  meas tran xavg avg v(x) from=3.95n to=8.95n > /dev/null
  meas tran xnavg avg v(xn) from=3.95n to=8.95n > /dev/null
  if (ta gt 1e8) | (fa gt 1e8) | (xavg gt 1e8) | (xnavg gt 1e8)
    set failed = 1
  end
  let reading = (xavg - xnavg) / vfull

  * Input edges of the phase on a, and of the phase on b in a pair
  let sel = $code % 4
  if sel = 0
    let early = v(i)
    let late = v(q)
  end
  if sel = 1
    let early = v(q)
    let late = v(ib)
  end
  if sel = 2
    let early = v(ib)
    let late = v(qb)
  end
  if sel = 3
    let early = v(qb)
    let late = v(i)
  end
  let tin = 1e9
  let fin = 1e9
  meas tran tin when early=vhalf rise=4 > /dev/null
  meas tran fin when early=vhalf fall=4 > /dev/null
  if (tin gt 1e8) | (fin gt 1e8)
    set failed = 1
  end
  let duty_in = ((fin - tin) / 1.25e-9 - floor((fin - tin) / 1.25e-9)) * 100

  if $code < 4
    let tb = 1e9
    let fb = 1e9
    let tlate = 1e9
    let flate = 1e9
    meas tran tb when second=vhalf rise=4 > /dev/null
    meas tran fb when second=vhalf fall=4 > /dev/null
    meas tran tlate when late=vhalf rise=4 > /dev/null
    meas tran flate when late=vhalf fall=4 > /dev/null
    if (tb gt 1e8) | (fb gt 1e8) | (tlate gt 1e8) | (flate gt 1e8)
      set failed = 1
    end
    let lag = ((tb - ta) / 1.25e-9 - floor((tb - ta) / 1.25e-9)) * 360
    let lag_fall = ((fb - fa) / 1.25e-9 - floor((fb - fa) / 1.25e-9)) * 360
    let in_rise = ((tlate - tin) / 1.25e-9 - floor((tlate - tin) / 1.25e-9)) * 360
    let in_fall = ((flate - fin) / 1.25e-9 - floor((flate - fin) / 1.25e-9)) * 360
    let in_mean = (in_rise + in_fall) / 2
    let pair_error = 90 * (1 + reading) - in_mean
    echo "lag_deg$tag$code = $&lag"
    echo "lag_fall_deg$tag$code = $&lag_fall"
    echo "pair_read_error_deg$tag$code = $&pair_error"
  else
    let bmax = 1e9
    meas tran bmax max second from=4n to=9n > /dev/null
    if bmax gt 1e8
      set failed = 1
    end
    let duty_a = ((fa - ta) / 1.25e-9 - floor((fa - ta) / 1.25e-9)) * 100
    let a_error = duty_a - duty_in
    let read_error = 50 * (1 + reading) - duty_in
    echo "b_high_v$tag$code = $&bmax"
    echo "duty_in_pct$tag$code = $&duty_in"
    echo "duty_a_error_pct$tag$code = $&a_error"
    echo "duty_read_error_pct$tag$code = $&read_error"
  end
  destroy all
end
end
alter vchop dc = 0

* IDLE, EVERY CODE HELD BY M3
alter vm3 dc = vfull
foreach code 0 5
  alter vm0 dc = ($code % 2) * vfull
  alter vm1 dc = 0
  alter vm2 dc = floor($code / 4) * vfull
  run
  let amax = 1e9
  let bmax = 1e9
  meas tran amax max v(a) from=2n to=9n > /dev/null
  meas tran bmax max v(b) from=2n to=9n > /dev/null
  if (amax gt 1e8) | (bmax gt 1e8)
    set failed = 1
  end
  echo "idle_a_high_v_code$code = $&amax"
  echo "idle_b_high_v_code$code = $&bmax"
  destroy all
end

if $failed = 1
  echo "muxorder: a measurement failed"
  quit 1
end
.endc
.end

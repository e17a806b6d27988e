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
Vdd vdd 0 {vdd}
Vpi pi 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
Vpq pq 0 pulse(0 {vdd} {tstart+period*80/360} {tedge} {tedge} {period/2-tedge} {period})
Vpib pib 0 pulse(0 {vdd} {tstart+period*165/360} {tedge} {tedge} {period/2-tedge} {period})
Vpqb pqb 0 pulse(0 {vdd} {tstart+period*260/360} {tedge} {tedge} {period/2-tedge} {period})
Xdi vdd 0 pi i bench_drv
Xdq vdd 0 pq q bench_drv
Xdib vdd 0 pib ib bench_drv
Xdqb vdd 0 pqb qb bench_drv
Ci i 0 150f
Cq q 0 150f
Cib ib 0 150f
Cqb qb 0 150f

* CODES
Vm0 m0s 0 0
Vm1 m1s 0 0
Vm2 m2s 0 0
Vm3 m3s 0 0
Rm0 m0s m0 1k
Rm1 m1s m1 1k
Rm2 m2s m2 1k
Rm3 m3s m3 1k

* MUX AND ITS LOAD
Xmux vdd 0 i q ib qb m0 m1 m2 m3 a b kq_monmux
Xgate vdd 0 a b x xn kq_xor

.tran 5p 8n
.control
op
let supply_half = v(vdd) / 2
set half = $&supply_half
destroy all
let vhalf = $half
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alter vm0 dc = b0 * 2 * vhalf
  alter vm1 dc = b1 * 2 * vhalf
  alter vm2 dc = b2 * 2 * vhalf
  run
  meas tran ta when v(a)=vhalf rise=4 > /dev/null
  if $code < 4
    meas tran tb when v(b)=vhalf rise=4 > /dev/null
    let lag = ((tb - ta) / 1.25e-9 - floor((tb - ta) / 1.25e-9)) * 360
    echo "lag_deg_code$code = $&lag"
  else
    meas tran bmax max v(b) from=4n to=8n > /dev/null
    echo "b_high_v_code$code = $&bmax"
  end
  destroy all
end

* IDLE, EVERY CODE HELD BY M3
alter vm3 dc = 2 * vhalf
foreach code 0 5
  alter vm0 dc = ($code % 2) * 2 * vhalf
  alter vm1 dc = 0
  alter vm2 dc = floor($code / 4) * 2 * vhalf
  run
  meas tran amax max v(a) from=2n to=8n > /dev/null
  meas tran bmax max v(b) from=2n to=8n > /dev/null
  echo "idle_a_high_v_code$code = $&amax"
  echo "idle_b_high_v_code$code = $&bmax"
  destroy all
end
.endc
.end

kq_bias pump reference, start from enable and answer to a supply step

Vdd vdd 0 PWL(0 {vdd} 3u {vdd} 3.002u {vdd+0.02})
Ven enr 0 PWL(0 0 100n 0 101n {vdd})
Ren enr en 1k

xbias vdd 0 en ib_cp ib_d2s ib_duty ib_vhold kq_bias

* PUMP INPUT DIODE
Vm ib_cp cpd 0
XMcp cpd cpd 0 0 sky130_fd_pr__nfet_01v8 w=19 l=4 nf=19 ad=2.9 as=2.9 pd=25.8 ps=25.8
XMd1 ib_d2s ib_d2s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=gear
.tran 1n 5u 0 2n

.control
run
wrdata cpref_wave.txt i(Vm) v(xbias.vr) v(xbias.ag) v(xbias.nb) v(xbias.at)

* BEFORE AND AFTER THE STEP
meas tran i_before avg i(Vm) from=2.8u to=3u
meas tran i_after avg i(Vm) from=4.6u to=5u
meas tran i_peak max i(Vm) from=3u to=4u
meas tran i_dip min i(Vm) from=3u to=4u
meas tran vr_before avg v(xbias.vr) from=2.8u to=3u
meas tran vref_before avg v(xbias.vref) from=2.8u to=3u
meas tran ag_before avg v(xbias.ag) from=2.8u to=3u
meas tran at_before avg v(xbias.at) from=2.8u to=3u
let step = i_after - i_before
let err = abs(i(Vm) - i_after)
let t_settle = -1
meas tran t_settle when err=0.1*abs(step) cross=last from=3u to=5u
let start_err = abs(i(Vm) - i_before)
let t_start = -1
meas tran t_start when start_err=0.01*i_before cross=last from=100n to=2.9u
if t_settle < 0 or t_start < 0
  echo "settling measure failed"
  quit 1
end

let icp_ua = i_before * 1e6
let step_na = step * 1e9
let overshoot_pct = 100 * (i_peak - i_after) / abs(step)
let settle_ns = (t_settle - 3u) * 1e9
let start_us = (t_start - 100n) * 1e6
let offset_mv = (vr_before - vref_before) * 1e3
echo "icp_ua = $&icp_ua"
echo "step_na = $&step_na"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
echo "start_us = $&start_us"
echo "offset_mv = $&offset_mv"
echo "vref_v = $&vref_before"
echo "gate_v = $&ag_before"
echo "tail_v = $&at_before"
.endc

.end

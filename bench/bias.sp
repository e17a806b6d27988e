kq_bias start-up, settled currents and disable

Vdd vdd 0 PWL(0 0 1u {vdd})
Ven enr 0 PWL(0 0 1u {vdd} 3u {vdd} 3.05u 0 4u 0 4.05u {vdd})
Ren enr en 1k
Vmid mid 0 PWL(0 0 1u {0.5*vdd})

xbias vdd 0 en ib_cp ib_d2s ib_duty ib_vhold kq_bias

* RECEIVING MIRRORS
XMr1 d1 ib_d2s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2 d2 ib_duty 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3 d3 ib_vhold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm1 mid d1 0
Vm2 mid d2 0
Vm3 mid d3 0

* PUMP INPUT DIODE
Vm4 ib_cp cpd 0
XMcp cpd cpd 0 0 sky130_fd_pr__nfet_01v8 w=11 l=4 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48

.option method=gear
.tran 2n 6u 0 5n

.control
run

* SETTLED CURRENTS
meas tran i_d2s avg i(Vm1) from=2.8u to=3u
meas tran i_duty avg i(Vm2) from=2.8u to=3u
meas tran i_vhold avg i(Vm3) from=2.8u to=3u
meas tran i_cp avg i(Vm4) from=2.8u to=3u
let p_dd = -v(vdd) * i(Vdd)
meas tran p_on avg p_dd from=2.8u to=3u

* DISABLED
meas tran i_off max i(Vm1) from=3.8u to=4u
meas tran p_off avg p_dd from=3.8u to=4u

* START AND SETTLING
let t_start = -1
let t_settle = -1
let err = abs(i(Vm1) - i_d2s) / i_d2s
meas tran t_start when i(Vm1)=0.5*i_d2s cross=1
meas tran t_settle when err=0.02 cross=last from=0 to=2.9u
let t_restart = -1
meas tran t_restart when err=0.02 cross=last from=4u to=6u
if t_start < 0 or t_settle < 0 or t_restart < 0
  echo "start-up measure failed"
  quit 1
end

let ib_d2s_ua = i_d2s * 1e6
let ib_duty_ua = i_duty * 1e6
let ib_vhold_ua = i_vhold * 1e6
let ib_cp_ua = i_cp * 1e6
let power_uw = p_on * 1e6
let off_na = i_off * 1e9
let off_power_nw = p_off * 1e9
let start_us = t_start * 1e6
let settle_us = t_settle * 1e6
let restart_us = t_restart * 1e6 - 4
echo "ib_d2s_ua = $&ib_d2s_ua"
echo "ib_duty_ua = $&ib_duty_ua"
echo "ib_vhold_ua = $&ib_vhold_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "power_uw = $&power_uw"
echo "off_na = $&off_na"
echo "off_power_nw = $&off_power_nw"
echo "start_us = $&start_us"
echo "settle_us = $&settle_us"
echo "restart_us = $&restart_us"
.endc

.end

* kq_div testbench: division ratio at 2.3 GHz and 600 MHz, reset, power and delay at 800 MHz

.option method=trap
Vdd vdd 0 {vdd}

* DRIVERS
.subckt driver vdd vss in out
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver

* next stages on fb, the PFD input and a logic clock pin
.subckt fbload vdd vss in
XMN1 o1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 o2 in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP2 o2 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
.ends fbload

* STIMULUS
* The fast clock sits above the ring's fastest band with vctrl at vdd at every corner (1139, 1552 and
* 2068 MHz at ss, tt and ff), because a reset band or a lost reference can leave the ring there.
.param ftop = 2.3g
Vfast sfast 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/ftop-40p} {1/ftop})
Vslow sslow 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/0.6g-40p} {1/0.6g})
Vmid smid 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/0.8g-40p} {1/0.8g})
Vrst srst 0 pwl(0 0 3n 0 3.06n {vdd} 60n {vdd} 60.06n 0 70n 0 70.06n {vdd})
xdf vdd 0 sfast clkf driver
xds vdd 0 sslow clks driver
xdm vdd 0 smid clkm driver
xdr vdd 0 srst rstb driver

* DIVIDERS AT THE TOP
xf6 vdd 0 clkf 0 0 rstb fbf6 kq_div
xf7 vdd 0 clkf vdd 0 rstb fbf7 kq_div
xf8 vdd 0 clkf 0 vdd rstb fbf8 kq_div
xlf6 vdd 0 fbf6 fbload
xlf7 vdd 0 fbf7 fbload
xlf8 vdd 0 fbf8 fbload

* RECOVERY FROM AN ILLEGAL STATE AT THE TOP
* flops start at q = 1010, a state outside every count sequence
xr6 vdd 0 clkf 0 0 vdd fbr6 kq_div
xr7 vdd 0 clkf vdd 0 vdd fbr7 kq_div
xr8 vdd 0 clkf 0 vdd vdd fbr8 kq_div
xlr6 vdd 0 fbr6 fbload
xlr7 vdd 0 fbr7 fbload
xlr8 vdd 0 fbr8 fbload
.ic v(xr6.qb0)=0 v(xr6.qb1)={vdd} v(xr6.qb2)=0 v(xr6.qb3)={vdd}
.ic v(xr7.qb0)=0 v(xr7.qb1)={vdd} v(xr7.qb2)=0 v(xr7.qb3)={vdd}
.ic v(xr8.qb0)=0 v(xr8.qb1)={vdd} v(xr8.qb2)=0 v(xr8.qb3)={vdd}

* DIVIDERS AT 600 MHZ
xs6 vdd 0 clks 0 0 rstb fbs6 kq_div
xs7 vdd 0 clks vdd 0 rstb fbs7 kq_div
xs8 vdd 0 clks 0 vdd rstb fbs8 kq_div
xls6 vdd 0 fbs6 fbload
xls7 vdd 0 fbs7 fbload
xls8 vdd 0 fbs8 fbload

* DIVIDER AT 800 MHZ ON ITS OWN SUPPLY
Vpower vdd vddm 0
xm8 vddm 0 clkm 0 vdd rstb fbm8 kq_div
xlm8 vdd 0 fbm8 fbload

.tran 5p 100n 0 10p

.control
run
let supply = vdd[0]
let half = supply/2
let fast = 1/2.3e9
let clk_top_mhz = 2300
echo "clk_top_mhz = $&clk_top_mhz"
let slow = 1/0.6e9
let fmax_ok = 1
let slow_ok = 1
let resume_ok = 1

* RATIOS, THREE FB PERIODS AFTER THE FIRST RELEASE
let t1 = 0
let t2 = 0
meas tran t1 when v(fbf6)=half rise=2
meas tran t2 when v(fbf6)=half rise=5
let ratio = (t2 - t1)/(3*fast)
if abs(ratio - 6) > 0.01
  let fmax_ok = 0
end
echo "ratio_n6 = $&ratio"

let t1 = 0
let t2 = 0
meas tran t1 when v(fbf7)=half rise=2
meas tran t2 when v(fbf7)=half rise=5
let ratio = (t2 - t1)/(3*fast)
if abs(ratio - 7) > 0.01
  let fmax_ok = 0
end
echo "ratio_n7 = $&ratio"

let t1 = 0
let t2 = 0
meas tran t1 when v(fbf8)=half rise=2
meas tran t2 when v(fbf8)=half rise=5
let ratio = (t2 - t1)/(3*fast)
if abs(ratio - 8) > 0.01
  let fmax_ok = 0
end
echo "ratio_n8 = $&ratio"

let t1 = 0
let t2 = 0
meas tran t1 when v(fbs6)=half rise=2
meas tran t2 when v(fbs6)=half rise=5
let ratio = (t2 - t1)/(3*slow)
if abs(ratio - 6) > 0.01
  let slow_ok = 0
end
echo "ratio_600mhz_n6 = $&ratio"

let t1 = 0
let t2 = 0
meas tran t1 when v(fbs7)=half rise=2
meas tran t2 when v(fbs7)=half rise=5
let ratio = (t2 - t1)/(3*slow)
if abs(ratio - 7) > 0.01
  let slow_ok = 0
end
echo "ratio_600mhz_n7 = $&ratio"

let t1 = 0
let t2 = 0
meas tran t1 when v(fbs8)=half rise=2
meas tran t2 when v(fbs8)=half rise=5
let ratio = (t2 - t1)/(3*slow)
if abs(ratio - 8) > 0.01
  let slow_ok = 0
end
echo "ratio_600mhz_n8 = $&ratio"

* RESET HOLD AND RESTART AT THE TOP
let fb_reset_max = 0
meas tran fbmax max v(fbf6) from=62n to=70n
if fbmax > fb_reset_max
  let fb_reset_max = fbmax
end
let t1 = 0
let t2 = 0
let t0 = 0
meas tran t0 when v(fbf6)=half rise=1 td=70n
meas tran t1 when v(fbf6)=half rise=2 td=70n
meas tran t2 when v(fbf6)=half rise=4 td=70n
let ratio = (t2 - t1)/(2*fast)
let restart = (t0 - 70n)/fast
if abs(ratio - 6) > 0.01 or t0 < 70n
  let resume_ok = 0
end
echo "ratio_restart_n6 = $&ratio"
echo "restart_cycles_n6 = $&restart"

meas tran fbmax max v(fbf7) from=62n to=70n
if fbmax > fb_reset_max
  let fb_reset_max = fbmax
end
let t1 = 0
let t2 = 0
let t0 = 0
meas tran t0 when v(fbf7)=half rise=1 td=70n
meas tran t1 when v(fbf7)=half rise=2 td=70n
meas tran t2 when v(fbf7)=half rise=4 td=70n
let ratio = (t2 - t1)/(2*fast)
let restart = (t0 - 70n)/fast
if abs(ratio - 7) > 0.01 or t0 < 70n
  let resume_ok = 0
end
echo "ratio_restart_n7 = $&ratio"
echo "restart_cycles_n7 = $&restart"

meas tran fbmax max v(fbf8) from=62n to=70n
if fbmax > fb_reset_max
  let fb_reset_max = fbmax
end
let t1 = 0
let t2 = 0
let t0 = 0
meas tran t0 when v(fbf8)=half rise=1 td=70n
meas tran t1 when v(fbf8)=half rise=2 td=70n
meas tran t2 when v(fbf8)=half rise=4 td=70n
let ratio = (t2 - t1)/(2*fast)
let restart = (t0 - 70n)/fast
if abs(ratio - 8) > 0.01 or t0 < 70n
  let resume_ok = 0
end
echo "ratio_restart_n8 = $&ratio"
echo "restart_cycles_n8 = $&restart"

let fb_reset_max_v = fb_reset_max
echo "fb_reset_max_v = $&fb_reset_max_v"
if fb_reset_max > 0.1*supply
  let resume_ok = 0
end
echo "fmax_ok = $&fmax_ok"
echo "ratio_600mhz_ok = $&slow_ok"
echo "reset_ok = $&resume_ok"

* RECOVERY
let t1 = 0
let t2 = 0
meas tran t1 when v(fbr6)=half rise=3
meas tran t2 when v(fbr6)=half rise=5
let ratio = (t2 - t1)/(2*fast)
echo "ratio_recover_n6 = $&ratio"

let t1 = 0
let t2 = 0
meas tran t1 when v(fbr7)=half rise=3
meas tran t2 when v(fbr7)=half rise=5
let ratio = (t2 - t1)/(2*fast)
echo "ratio_recover_n7 = $&ratio"

let t1 = 0
let t2 = 0
meas tran t1 when v(fbr8)=half rise=3
meas tran t2 when v(fbr8)=half rise=5
let ratio = (t2 - t1)/(2*fast)
echo "ratio_recover_n8 = $&ratio"
* DELAY AND POWER AT 800 MHZ, N = 8
let mid = 1/0.8e9
let tc = 0
let tf = 0
meas tran tc when v(clkm)=half rise=1
meas tran tf when v(fbm8)=half rise=3
let delay = (tf - tc) - floor((tf - tc)/mid)*mid
let delay_ps = delay*1e12
echo "clk_to_fb_ps = $&delay_ps"
let t1 = 0
let t2 = 0
meas tran t1 when v(fbm8)=half rise=2
meas tran t2 when v(fbm8)=half rise=6
meas tran ipower avg i(Vpower) from=t1 to=t2
let power_uw = ipower*supply*1e6
echo "power_800mhz_uw = $&power_uw"
.endc

.end

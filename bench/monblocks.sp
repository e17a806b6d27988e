keaquad monitor blocks, I against Q at 800 MHz with an injected skew

.option method=trap
.param skew=2
.param chop=0
.param idle=0
.param period=1.25n
.param tedge=75p
.param tstart=0.2n
.param tclk=160n

* BENCH DRIVER
.subckt bench_inv vdd vss in out wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv

.subckt bench_drv vdd vss in out
x1 vdd vss in mid bench_inv wp=2 wn=1
x2 vdd vss mid out bench_inv wp=8 wn=4
.ends bench_drv

* SUPPLIES
* The monitor has a supply of its own so that its power can be read.
Vdd vdd 0 {vdd}
Vmon vmon 0 {vdd}

* PHASES
* Q carries the injected skew. The 75 ps ramps give 60 ps from 10 to 90 %.
Vpi pi 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
Vpq pq 0 pulse(0 {vdd} {tstart+period*(90+skew)/360} {tedge} {tedge} {period/2-tedge} {period})
Vpib pib 0 pulse(0 {vdd} {tstart+period/2} {tedge} {tedge} {period/2-tedge} {period})
Vpqb pqb 0 pulse(0 {vdd} {tstart+period*3/4} {tedge} {tedge} {period/2-tedge} {period})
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
Vm3 m3s 0 {idle*vdd}
Vchop chops 0 {chop*vdd}
Rm0 m0s m0 1k
Rm1 m1s m1 1k
Rm2 m2s m2 1k
Rm3 m3s m3 1k
Rchop chops chop 1k

* COMPARATOR CLOCK
Vck ckp 0 pulse(0 {vdd} {tclk-0.1n} {tedge} {tedge} {5n-tedge} 10n)
Xdck vdd 0 ckp clk bench_drv

* MONITOR
Xmux vmon 0 i q ib qb m0 m1 m2 m3 chop a b kq_monmux
Xgate vmon 0 a b x xn kq_xor
Xleg vmon 0 chop x xn fx fxn kq_rcleg
Xcomp vmon 0 clk fx fxn out kq_comp
Xlogic vdd 0 out outl bench_inv wp=0.84 wn=0.42

* START
* A short run gives the gate averages at the leg inputs and the step that the
* first gate cycle puts on the legs. The legs then start at the averages less
* that step, so that a decision run settles in about three time constants. The
* latch starts opposite to the expected decision so that the first clock also
* gives the clock-to-out delay.
.param fxstart=0.9
.param fxnstart=0.9
.csparam vddc={vdd}
.param qstart={((skew>0)==(chop>0.5)) ? vdd : 0}
.ic v(xleg.ma)={fxstart} v(fx)={fxstart} v(xleg.mb)={fxnstart} v(fxn)={fxnstart}
.ic v(xcomp.q)={qstart} v(xcomp.qb)={vdd-qstart}

.control
save v(fx) v(fxn) v(out) v(clk) v(xleg.la) v(xleg.lb) v(a) v(b) i(vmon)
set failed = 0

* SKEW +2, CHOP LOW
alterparam skew=2
alterparam chop=0
alterparam fxstart=0.9
alterparam fxnstart=0.9
reset
tran 5p 25n 0 20p
let ala = 1e9
let alb = 1e9
meas tran ala avg v(xleg.la) from=10n to=25n
meas tran alb avg v(xleg.lb) from=10n to=25n
let vdw = v(fx) - v(fxn)
let kick = 1e9
meas tran kick find vdw at=10n
if (ala gt 1e8) | (alb gt 1e8) | (kick gt 1e8)
  set failed = 1
end
let kick = kick - (ala - alb)*(1 - exp(-0.2))
let fxstart = ala - kick/2
let fxnstart = alb + kick/2
alterparam fxstart=$&fxstart
alterparam fxnstart=$&fxnstart
reset
tran 5p 198n 0 20p
let vdw = v(fx) - v(fxn)
let half = vddc/2
let vd = 1e9
let vdearly = 1e9
let dec = 1e9
let tcq = 1e9
let imon = 1e9
meas tran vd find vdw at=159.8n
meas tran vdearly find vdw at=120n
meas tran dec find v(out) at=197n
meas tran tcq trig v(clk) val=$&half rise=1 targ v(out) val=$&half cross=1
meas tran imon avg i(vmon) from=40n to=155n
if (vd gt 1e8) | (vdearly gt 1e8) | (dec gt 1e8) | (tcq gt 1e8) | (imon gt 1e8)
  set failed = 1
end
let decided = dec gt half
let active = -imon*vddc
set vd_pos0 = $&vd
set early_pos0 = $&vdearly
set dec_pos0 = $&decided
set tcq_pos0 = $&tcq
set active_pos0 = $&active

* SKEW -2, CHOP LOW
alterparam skew=-2
alterparam chop=0
alterparam fxstart=0.9
alterparam fxnstart=0.9
reset
tran 5p 25n 0 20p
let ala = 1e9
let alb = 1e9
meas tran ala avg v(xleg.la) from=10n to=25n
meas tran alb avg v(xleg.lb) from=10n to=25n
let vdw = v(fx) - v(fxn)
let kick = 1e9
meas tran kick find vdw at=10n
if (ala gt 1e8) | (alb gt 1e8) | (kick gt 1e8)
  set failed = 1
end
let kick = kick - (ala - alb)*(1 - exp(-0.2))
let fxstart = ala - kick/2
let fxnstart = alb + kick/2
alterparam fxstart=$&fxstart
alterparam fxnstart=$&fxnstart
reset
tran 5p 198n 0 20p
let vdw = v(fx) - v(fxn)
let half = vddc/2
let vd = 1e9
let vdearly = 1e9
let dec = 1e9
let tcq = 1e9
let imon = 1e9
meas tran vd find vdw at=159.8n
meas tran vdearly find vdw at=120n
meas tran dec find v(out) at=197n
meas tran tcq trig v(clk) val=$&half rise=1 targ v(out) val=$&half cross=1
meas tran imon avg i(vmon) from=40n to=155n
if (vd gt 1e8) | (vdearly gt 1e8) | (dec gt 1e8) | (tcq gt 1e8) | (imon gt 1e8)
  set failed = 1
end
let decided = dec gt half
let active = -imon*vddc
set vd_neg0 = $&vd
set early_neg0 = $&vdearly
set dec_neg0 = $&decided
set tcq_neg0 = $&tcq
set active_neg0 = $&active

* SKEW +2, CHOP HIGH
alterparam skew=2
alterparam chop=1
alterparam fxstart=0.9
alterparam fxnstart=0.9
reset
tran 5p 25n 0 20p
let ala = 1e9
let alb = 1e9
meas tran ala avg v(xleg.la) from=10n to=25n
meas tran alb avg v(xleg.lb) from=10n to=25n
let vdw = v(fx) - v(fxn)
let kick = 1e9
meas tran kick find vdw at=10n
if (ala gt 1e8) | (alb gt 1e8) | (kick gt 1e8)
  set failed = 1
end
let kick = kick - (ala - alb)*(1 - exp(-0.2))
let fxstart = ala - kick/2
let fxnstart = alb + kick/2
alterparam fxstart=$&fxstart
alterparam fxnstart=$&fxnstart
reset
tran 5p 198n 0 20p
let vdw = v(fx) - v(fxn)
let half = vddc/2
let vd = 1e9
let vdearly = 1e9
let dec = 1e9
let tcq = 1e9
let imon = 1e9
meas tran vd find vdw at=159.8n
meas tran vdearly find vdw at=120n
meas tran dec find v(out) at=197n
meas tran tcq trig v(clk) val=$&half rise=1 targ v(out) val=$&half cross=1
meas tran imon avg i(vmon) from=40n to=155n
if (vd gt 1e8) | (vdearly gt 1e8) | (dec gt 1e8) | (tcq gt 1e8) | (imon gt 1e8)
  set failed = 1
end
let decided = dec gt half
let active = -imon*vddc
set vd_pos1 = $&vd
set early_pos1 = $&vdearly
set dec_pos1 = $&decided
set tcq_pos1 = $&tcq
set active_pos1 = $&active

* SKEW -2, CHOP HIGH
alterparam skew=-2
alterparam chop=1
alterparam fxstart=0.9
alterparam fxnstart=0.9
reset
tran 5p 25n 0 20p
let ala = 1e9
let alb = 1e9
meas tran ala avg v(xleg.la) from=10n to=25n
meas tran alb avg v(xleg.lb) from=10n to=25n
let vdw = v(fx) - v(fxn)
let kick = 1e9
meas tran kick find vdw at=10n
if (ala gt 1e8) | (alb gt 1e8) | (kick gt 1e8)
  set failed = 1
end
let kick = kick - (ala - alb)*(1 - exp(-0.2))
let fxstart = ala - kick/2
let fxnstart = alb + kick/2
alterparam fxstart=$&fxstart
alterparam fxnstart=$&fxnstart
reset
tran 5p 198n 0 20p
let vdw = v(fx) - v(fxn)
let half = vddc/2
let vd = 1e9
let vdearly = 1e9
let dec = 1e9
let tcq = 1e9
let imon = 1e9
meas tran vd find vdw at=159.8n
meas tran vdearly find vdw at=120n
meas tran dec find v(out) at=197n
meas tran tcq trig v(clk) val=$&half rise=1 targ v(out) val=$&half cross=1
meas tran imon avg i(vmon) from=40n to=155n
if (vd gt 1e8) | (vdearly gt 1e8) | (dec gt 1e8) | (tcq gt 1e8) | (imon gt 1e8)
  set failed = 1
end
let decided = dec gt half
let active = -imon*vddc
set vd_neg1 = $&vd
set early_neg1 = $&vdearly
set dec_neg1 = $&decided
set tcq_neg1 = $&tcq
set active_neg1 = $&active
* IDLE
* With m3 high the legs settle at 0 and vdd, so they start there and the
* supply carries only what the idle gates draw.
alterparam idle=1
alterparam skew=0
alterparam chop=0
alterparam fxstart=0
alterparam fxnstart=$&vddc
reset
tran 5p 30n 0 20p
let half = vddc/2
let imon = 1e9
let amax = 1e9
let bmax = 1e9
meas tran imon avg i(vmon) from=10n to=30n
meas tran amax max v(a) from=5n to=30n
meas tran bmax max v(b) from=5n to=30n
if (imon gt 1e8) | (amax gt 1e8) | (bmax gt 1e8)
  set failed = 1
end
let idle_uw = -imon*vddc*1e6
set idle_uw = $&idle_uw
set amax = $&amax
set bmax = $&bmax

* FIGURES
if $failed = 1
  echo "monblocks: a measurement failed"
  quit 1
end
let slope_0 = ($vd_pos0 - $vd_neg0)/4
let slope_1 = ($vd_neg1 - $vd_pos1)/4
let offset_0 = ($vd_pos0 + $vd_neg0)/2/slope_0
let offset_1 = -($vd_pos1 + $vd_neg1)/2/slope_1
let offset_chopped = (offset_0 + offset_1)/2
let drift = vector(4)
let drift[0] = abs($vd_pos0 - $early_pos0)
let drift[1] = abs($vd_neg0 - $early_neg0)
let drift[2] = abs($vd_pos1 - $early_pos1)
let drift[3] = abs($vd_neg1 - $early_neg1)
let settle_drift_mv = vecmax(drift)*1e3
let vdiff_mv_per_deg = slope_0*1e3
let vdiff_chop_mv_per_deg = slope_1*1e3
let active_power_mw = $active_pos0*1e3
let idle_power_mw = $idle_uw*1e-3
let idle_a_max_v = $amax
let idle_b_max_v = $bmax
let decision_pos = $dec_pos0
let decision_neg = $dec_neg0
let decision_pos_chop = $dec_pos1
let decision_neg_chop = $dec_neg1
echo "vdiff_mv_per_deg = $&vdiff_mv_per_deg"
echo "vdiff_chop_mv_per_deg = $&vdiff_chop_mv_per_deg"
echo "decision_pos = $&decision_pos"
echo "decision_neg = $&decision_neg"
echo "decision_pos_chop = $&decision_pos_chop"
echo "decision_neg_chop = $&decision_neg_chop"
echo "offset_deg = $&offset_0"
echo "offset_chop_deg = $&offset_1"
echo "offset_chopped_deg = $&offset_chopped"
echo "settle_drift_mv = $&settle_drift_mv"
let delay = $tcq_pos0*1e12
echo "clk_to_out_ps = $&delay"
let delay = $tcq_neg0*1e12
echo "clk_to_out_ps = $&delay"
let delay = $tcq_pos1*1e12
echo "clk_to_out_ps = $&delay"
let delay = $tcq_neg1*1e12
echo "clk_to_out_ps = $&delay"
echo "active_power_mw = $&active_power_mw"
echo "idle_power_mw = $&idle_power_mw"
echo "idle_a_max_v = $&idle_a_max_v"
echo "idle_b_max_v = $&idle_b_max_v"
.endc

.end

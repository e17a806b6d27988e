duty trim, skew trim and spine buffer at 800 MHz

.option method=trap
.param period=1.25n

* SUPPLIES
* The chain has its own supply so that power leaves out the driver and the bias.
Vdd vdd 0 {vdd}
Vchain vchain 0 {vdd}

* BIAS
XRB vdd ib 0 sky130_fd_pr__res_high_po w=0.35 l=110
XMB ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK DRIVER
.subckt driver vdd vss a y
XMP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

Vclk clk 0 pulse(0 {vdd} 0.1n 75p 75p {period/2-75p} {period})
Xdrv vdd 0 clk in driver

* CODES
Vd0 dc0 0 0
Vd1 dc1 0 0
Vd2 dc2 0 0
Vd3 dc3 0 0
Vd4 dc4 0 0
Vd5 dc5 0 {vdd}
Rd0 dc0 d0 1k
Rd1 dc1 d1 1k
Rd2 dc2 d2 1k
Rd3 dc3 d3 1k
Rd4 dc4 d4 1k
Rd5 dc5 d5 1k
Vs0 sc0 0 0
Vs1 sc1 0 0
Vs2 sc2 0 0
Vs3 sc3 0 0
Vs4 sc4 0 0
Vs5 sc5 0 0
Vs6 sc6 0 {vdd}
Rs0 sc0 s0 1k
Rs1 sc1 s1 1k
Rs2 sc2 s2 1k
Rs3 sc3 s3 1k
Rs4 sc4 s4 1k
Rs5 sc5 s5 1k
Rs6 sc6 s6 1k

* CHAIN
Xduty vchain 0 ib in d0 d1 d2 d3 d4 d5 dout kq_duty
Xskew vchain 0 dout s0 s1 s2 s3 s4 s5 s6 sout kq_skew
Xspine vchain 0 sout out kq_spine
Cspine out 0 150f

.control
set num_threads=1
* A cstep above 1 gives a coarse sweep for tuning, and the steps are then averaged over cstep codes.
if $?cstep = 0
  set cstep = 1
end
op
let vsup = v(vdd)
set vs = "$&vsup"
setplot const
let half = $vs/2

* NOMINAL CODES
tran 2p 6.2n 0 5p
let tr = 0
let tn = 0
let tf = 0
let t20 = 0
let t80 = 0
meas tran tr when v(out)=half rise=1 td=3.6n > /dev/null
meas tran tn when v(out)=half rise=2 td=3.6n > /dev/null
meas tran tf when v(out)=half fall=1 td=$&tr > /dev/null
* Edge levels are searched from just before tr, because at ss the previous edge ends near 3.6 ns.
let tedge = tr - 0.3n
meas tran t20 when v(out)=0.2*$vs rise=1 td=$&tedge > /dev/null
meas tran t80 when v(out)=0.8*$vs rise=1 td=$&t20 > /dev/null
meas tran iavg avg i(vchain) from=tr to=tn > /dev/null
let duty = 100*(tf-tr)/(tn-tr)
let rise_ps = 1e12*(t80-t20)
let power_mw = -1e3*iavg*$vs
if (tr gt 0) & (tn gt tr) & (tf gt tr) & (tf lt tn) & (t80 gt t20)
  echo "duty_nominal_pct = $&duty"
  echo "rise_ps = $&rise_ps"
  echo "power_mw = $&power_mw"
else
  echo "nominal measure failed"
end
setplot const
destroy all

* DUTY SWEEP
let code = 0
let dprev = 0
let dstep = 0
let dlow = 0
let dhigh = 0
let dfail = 0
while code lt 64
  let rest = code
  let bit = rest - 2*floor(rest/2)
  alter @vd0[dc] = bit*$vs
  let rest = (rest - bit)/2
  let bit = rest - 2*floor(rest/2)
  alter @vd1[dc] = bit*$vs
  let rest = (rest - bit)/2
  let bit = rest - 2*floor(rest/2)
  alter @vd2[dc] = bit*$vs
  let rest = (rest - bit)/2
  let bit = rest - 2*floor(rest/2)
  alter @vd3[dc] = bit*$vs
  let rest = (rest - bit)/2
  let bit = rest - 2*floor(rest/2)
  alter @vd4[dc] = bit*$vs
  let rest = (rest - bit)/2
  alter @vd5[dc] = rest*$vs
  tran 2p 6.2n 0 5p
  let tr = 0
  let tn = 0
  let tf = 0
  meas tran tr when v(out)=const.half rise=1 td=3.6n > /dev/null
  meas tran tn when v(out)=const.half rise=2 td=3.6n > /dev/null
  meas tran tf when v(out)=const.half fall=1 td=$&tr > /dev/null
  let ok = (tr gt 0) & (tn gt tr) & (tf gt tr) & (tf lt tn)
  let duty = 100*(tf-tr)/(tn-tr)
  set okv = "$&ok"
  set dv = "$&duty"
  setplot const
  destroy all
  if $okv = 0
    let dfail = 1
  end
  let dnow = $dv
  echo "duty code $&code $&dnow"
  if code = 0
    let dlow = dnow
  end
  if code = 63
    let dhigh = dnow
  end
  if (code gt 16) & (code lt 48)
    if abs(dnow - dprev) gt dstep
      let dstep = abs(dnow - dprev)
    end
  end
  let dprev = dnow
  let code = code + $cstep
end
if dfail = 0
  echo "duty_step_pct = $&dstep"
  echo "duty_range_low_pct = $&dlow"
  echo "duty_range_high_pct = $&dhigh"
else
  echo "duty sweep measure failed"
end
alter @vd0[dc] = 0
alter @vd1[dc] = 0
alter @vd2[dc] = 0
alter @vd3[dc] = 0
alter @vd4[dc] = 0
alter @vd5[dc] = $vs

* SKEW SWEEP
* Both edges are timed from the input edge of the same polarity, and the output is searched from 0.4 ns on,
* since the chain's delay spans about 0.55 to 1.05 ns over the corners and codes.
let code = 0
let rprev = 0
let fprev = 0
let rfirst = 0
let ffirst = 0
let rmax = 0
let rmin = 1
let fmax = 0
let fmin = 1
let qmax = 0
let qmin = 10
let sfail = 0
while code lt 128
  let rest = code
  let bit = rest - 2*floor(rest/2)
  alter @vs0[dc] = bit*$vs
  let rest = (rest - bit)/2
  let bit = rest - 2*floor(rest/2)
  alter @vs1[dc] = bit*$vs
  let rest = (rest - bit)/2
  let bit = rest - 2*floor(rest/2)
  alter @vs2[dc] = bit*$vs
  let rest = (rest - bit)/2
  let bit = rest - 2*floor(rest/2)
  alter @vs3[dc] = bit*$vs
  let rest = (rest - bit)/2
  let bit = rest - 2*floor(rest/2)
  alter @vs4[dc] = bit*$vs
  let rest = (rest - bit)/2
  let bit = rest - 2*floor(rest/2)
  alter @vs5[dc] = bit*$vs
  let rest = (rest - bit)/2
  alter @vs6[dc] = rest*$vs
  tran 2p 6.2n 0 5p
  let ti = 0
  let tr = 0
  let tj = 0
  let tf = 0
  meas tran ti when v(in)=const.half rise=4 > /dev/null
  let tw = ti + 0.4n
  meas tran tr when v(out)=const.half rise=1 td=$&tw > /dev/null
  meas tran tj when v(in)=const.half fall=1 td=$&ti > /dev/null
  let tx = tj + 0.4n
  meas tran tf when v(out)=const.half fall=1 td=$&tx > /dev/null
  let ok = (ti gt 0) & (tr gt tw) & (tj gt ti) & (tf gt tx)
  let rdelay = tr - ti
  let fdelay = tf - tj
  set okv = "$&ok"
  set rv = "$&rdelay"
  set fv = "$&fdelay"
  setplot const
  destroy all
  if $okv = 0
    let sfail = 1
  end
  let rnow = $rv
  let fnow = $fv
  echo "skew code $&code rise $&rnow fall $&fnow"
  if code = 0
    let rfirst = rnow
    let ffirst = fnow
  else
    let rstep = rnow - rprev
    let fstep = fnow - fprev
    if rstep gt rmax
      let rmax = rstep
    end
    if rstep lt rmin
      let rmin = rstep
    end
    if fstep gt fmax
      let fmax = fstep
    end
    if fstep lt fmin
      let fmin = fstep
    end
    if rstep gt 0
      let ratio = fstep/rstep
      if ratio gt qmax
        let qmax = ratio
      end
      if ratio lt qmin
        let qmin = ratio
      end
    end
  end
  let rprev = rnow
  let fprev = fnow
  let code = code + 1
end
let smax = rmax
if fmax gt rmax
  let smax = fmax
end
let skew_step_ps = 1e12*smax
let skew_step_deg = 360*smax/1.25n
let skew_rise_step_deg = 360*rmax/1.25n
let skew_fall_step_deg = 360*fmax/1.25n
let skew_range_ps = 1e12*(rprev - rfirst)
let skew_range_deg = 360*(rprev - rfirst)/1.25n
let skew_fall_range_ps = 1e12*(fprev - ffirst)
let skew_fall_rise_ratio = (fprev - ffirst)/(rprev - rfirst)
let skew_monotonic = (rmin gt 0) & (fmin gt 0)
if sfail = 0
  echo "skew_step_ps = $&skew_step_ps"
  echo "skew_step_deg = $&skew_step_deg"
  echo "skew_rise_step_deg = $&skew_rise_step_deg"
  echo "skew_fall_step_deg = $&skew_fall_step_deg"
  echo "skew_range_ps = $&skew_range_ps"
  echo "skew_range_deg = $&skew_range_deg"
  echo "skew_fall_range_ps = $&skew_fall_range_ps"
  echo "skew_fall_rise_ratio = $&skew_fall_rise_ratio"
  echo "skew_fall_rise_step_ratio_min = $&qmin"
  echo "skew_fall_rise_step_ratio_max = $&qmax"
  echo "skew_monotonic = $&skew_monotonic"
else
  echo "skew sweep measure failed"
  quit 1
end
.endc
.end

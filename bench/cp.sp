kq_cp pump currents, matching over vctrl and locked-state charge

.param vc = 1.0
.param c0 = 0 c1 = 0 k0 = 0 k1 = 1 k2 = 1 k3 = 0
.param uplo = 1 uphi = 1 dnlo = 0 dnhi = 0

Vdd vdd 0 {vdd}

* BIAS
xbias vdd 0 vdd ib_cp ib_d2s ib_duty ib_vhold kq_bias

* CODES
Vn0 n0r 0 {c0*vdd}
Vn1 n1r 0 {c1*vdd}
Vg0 g0r 0 {k0*vdd}
Vg1 g1r 0 {k1*vdd}
Vg2 g2r 0 {k2*vdd}
Vg3 g3r 0 {k3*vdd}
Rn0 n0r n0 1k
Rn1 n1r n1 1k
Rg0 g0r g0 1k
Rg1 g1r g1 1k
Rg2 g2r g2 1k
Rg3 g3r g3 1k

* PFD-LIKE DRIVE
* Each line has its own two-inverter driver, so true and complement cross
* near mid-rail with edges of about 60 ps at the pump pins.
.subckt drv vdd vss in out
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends drv
Vup upr 0 PULSE({uplo*vdd} {uphi*vdd} 2n 75p 75p 75p 10n)
Vupb upbr 0 PULSE({(1-uplo)*vdd} {(1-uphi)*vdd} 2n 75p 75p 75p 10n)
Vdn dnr 0 PULSE({dnlo*vdd} {dnhi*vdd} 2n 75p 75p 75p 10n)
Vdnb dnbr 0 PULSE({(1-dnlo)*vdd} {(1-dnhi)*vdd} 2n 75p 75p 75p 10n)
xdup vdd 0 upr up drv
xdupb vdd 0 upbr upb drv
xddn vdd 0 dnr dn drv
xddnb vdd 0 dnbr dnb drv

* PUMP
xcp vdd 0 ib_cp up upb dn dnb n0 n1 g0 g1 g2 g3 vctrl kq_cp

* VCTRL HOLD
Vhold vh 0 {vc}
XRh vctrl vh 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

.option method=trap

.control
op
let top = v(vdd) - 0.4
set vtop = "$&top"

* GAIN TABLE, MIDDLE OF THE WINDOW
* Each code is the mean of the up and the down current, as the loop sees it.
alterparam vc = 1.0
alterparam uphi = 1
alterparam dnhi = 0
set smax = 0
set smin = 100
foreach nv 6 7 8
  let nsel0 = $nv - 6 - 2 * floor(($nv - 6) / 2)
  let nsel1 = floor(($nv - 6) / 2)
  set a0 = "$&nsel0"
  set a1 = "$&nsel1"
  alterparam c0 = $a0
  alterparam c1 = $a1
  set iprev = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let kv = $k
    let bit0 = kv - 2 * floor(kv / 2)
    let bit1 = floor(kv / 2) - 2 * floor(kv / 4)
    let bit2 = floor(kv / 4) - 2 * floor(kv / 8)
    let bit3 = floor(kv / 8)
    set b0 = "$&bit0"
    set b1 = "$&bit1"
    set b2 = "$&bit2"
    set b3 = "$&bit3"
    alterparam k0 = $b0
    alterparam k1 = $b1
    alterparam k2 = $b2
    alterparam k3 = $b3
    alterparam uplo = 1
    alterparam dnlo = 0
    reset
    op
    let iv = i(Vhold)
    set iup = "$&iv"
    alterparam uplo = 0
    alterparam dnlo = 1
    reset
    op
    let iv = ($iup - i(Vhold)) / 2
    let icp = iv * 1e6
    let ratio = iv / ($nv * 5e-6)
    echo "config: N $nv, gain code $k"
    echo "icp_ua = $&icp"
    echo "gain_ratio = $&ratio"
    if $k > 0
      let st = (iv / $iprev - 1) * 100
      if st > $smax
        set smax = "$&st"
      end
      if st < $smin
        set smin = "$&st"
      end
    end
    set iprev = "$&iv"
  end
end
echo "gain_step_max_pct = $smax"
echo "gain_step_min_pct = $smin"

* UP AND DOWN CURRENTS OVER THE WINDOW
foreach vcx 0.6 1.0 $vtop
  alterparam vc = $vcx
  foreach cfg 615 715 815 800 806
    let cv = $cfg
    let nv = floor(cv / 100)
    let kv = cv - 100 * nv
    let nsel0 = nv - 6 - 2 * floor((nv - 6) / 2)
    let nsel1 = floor((nv - 6) / 2)
    let bit0 = kv - 2 * floor(kv / 2)
    let bit1 = floor(kv / 2) - 2 * floor(kv / 4)
    let bit2 = floor(kv / 4) - 2 * floor(kv / 8)
    let bit3 = floor(kv / 8)
    set nn = "$&nv"
    set kk = "$&kv"
    set a0 = "$&nsel0"
    set a1 = "$&nsel1"
    set b0 = "$&bit0"
    set b1 = "$&bit1"
    set b2 = "$&bit2"
    set b3 = "$&bit3"
    alterparam c0 = $a0
    alterparam c1 = $a1
    alterparam k0 = $b0
    alterparam k1 = $b1
    alterparam k2 = $b2
    alterparam k3 = $b3
    alterparam uplo = 1
    alterparam dnlo = 0
    reset
    op
    let iv = i(Vhold) * 1e6
    set iup = "$&iv"
    alterparam uplo = 0
    alterparam dnlo = 1
    reset
    op
    let idn = -i(Vhold) * 1e6
    let iup = $iup
    let mis = 200 * (iup - idn) / (iup + idn)
    echo "config: vctrl $vcx V, N $nn, gain code $kk"
    echo "icp_up_ua = $&iup"
    echo "icp_dn_ua = $&idn"
    echo "mismatch_pct = $&mis"
  end
end

* LOCKED STATE, N = 8, NOMINAL CODE
alterparam c0 = 0
alterparam c1 = 1
alterparam k0 = 0
alterparam k1 = 1
alterparam k2 = 1
alterparam k3 = 0
foreach vcx 0.6 1.0 $vtop
  alterparam vc = $vcx
  alterparam uplo = 1
  alterparam uphi = 1
  alterparam dnlo = 0
  alterparam dnhi = 0
  reset
  op
  let iv = i(Vhold)
  set iref = "$&iv"
  alterparam uplo = 0
  alterparam uphi = 1
  alterparam dnlo = 0
  alterparam dnhi = 1
  reset
  tran 2p 24n 0 5p
  let iv = i(Vhold)
  let pw = -v(vdd) * i(Vdd)
  let qv = integ(iv)
  let ev = integ(pw)
  linearize qv ev
  let k1 = 12n / 2p
  let k2 = 22n / 2p
  let qnet = qv[k2] - qv[k1]
  let offs = qnet / $iref * 1e12
  let pwu = (ev[k2] - ev[k1]) / 10n * 1e6
  echo "config: vctrl $vcx V, N 8, gain code 6, 150 ps pulses"
  echo "static_offset_ps = $&offs"
  echo "power_uw = $&pwu"
end
.endc

.end

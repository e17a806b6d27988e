keaquad monitor comparator and legs: threshold, decision time and leg time constant

.option method=trap
.param vcm=0.9
.param vdiff=0
.param qs=0
.param tedge=75p
.param tclk=0.5n
.csparam vddc={vdd}
.csparam tclkc={tclk}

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
Vdd vdd 0 {vdd}
Vlo lo 0 0
Rchop lo chop 1k

* DECISION LEGS
* The leg inputs sit at vcm +- vdiff/2 through 1 kOhm, so the operating point
* leaves the legs settled and the comparator kick lands on the leg capacitors.
Vx xs 0 {vcm+vdiff/2}
Vxn xns 0 {vcm-vdiff/2}
Rx xs x 1k
Rxn xns xn 1k
Xleg vdd 0 chop x xn fx fxn kq_rcleg

* COMPARATOR
Vck ckp 0 pulse(0 {vdd} {tclk-tedge/2} {tedge} {tedge} 4n 10n)
Xdck vdd 0 ckp cclk bench_drv
Xcomp vdd 0 cclk fx fxn out kq_comp
Xlogic vdd 0 out outl bench_inv wp=0.84 wn=0.42
.ic v(xcomp.q)={qs*vdd} v(xcomp.qb)={vdd-qs*vdd}

* IDLE LEGS
* An XOR pair with both inputs low drives a second pair of legs from mid-supply
* toward the rails, as the idle monitor does, with an unclocked comparator.
Ra lo a 1k
Rb lo b 1k
Xgate vdd 0 a b ix ixn kq_xor
Xlegi vdd 0 chop ix ixn ifx ifxn kq_rcleg
Rickp lo ickp 1k
Xdicl vdd 0 ickp iclk bench_drv
Xcompi vdd 0 iclk ifx ifxn iout kq_comp
.ic v(xlegi.ma)={vdd/2} v(ifx)={vdd/2} v(xlegi.mb)={vdd/2} v(ifxn)={vdd/2}
.ic v(xcompi.q)=0 v(xcompi.qb)={vdd}

.control
set failed = 0
set unresolved = 0
set window_misses = 0
let half = vddc/2
set half = $&half
let tc = tclkc
let twin = tc + 0.9e-9
let tstop = tc + 1.5e-9
let tphase = tc + 3.9e-9
let tphase_read = tc + 3.8e-9
set tphase = $&tphase
set tphase_read = $&tphase_read
set twin = $&twin
set tstop = $&tstop

* LEG TIME CONSTANT
* Read at 10 and 20 ns as the monitor bench does, and again at 50 and 150 ns
* where the second section has settled.
tran 20p 150n 0 100p
let f1 = 1e9
let f2 = 1e9
let f3 = 1e9
let f4 = 1e9
let g1 = 1e9
let g2 = 1e9
let g3 = 1e9
let g4 = 1e9
meas tran f1 find v(ifx) at=10n
meas tran f2 find v(ifx) at=20n
meas tran f3 find v(ifx) at=50n
meas tran f4 find v(ifx) at=150n
meas tran g1 find v(ifxn) at=10n
meas tran g2 find v(ifxn) at=20n
meas tran g3 find v(ifxn) at=50n
meas tran g4 find v(ifxn) at=150n
if (f1 gt 1e8) | (f2 gt 1e8) | (f3 gt 1e8) | (f4 gt 1e8) | (g1 gt 1e8) | (g2 gt 1e8) | (g3 gt 1e8) | (g4 gt 1e8)
  echo "comp: a leg measurement failed"
  quit 1
end
let g1 = vddc - g1
let g2 = vddc - g2
let g3 = vddc - g3
let g4 = vddc - g4
if (f2 ge f1) | (g2 ge g1) | (f4 ge f3) | (g4 ge g3) | (f4 le 0) | (g4 le 0)
  echo "comp: the idle legs did not relax toward the rails"
  quit 1
end
let tau_early = (10n/ln(f1/f2) + 10n/ln(g1/g2))/2*1e9
let tau_late = (100n/ln(f3/f4) + 100n/ln(g3/g4))/2*1e9
echo "leg_tau_ns = $&tau_early"
echo "leg_tau_late_ns = $&tau_late"
destroy all

* DECISIONS
* For each common mode the threshold is bisected to about 1 nV, and the
* decision time is then taken at the threshold and at 1 uV to 10 mV either
* side. A bisection run that has not regenerated 0.9 ns after the clock, the
* monitor bench's window, is counted and run again to the end of the clock
* phase, where it must have decided.
foreach cm 0.65 0.8 0.95
  alterparam vcm = $cm
  set low = -0.03
  set high = 0.03
  set ends_ok = 1
  foreach end -0.03 0.03
    alterparam vdiff = $end
    alterparam qs = 0
    reset
    tran 2p $tstop 0 5p
    let von = 1e9
    let vop = 1e9
    meas tran von find v(xcomp.on) at=$twin
    meas tran vop find v(xcomp.op) at=$twin
    if (von gt 1e8) | (vop gt 1e8)
      set failed = 1
    end
    let up = vop gt von
    let wrong = up ne ($end gt 0)
    if wrong
      set ends_ok = 0
    end
    destroy all
  end
  if $ends_ok = 0
    echo "comp: the threshold at $cm V is outside +-30 mV"
    set failed = 1
  end
  repeat 26
    let middle = ($low + $high)/2
    set middle = $&middle
    alterparam vdiff = $middle
    reset
    tran 2p $twin 0 5p
    let von = 1e9
    let vop = 1e9
    meas tran von find v(xcomp.on) at=$twin
    meas tran vop find v(xcomp.op) at=$twin
    if (von gt 1e8) | (vop gt 1e8)
      set failed = 1
    end
    let split = abs(von - vop)
    if split lt $half
      let window_misses = $window_misses + 1
      set window_misses = $&window_misses
      reset
      tran 2p $tphase 0 5p
      let von = 1e9
      let vop = 1e9
      meas tran von find v(xcomp.on) at=$tphase_read
      meas tran vop find v(xcomp.op) at=$tphase_read
      if (von gt 1e8) | (vop gt 1e8)
        set failed = 1
      end
      let split = abs(von - vop)
      if split lt $half
        let unresolved = $unresolved + 1
        set unresolved = $&unresolved
      end
    end
    if vop gt von
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let threshold = ($low + $high)/2
  set threshold = $&threshold
  let offset_mv = threshold*1e3
  echo "offset_mv = $&offset_mv"

  * The latch starts low, and high when out stayed low, so that out moves.
  foreach step 0 1e-6 -1e-6 1e-5 -1e-5 1e-4 -1e-4 1e-3 -1e-3 1e-2 -1e-2
    let input = $threshold + $step
    set input = $&input
    alterparam vdiff = $input
    set moved = 0
    set resolved = 1
    foreach start 0 1
      if $moved = 0
        alterparam qs = $start
        reset
        tran 2p $tstop 0 5p
        let sep = abs(v(xcomp.on) - v(xcomp.op))
        let von = 1e9
        let vop = 1e9
        let vout = 1e9
        meas tran von find v(xcomp.on) at=$tstop
        meas tran vop find v(xcomp.op) at=$tstop
        meas tran vout find v(out) at=$tstop
        if (von gt 1e8) | (vop gt 1e8) | (vout gt 1e8)
          set failed = 1
        end
        let split = abs(von - vop)
        if split lt $half
          set resolved = 0
        end
        let up = vop gt von
        let settled_up = vout gt vddc/2
        if up ne settled_up
          echo "comp: out disagrees with the regenerated nodes at $cm V, $input V"
          set failed = 1
        end
        if up ne $start
          set moved = 1
          let tsplit = 1e9
          let tout = 1e9
          meas tran tsplit trig v(cclk) val=$half rise=1 targ sep val=$half rise=1
          meas tran tout trig v(cclk) val=$half rise=1 targ v(out) val=$half cross=1
          if (tsplit gt 1e8) | (tout gt 1e8)
            set failed = 1
          end
          let split_ps = tsplit*1e12
          let out_ps = tout*1e12
          echo "decision_ps = $&out_ps"
          echo "regeneration_ps = $&split_ps"
          echo "* cm $cm V, input $input V: out $&up, regenerated after $&split_ps ps, out after $&out_ps ps"
        end
        destroy all
      end
    end

    * Within a few nV of the threshold the latch's own last state can settle
    * the tie, so out keeps its start value from either start.
    if $moved = 0
      if $resolved = 1
        echo "* cm $cm V, input $input V: resolved to the latch's start state from both starts"
      else
        echo "comp: no decision at $cm V, $input V"
        let unresolved = $unresolved + 1
        set unresolved = $&unresolved
      end
    end
  end
end

* FIGURES
echo "window_misses = $window_misses"
echo "unresolved = $unresolved"
if $failed = 1
  echo "comp: a measurement failed"
  quit 1
end
if $unresolved gt 0
  echo "comp: $unresolved decisions unresolved within the clock phase"
  quit 1
end
.endc

.end

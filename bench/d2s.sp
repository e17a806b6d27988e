converters and duty trims on the ring at 800 MHz

.option method=trap
* Bins follow the width of one finger, which the skew trim's wide switches need.
.option wnflag=1

* SUPPLIES
* The converters have their own supply so that their current is read apart from the ring and the trims.
Vdd vdd 0 {vdd}
Vconv vconv 0 {vdd}

* CODES
Vc_en src_en 0 {vdd}
Rc_en src_en en 1k
Vc_b0 src_b0 0 0
Rc_b0 src_b0 b0 1k
Vc_b1 src_b1 0 0
Rc_b1 src_b1 b1 1k
Vc_b2 src_b2 0 {vdd}
Rc_b2 src_b2 b2 1k
Vc_b3 src_b3 0 0
Rc_b3 src_b3 b3 1k
Vc_hi src_hi 0 {vdd}
Rc_hi src_hi hi 1k
Vc_lo src_lo 0 0
Rc_lo src_lo lo 1k
Vc_dl src_dl 0 0 $ duty bits 0 to 4
Rc_dl src_dl dl 1k
Vc_dh src_dh 0 {vdd} $ duty bit 5
Rc_dh src_dh dh 1k

* CONTROL VOLTAGE
* Band 4 at 0.95 V runs near 800 MHz at tt, where the closed loop locks.
Vctl vctl_src 0 0.95
XRctl vctl_src vctrl 0 sky130_fd_pr__res_high_po w=1 l=2.5
XCctl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* BIAS AND RING
xbias vdd 0 en ib_cp ib_d2s ib_duty ib_vhold kq_bias
xring vdd 0 vctrl b0 b1 b2 b3 ip in qp qn kq_ring

* CONVERTERS AND TAPS
xd2s_i vconv 0 ib_d2s ip in ci kq_d2s
xd2s_q vconv 0 ib_d2s qp qn cq kq_d2s
xd2s_ib vconv 0 ib_d2s in ip cib kq_d2s
xd2s_qb vconv 0 ib_d2s qn qp cqb kq_d2s
xtap_i vdd 0 ci clk kq_tap
xtap_q vdd 0 cq tq kq_tap
xtap_ib vdd 0 cib tib kq_tap
xtap_qb vdd 0 cqb tqb kq_tap
Cwclk clk 0 9f $ divider clock input and wire
Cwtq tq 0 6f $ divider clock input and wire
Cwtib tib 0 6f $ divider clock input and wire
Cwtqb tqb 0 6f $ divider clock input and wire

* PHASE CHAINS
xduty_i vdd 0 ib_duty ci dl dl dl dl dl dh ui kq_duty
xskew_i vdd 0 ui lo lo lo lo lo lo hi wi kq_skew
xspine_i vdd 0 wi phi kq_spine
Cspine_i phi 0 150f
xduty_q vdd 0 ib_duty cq dl dl dl dl dl dh uq kq_duty
xskew_q vdd 0 uq lo lo lo lo lo lo hi wq kq_skew
xspine_q vdd 0 wq phq kq_spine
Cspine_q phq 0 150f
xduty_ib vdd 0 ib_duty cib dl dl dl dl dl dh uib kq_duty
xskew_ib vdd 0 uib lo lo lo lo lo lo hi wib kq_skew
xspine_ib vdd 0 wib phib kq_spine
Cspine_ib phib 0 150f
xduty_qb vdd 0 ib_duty cqb dl dl dl dl dl dh uqb kq_duty
xskew_qb vdd 0 uqb lo lo lo lo lo lo hi wqb kq_skew
xspine_qb vdd 0 wqb phqb kq_spine
Cspine_qb phqb 0 150f

.ic v(ip)={vdd} v(in)=0 v(qp)={vdd/2} v(qn)={vdd/2}

.control
set num_threads=1
tran 25p 24n 0 25p
let half = v(vdd)[0]/2
set failed = 0

* CYCLE
let tr1 = 0
let tr5 = 0
meas tran tr1 when v(ci)=half rise=1 td=16n > /dev/null
meas tran tr5 when v(ci)=half rise=5 td=16n > /dev/null
if (tr1 gt 0) & (tr5 gt tr1)
  let freq_mhz = 4e-6/(tr5 - tr1)
  echo "freq_mhz = $&freq_mhz"
  let iconv = 1
  meas tran iconv avg i(vconv) from=tr1 to=tr5 > /dev/null
  if iconv lt 0
    let conv_ua = -1e6*iconv
    echo "conv_current_ua = $&conv_ua"
  else
    set failed = 1
  end
else
  set failed = 1
end

* DUTY OVER FOUR CYCLES
* The ring's own duty is that of each differential pair, read at its zero crossing.
let ring_i = v(ip) - v(in) + half
let ring_q = v(qp) - v(qn) + half
let ci = v(ci)
let cq = v(cq)
let cib = v(cib)
let cqb = v(cqb)
let phi = v(phi)
let phq = v(phq)
let phib = v(phib)
let phqb = v(phqb)
foreach node ring_i ring_q ci cq cib cqb phi phq phib phqb
  let first = 0
  let last = 0
  meas tran first when $node=half rise=1 td=16n > /dev/null
  meas tran last when $node=half rise=5 td=16n > /dev/null
  if (first le 0) | (last le first)
    set failed = 1
  end
  let high = 0
  let k = 1
  while k le 4
    let ta = 0
    let tb = 0
    meas tran ta when $node=half rise=$&k td=16n > /dev/null
    meas tran tb when $node=half fall=1 td=$&ta > /dev/null
    if (ta lt first) | (tb le ta) | (tb ge last)
      set failed = 1
    end
    let high = high + tb - ta
    let k = k + 1
  end
  if last gt first
    let duty = 100*high/(last - first)
    echo "duty_{$node}_pct = $&duty"
  end
end

* DUTY AT THE END CODES
* Each end code gets a fresh run, and every output must keep toggling.
set vsup = "$&half"
let vfull = 2*half
set vfull = "$&vfull"
foreach code 0 63
  if $code = 0
    alter vc_dh dc=0
  else
    alter vc_dl dc=$vfull
    alter vc_dh dc=$vfull
  end
  tran 25p 24n 0 25p
  foreach node phi phq phib phqb
    let first = 0
    let last = 0
    let tb = 0
    meas tran first when v($node)=$vsup rise=1 td=16n > /dev/null
    meas tran last when v($node)=$vsup rise=5 td=16n > /dev/null
    meas tran tb when v($node)=$vsup fall=1 td=$&first > /dev/null
    if (first le 0) | (last le first) | (tb le first)
      set failed = 1
    else
      let high = 0
      let k = 1
      while k le 4
        let ta = 0
        let tb = 0
        meas tran ta when v($node)=$vsup rise=$&k td=16n > /dev/null
        meas tran tb when v($node)=$vsup fall=1 td=$&ta > /dev/null
        if (ta lt first) | (tb le ta) | (tb ge last)
          set failed = 1
        end
        let high = high + tb - ta
        let k = k + 1
      end
      let duty = 100*high/(last - first)
      echo "duty_code{$code}_{$node}_pct = $&duty"
    end
  end
end

if $failed = 1
  echo "d2s bench measure failed"
  quit 1
end
.endc
.end

.subckt kq_core vdd vss ref bias_en pfd_en rstb n0 n1 b0 b1 b2 b3 g0 g1 g2 g3 hold p0 p1
+ di0 di1 di2 di3 di4 di5 dq0 dq1 dq2 dq3 dq4 dq5
+ dib0 dib1 dib2 dib3 dib4 dib5 dqb0 dqb1 dqb2 dqb3 dqb4 dqb5
+ si0 si1 si2 si3 si4 si5 si6 sq0 sq1 sq2 sq3 sq4 sq5 sq6
+ sib0 sib1 sib2 sib3 sib4 sib5 sib6 sqb0 sqb1 sqb2 sqb3 sqb4 sqb5 sqb6
+ m0 m1 m2 m3 chop cclk
+ phi phq phib phqb fb cmp vctrl

* BIAS
xbias vdd vss bias_en ib_cp ib_d2s ib_duty ib_vhold kq_bias

* LOOP
xpfd vdd vss pfd_en ref fb up upb dn dnb kq_pfd
xcp vdd vss ib_cp up upb dn dnb n0 n1 g0 g1 g2 g3 vctrl kq_cp
xlf vctrl vss kq_lf
xhold vdd vss hold p0 p1 vctrl kq_vhold

* OSCILLATOR, CONVERTERS AND TAPS
xvco vdd vdd vss ib_d2s vctrl b0 b1 b2 b3 ci cq cib cqb clk kq_vco

* DIVIDER
xdiv vdd vss clk n0 n1 rstb fb kq_div

* PHASE I
xduty_i vdd vss ib_duty ci di0 di1 di2 di3 di4 di5 ui kq_duty
xskew_i vdd vss ui si0 si1 si2 si3 si4 si5 si6 wi kq_skew
xspine_i vdd vss wi phi kq_spine

* PHASE Q
xduty_q vdd vss ib_duty cq dq0 dq1 dq2 dq3 dq4 dq5 uq kq_duty
xskew_q vdd vss uq sq0 sq1 sq2 sq3 sq4 sq5 sq6 wq kq_skew
xspine_q vdd vss wq phq kq_spine

* PHASE IB
xduty_ib vdd vss ib_duty cib dib0 dib1 dib2 dib3 dib4 dib5 uib kq_duty
xskew_ib vdd vss uib sib0 sib1 sib2 sib3 sib4 sib5 sib6 wib kq_skew
xspine_ib vdd vss wib phib kq_spine

* PHASE QB
xduty_qb vdd vss ib_duty cqb dqb0 dqb1 dqb2 dqb3 dqb4 dqb5 uqb kq_duty
xskew_qb vdd vss uqb sqb0 sqb1 sqb2 sqb3 sqb4 sqb5 sqb6 wqb kq_skew
xspine_qb vdd vss wqb phqb kq_spine

* CLOCK SPINE LOADS
Cspine_i phi vss 150f $ clock-spine wire, 150 fF a phase
Cspine_q phq vss 150f $ clock-spine wire, 150 fF a phase
Cspine_ib phib vss 150f $ clock-spine wire, 150 fF a phase
Cspine_qb phqb vss 150f $ clock-spine wire, 150 fF a phase

* SKEW MONITOR
xmux vdd vss phi phq phib phqb m0 m1 m2 m3 chop ma mb kq_monmux
xxor vdd vss ma mb mx mxn kq_xor
xleg vdd vss chop mx mxn fx fxn kq_rcleg
xcomp vdd vss cclk fx fxn cmp kq_comp
.ends kq_core

.subckt kq_vco vring vdd vss ib vctrl b0 b1 b2 b3 ci cq cib cqb clk

* RING
xring vring vss vctrl b0 b1 b2 b3 ip in qp qn kq_ring

* CONVERTERS
xd2s_i vdd vss ib ip in ci kq_d2s
xd2s_q vdd vss ib qp qn cq kq_d2s
xd2s_ib vdd vss ib in ip cib kq_d2s
xd2s_qb vdd vss ib qn qp cqb kq_d2s

* FEEDBACK TAP AND DUMMIES
* Every converter carries the same tap so that all four ring nodes see one load.
xtap_i vdd vss ci clk kq_tap
xtap_q vdd vss cq tq kq_tap
xtap_ib vdd vss cib tib kq_tap
xtap_qb vdd vss cqb tqb kq_tap
Cwclk clk vss 3f $ wire estimate
Cwtq tq vss 6f $ estimate of the divider's 3 fF clock input and its wire
Cwtib tib vss 6f $ estimate of the divider's 3 fF clock input and its wire
Cwtqb tqb vss 6f $ estimate of the divider's 3 fF clock input and its wire
.ends kq_vco

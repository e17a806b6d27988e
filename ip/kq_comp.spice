.subckt kq_comp vdd vss clk inp inn out

* CLOCK
XMKN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch tail on within 40 ps of clk
XMKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the latch tail in reset

* INPUT STAGE
* The pair is low-threshold so that it still integrates with the legs near 0.65 V.
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limits the discharge at high common mode
XMIP di1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.18 nf=4 ad=1.74 as=2.61 pd=14.9 ps=20.9 $ 2.2 um2 for offset
XMIN di2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.18 nf=4 ad=1.74 as=2.61 pd=14.9 ps=20.9 $ 2.2 um2 for offset
XMR1 di1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small clock kick on di1
XMR2 di2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small clock kick on di2

* LATCH
* The latch has its own tail, so its regeneration does not depend on the input
* common mode. di1 and di2 hold both sides low in reset and release them.
XMLT ltail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58 $ twice the pair it feeds
XMLP1 lo1 lo2 ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ sets the regeneration time
XMLP2 lo2 lo1 ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ sets the regeneration time
XMLN1 lo1 lo2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos, pulls the loser down
XMLN2 lo2 lo1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos, pulls the loser down
XMH1 lo1 di1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2 for offset, weak so the latch starts early
XMH2 lo2 di2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2 for offset, weak so the latch starts early

* LATCH BUFFERS
* on falls when inp wins. The inverters keep the SR latch's state off lo1 and
* lo2, where its load would shift the threshold with the last decision.
XMBN1 on lo1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one latch input
XMBP1 on lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one latch input
XMBN2 op lo2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as on
XMBP2 op lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as on

* SR LATCH
XMSN1 q on sn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack
XMSN2 sn1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack
XMSP1 q on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches nfet stack
XMSP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches nfet stack
XMRN1 qb op rn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack
XMRN2 rn1 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack
XMRP1 qb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches nfet stack
XMRP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches nfet stack

* OUTPUT
XMON out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one logic input
XMOP out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for equal edges
XMDN qd q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, balances q against qb
XMDP qd q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dummy, balances q against qb

* WIRES
Cwclkb clkb vss 1f $ wire estimate
Cwtail tail vss 1f $ wire estimate
Cwdi1 di1 vss 1f $ wire estimate
Cwdi2 di2 vss 1f $ wire estimate
Cwltail ltail vss 1f $ wire estimate
Cwlo1 lo1 vss 1f $ wire estimate
Cwlo2 lo2 vss 1f $ wire estimate
Cwon on vss 1f $ wire estimate
Cwop op vss 1f $ wire estimate
Cwq q vss 1f $ wire estimate
Cwqb qb vss 1f $ wire estimate
Cwqd qd vss 0.5f $ wire estimate
Cwout out vss 2f $ wire estimate
.ends kq_comp

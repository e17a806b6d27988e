.subckt kq_ring vdd vss vctrl b0 b1 b2 b3 ip in qp qn

* Stage 2 feeds stage 1 crossed, so each stage adds a quarter period and qp lags ip by 90 deg.

* STAGE 1
XMN1a in qn t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2x minimum length for flicker
XMN1b ip qp t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP1a in ip vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ minimum length for speed, half the pair width so the tail always wins the latch
XMP1b ip in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMT1 t1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ triode tail, tunes the cell current over the window
XMA1 t1 vdd vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=4 ad=1.015 as=1.5225 pd=8.16 ps=12.24 $ runs the ring at about 2/3 of the band top with vctrl at vss, and no wider so that each band tunes across a band step

* STAGE 2
XMN2a qn ip t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN2b qp in t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP2a qn qp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMP2b qp qn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMT2 t2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMA2 t2 vdd vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=4 ad=1.015 as=1.5225 pd=8.16 ps=12.24

* BANDS
* Each off switch node is pulled to vdd so that it never floats and its junction stays reverse biased.

XCip0 ip ips0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ unit of about 12 fF, a 16% step between the two fastest bands
XMSip0 ips0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on-resistance far below the unit's 17 kOhm at 800 MHz
XMUip0 ips0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only holds the off node
XCip1 ip ips1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=4.8
XMSip1 ips1 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMUip1 ips1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCip2 ip ips2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XMSip2 ips2 b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMUip2 ips2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCip3 ip ips3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=9.6 $ binary weighted
XMSip3 ips3 b3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ width follows the capacitance
XMUip3 ips3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCin0 in ins0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XMSin0 ins0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMUin0 ins0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCin1 in ins1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=4.8
XMSin1 ins1 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMUin1 ins1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCin2 in ins2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XMSin2 ins2 b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMUin2 ins2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCin3 in ins3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=9.6
XMSin3 ins3 b3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMUin3 ins3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCqp0 qp qps0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XMSqp0 qps0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMUqp0 qps0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCqp1 qp qps1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=4.8
XMSqp1 qps1 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMUqp1 qps1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCqp2 qp qps2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XMSqp2 qps2 b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMUqp2 qps2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCqp3 qp qps3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=9.6
XMSqp3 qps3 b3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMUqp3 qps3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCqn0 qn qns0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XMSqn0 qns0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMUqn0 qns0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCqn1 qn qns1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=4.8
XMSqn1 qns1 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMUqn1 qns1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCqn2 qn qns2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XMSqn2 qns2 b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMUqn2 qns2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCqn3 qn qns3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=9.6
XMSqn3 qns3 b3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMUqn3 qns3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRES
Cwip ip vss 3f $ wire estimate
Cwin in vss 3f $ wire estimate
Cwqp qp vss 3f $ wire estimate
Cwqn qn vss 3f $ wire estimate
Cwt1 t1 vss 1f $ wire estimate
Cwt2 t2 vss 1f $ wire estimate
.ends kq_ring

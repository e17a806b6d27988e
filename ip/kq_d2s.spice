.subckt kq_d2s vdd vss ib inp inn out

* INPUT PAIR
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 uA, eight times the bias diode, for a fast sum node
XMa xa inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its gate loads the ring
XMb xb inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPa xa xa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-impedance diodes keep the pair fast
XMPb xb xb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PUSH-PULL OUTPUT
* The pull-down runs through one mirror more than the pull-up, so its last mirror is 45% wide to centre the duty.
* The sum node must slew fast, since a slow slope turns every current error and every difference in shape
* between the ring's nodes into duty.
XMPup sum xb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unity mirror
XMPc xn xa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNd xn xn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNdn sum xn vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ set for 50% duty at 800 MHz
XMIn out sum vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tap and the duty trim, about 10 fF
XMIp out sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRES
Cwtail tail vss 1f $ wire estimate
Cwxa xa vss 1f $ wire estimate
Cwxb xb vss 1f $ wire estimate
Cwxn xn vss 1f $ wire estimate
Cwsum sum vss 1f $ wire estimate
Cwout out vss 2f $ wire estimate
.ends kq_d2s

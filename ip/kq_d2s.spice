.subckt kq_d2s vdd vss ib inp inn out

* INPUT PAIR
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA, four times the bias diode
XMa xa inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its gate loads the ring
XMb xb inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPa xa xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-impedance diodes keep the pair fast
XMPb xb xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUSH-PULL OUTPUT
* The pull-down runs through one mirror more than the pull-up, so its mirror is 25% wide to centre the duty.
XMPup sum xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unity mirror
XMPc xn xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNd xn xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNdn sum xn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ set for 50% duty near 700 MHz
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

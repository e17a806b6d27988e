.subckt kq_duty vdd vss ib in d0 d1 d2 d3 d4 d5 out

* BIAS
XMF vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed current of about 18 uA, l=1 mirror of the bias
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode for a high overdrive, so the starving devices stay small
XMPN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the fixed current into the pull-down diode
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode matching the starving nfet

* PULL-DOWN CURRENT DAC
* A set bit takes current from the pull-down diode, so the duty falls as the code rises.
XMU0 t0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit finger of about 0.2 uA, long for a fine step
XMU1 t1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=14 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ unit fingers for ratio
XMU2 t2 ib vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=14 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ unit fingers for ratio
XMU3 t3 ib vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=14 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ unit fingers for ratio
XMU4 t4 ib vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=14 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ unit fingers for ratio
XMU5 t5 ib vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=14 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ unit fingers for ratio
XMS0 vbn d0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMS1 vbn d1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMS2 vbn d2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMS3 vbn d3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMS4 vbn d4 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMS5 vbn d5 t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* STARVED INVERTER
* The starving devices sit at the rails and the switches next to the slow node, so neither side loads
* the other's ramp. The charge left on xp or xn gives each ramp a fixed head start.
XMPS xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ pull-up current for 50 % duty at code 32
XMPF xp out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finishes the rising edge once the output has switched
XMPI slow in xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wider than the starving device to keep its drop small
XMNI slow in xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch, wider than the starving device to keep its drop small
XMNS xn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3.5 times the diode, sets the trim range with the DAC
XMNF xn out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finishes the falling edge once the output has switched

* OUTPUT INVERTER
XMPO out slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the skew trim input
XMNO out slow vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives the skew trim input

Cwvbp vbp vss 1f $ wire estimate
Cwvbn vbn vss 1f $ wire estimate
Cwslow slow vss 1f $ wire estimate
Cwout out vss 2f $ wire estimate
.ends

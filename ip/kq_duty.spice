.subckt kq_duty vdd vss ib in d0 d1 d2 d3 d4 d5 out

* BIAS
* The diodes and the starving devices share l=0.5, so the ratios hold and the areas keep the mismatch low.
XMF vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed current of about 18 uA, l=1 mirror of the bias
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ pull-up diode
XMPN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ twice the fixed current, so the DAC takes at most a third of the diode
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ pull-down diode

* PULL-DOWN CURRENT DAC
* A set bit takes current from the pull-down diode, so the duty falls as the code rises. A clear bit
* steers its current to vdd instead of stopping it. A stopped l=14 unit falls into triode, and the swing
* of its drain then kicks the shared bias line through its gate, which took about 100 ns to recover at ss.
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

* STEERING
XMBP0 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code inverters, minimum size
XMBN0 db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1 db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP3 db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN3 db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP4 db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN4 db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP5 db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN5 db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR0 vdd db0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the switch, so the unit sees the same drain either way
XMR1 vdd db1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 vdd db2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 vdd db3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 vdd db4 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 vdd db5 t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STARVED INVERTER
* The starving devices sit at the rails and the switches next to the slow node, so neither side loads
* the other's ramp. The charge left on xp or xn gives each ramp a fixed head start.
XMPS xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ pull-up current for 50 % duty at code 32
XMPF xp out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finishes the rising edge once the output has switched
XMPI slow in xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wider than the starving device to keep its drop small
XMNI slow in xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch, wider than the starving device to keep its drop small
XMNS xn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.8 times the diode, sets the trim range with the DAC
XMNF xn out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finishes the falling edge once the output has switched

* OUTPUT INVERTER
XMPO out slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the skew trim input
XMNO out slow vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives the skew trim input

Cwvbp vbp vss 1f $ wire estimate
Cwvbn vbn vss 1f $ wire estimate
Cwslow slow vss 1f $ wire estimate
XCslow slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, lengthens the pull-down ramp that the code sets
Cwout out vss 2f $ wire estimate
.ends

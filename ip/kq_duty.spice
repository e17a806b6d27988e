.subckt kq_duty vdd vss ib in d0 d1 d2 d3 d4 d5 out

* BIAS
* Every pfet of the two mirrors is built of 0.7 um fingers at l=0.5, and every DAC unit and its diode of
* 0.42 um fingers at l=14, so each ratio is one of finger counts and holds at every corner. A width over nf
* carries 0.5 nm more than its fingers, because a finger rounded below 0.42 um finds no model bin.
XMF vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed current of about 20 uA into the pull-up diode
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 nf=4 ad=0.406 as=0.609 pd=3.98 ps=5.97 $ pull-up diode, four fingers for a low overdrive, which cut the duty's move from ff to ss by a third against two
XMF2 vbr ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the same current into a diode that no code moves
XMPD2 vbr vbr vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 nf=2 ad=0.203 as=0.406 pd=1.99 ps=3.98 $ reference of the pull-down and of both DACs
XMPN vbn vbr vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 nf=4 ad=0.406 as=0.609 pd=3.98 ps=5.97 $ twice the fixed current into the pull-down diode
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ pull-down diode
XMPR vbu vbr vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.99 ps=1.99 $ one finger, half the fixed current
XMUD vbu vbu vss vss sky130_fd_pr__nfet_01v8 w=20.1605 l=14 nf=48 ad=2.9232 as=3.045 pd=34.08 ps=35.5 $ 48 units, so a pull-down unit takes 1/192 of the diode's current
XMPR2 vbw vbr vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.99 ps=1.99 $ one finger, half the fixed current
XMUD2 vbw vbw vss vss sky130_fd_pr__nfet_01v8 w=13.4405 l=14 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ 32 units, so a pull-up unit adds 1/64 of the fixed current

* CURRENT DACS
* A set bit takes its unit from the pull-down diode and adds its twin to the pull-up diode, so the pull-down
* ramp lengthens and the pull-up ramp shortens, and the duty falls as the code rises. The two ramps bend
* opposite ways, which keeps the step nearly even over the codes. A clear bit steers both units to vdd, so
* no unit falls into triode and kicks its gate line.
XMU0 t0 vbu vss vss sky130_fd_pr__nfet_01v8 w=0.4205 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit finger of about 0.2 uA, long for matching
XMS0 vbn d0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMR0 vdd db0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the switch, so the unit sees the same drain either way
XMV0 v0 vbw vss vss sky130_fd_pr__nfet_01v8 w=0.4205 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up unit of about 0.3 uA
XMW0 vbp d0 v0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX0 vdd db0 v0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU1 t1 vbu vss vss sky130_fd_pr__nfet_01v8 w=0.8405 l=14 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ unit fingers for ratio
XMS1 vbn d1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1 vdd db1 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV1 v1 vbw vss vss sky130_fd_pr__nfet_01v8 w=0.8405 l=14 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMW1 vbp d1 v1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX1 vdd db1 v1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2 t2 vbu vss vss sky130_fd_pr__nfet_01v8 w=1.6805 l=14 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ unit fingers for ratio
XMS2 vbn d2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 vdd db2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2 v2 vbw vss vss sky130_fd_pr__nfet_01v8 w=1.6805 l=14 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XMW2 vbp d2 v2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2 vdd db2 v2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3 t3 vbu vss vss sky130_fd_pr__nfet_01v8 w=3.3605 l=14 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ unit fingers for ratio
XMS3 vbn d3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 vdd db3 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV3 v3 vbw vss vss sky130_fd_pr__nfet_01v8 w=3.3605 l=14 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XMW3 vbp d3 v3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX3 vdd db3 v3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4 t4 vbu vss vss sky130_fd_pr__nfet_01v8 w=6.7205 l=14 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78 $ unit fingers for ratio
XMS4 vbn d4 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 vdd db4 t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV4 v4 vbw vss vss sky130_fd_pr__nfet_01v8 w=6.7205 l=14 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78
XMW4 vbp d4 v4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX4 vdd db4 v4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU5 t5 vbu vss vss sky130_fd_pr__nfet_01v8 w=13.4405 l=14 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14 $ unit fingers for ratio
XMS5 vbn d5 t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 vdd db5 t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV5 v5 vbw vss vss sky130_fd_pr__nfet_01v8 w=13.4405 l=14 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
XMW5 vbp d5 v5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX5 vdd db5 v5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CODE INVERTERS
XMBP0 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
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

* STARVED INVERTER
* The starving devices sit at the rails and the switches next to the slow node, so neither side loads
* the other's ramp. The charge left on xp or xn gives each ramp a fixed head start.
XMPS xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=10 ad=1.015 as=1.218 pd=9.95 ps=11.94 $ ten fingers of the diode, sets the duty at code 32
XMPF xp out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finishes the rising edge once the output has switched
XMPI slow in xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wider than the starving device to keep its drop small
XMNI slow in xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch, wider than the starving device to keep its drop small
XMNS xn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.8 times the diode
XMNF xn out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ finishes the falling edge once the output has switched

* OUTPUT INVERTER
XMPO out slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the skew trim input
XMNO out slow vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives the skew trim input

* WIRES
Cwvbp vbp vss 1f $ wire estimate
Cwvbr vbr vss 1f $ wire estimate
Cwvbn vbn vss 1f $ wire estimate
Cwvbu vbu vss 2f $ wire estimate
Cwvbw vbw vss 2f $ wire estimate
Cwslow slow vss 1f $ wire estimate
XCslow slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, lengthens both ramps
Cwout out vss 2f $ wire estimate
.ends

.subckt kq_skew vdd vss in s0 s1 s2 s3 s4 s5 s6 out

* FIRST LOADED STAGE
* A set bit grounds its gate loads, so both edges move later as the code rises.
* The two loaded nodes switch in opposite directions, so every edge crosses one
* rising and one falling gate load and sees the same charge.
XMP1 first in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ sets the step with XMN1, gate kept at the duty trim's load
XMN1 first in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sets the step with XMP1, gate kept at the duty trim's load
XMC0a c0 first c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.196 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the unit on each node, length levels bit 0 against bit 1
XMW0a c0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
* A pull-up as wide as the switch holds an off load firmly at vdd, so an off
* load weighs the same per finger in every bit.
XMU0a c0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up
XMC1a c1 first c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.336 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit finger, 1.8 % longer to level the steps at ss
XMW1a c1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU1a c1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2a c2 first c2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.333 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ unit fingers, 0.9 % longer to level the steps at ss
XMW2a c2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMU2a c2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMC3a c3 first c3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.331 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ unit fingers, 0.3 % longer to level the steps at ss
XMW3a c3 s3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XMU3a c3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XMC4a c4 first c4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.331 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ unit fingers, 0.3 % longer to level the steps at ss
XMW4a c4 s4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XMU4a c4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XMC5a c5 first c5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.33 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ unit fingers, sets the unit length
XMW5a c5 s5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XMU5a c5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XMC6a c6 first c6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.33 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ unit fingers, sets the range
XMW6a c6 s6 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
XMU6a c6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14

* RESTORING PAIR
XMPI inner first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the edge of the first loaded node
XMNI inner first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge of the first loaded node
XMPD drive inner vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about 1.3 into the second driver
XMND drive inner vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout about 1.3 into the second driver

* SECOND LOADED STAGE
* Driven from restored edges, since a loaded node driving the second stage directly
* made the falling step 19 % larger than the rising one.
XMP2 second drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as XMP1
XMN2 second drive vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ slightly weaker than XMN1 to balance the rising and falling steps
XMC0b e0 second e0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.196 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW0b e0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU0b e0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1b e1 second e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.336 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1b e1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU1b e1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2b e2 second e2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.333 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMW2b e2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMU2b e2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XMC3b e3 second e3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.331 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XMW3b e3 s3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XMU3b e3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XMC4b e4 second e4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.331 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XMW4b e4 s4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XMU4b e4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XMC5b e5 second e5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.33 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XMW5b e5 s5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XMU5b e5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XMC6b e6 second e6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.33 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
XMW6b e6 s6 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
XMU6b e6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14

* RESTORING STAGE
XMPM mid second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the edge of the second loaded node
XMNM mid second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge of the second loaded node

* OUTPUT INVERTER
XMPB out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the spine input
XMNB out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the spine input

Cwfirst first vss 3f $ wire estimate
Cwsecond second vss 3f $ wire estimate
Cwinner inner vss 1f $ wire estimate
Cwdrive drive vss 1f $ wire estimate
Cwmid mid vss 1f $ wire estimate
Cwout out vss 2f $ wire estimate
.ends

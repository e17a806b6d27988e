.subckt kq_skew vdd vss in s0 s1 s2 s3 s4 s5 s6 out

* FIRST LOADED STAGE
* A set bit grounds its gate loads, so the edges move later as the code rises.
XMP1 first in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ falling-edge step with the unit load
XMN1 first in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ rising-edge step with the unit load
XMC0a c0 first c0 vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.3 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 $ unit gate load, widened 17 % for its unshared diffusion
XMW0a c0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
XMU0a c0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the off node at vdd so that it never floats below ground
XMC1a c1 first c1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ widened 18.5 % for its unshared diffusion
XMW1a c1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit fingers for ratio
XMU1a c1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2a c2 first c2 vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.3 nf=2 ad=0.1276 as=0.2552 pd=1.46 ps=2.92 $ half of the bit, widened 4.5 % for less diffusion sharing
XMW2a c2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ unit fingers for ratio
XMU2a c2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3a c3 first c3 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 nf=4 ad=0.2465 as=0.3697 pd=2.86 ps=4.29 $ half of the bit, widened 1 % for less diffusion sharing
XMW3a c3 s3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ unit fingers for ratio
XMU3a c3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4a c4 first c4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.3 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ unit fingers, half of the bit on each node
XMW4a c4 s4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ unit fingers for ratio
XMU4a c4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC5a c5 first c5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.2979 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ half of the bit on each node, 0.7 % shorter to level the code 32 step
XMW5a c5 s5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ unit fingers for ratio
XMU5a c5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC6a c6 first c6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.2964 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ half of the bit on each node, 1.2 % shorter to level the code 64 step
XMW6a c6 s6 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ unit fingers for ratio
XMU6a c6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND LOADED STAGE
XMPM mid first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the edge between the loaded nodes
XMNM mid first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge between the loaded nodes
XMP2 second mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ falling-edge step with the unit load
XMN2 second mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ rising-edge step with the unit load
XMC1b e1 second e1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ widened 18.5 % for its unshared diffusion
XMW1b e1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit fingers for ratio
XMU1b e1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2b e2 second e2 vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.3 nf=2 ad=0.1276 as=0.2552 pd=1.46 ps=2.92 $ half of the bit, widened 4.5 % for less diffusion sharing
XMW2b e2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ unit fingers for ratio
XMU2b e2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3b e3 second e3 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 nf=4 ad=0.2465 as=0.3697 pd=2.86 ps=4.29 $ half of the bit, widened 1 % for less diffusion sharing
XMW3b e3 s3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ unit fingers for ratio
XMU3b e3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4b e4 second e4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.3 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ unit fingers, half of the bit on each node
XMW4b e4 s4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ unit fingers for ratio
XMU4b e4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC5b e5 second e5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.2979 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ half of the bit on each node, 0.7 % shorter to level the code 32 step
XMW5b e5 s5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 $ unit fingers for ratio
XMU5b e5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC6b e6 second e6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.2964 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ half of the bit on each node, 1.2 % shorter to level the code 64 step
XMW6b e6 s6 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14 $ unit fingers for ratio
XMU6b e6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTER
XMPB out second vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the spine input
XMNB out second vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the spine input

Cwfirst first vss 3f $ wire estimate
Cwmid mid vss 1f $ wire estimate
Cwsecond second vss 3f $ wire estimate
Cwout out vss 2f $ wire estimate
.ends

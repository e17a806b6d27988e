.subckt kq_spine vdd vss in out

* PREDRIVER
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fanout about 5 into the driver
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout about 5 into the driver

* DRIVER
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 50 ps edge into 150 fF
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 50 ps edge into 150 fF

Cwmid mid vss 2f $ wire estimate
Cwout out vss 5f $ wire estimate
.ends

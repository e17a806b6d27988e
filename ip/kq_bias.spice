.subckt kq_bias vdd vss en ib_cp ib_d2s ib_duty ib_vhold

* ENABLE
XMEp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BETA MULTIPLIER
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 2 gives about 0.18 V overdrive at 10 uA
XMN2 pb nb rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four fingers of MN1 set K = 4
XR1 rs vss vss sky130_fd_pr__res_high_po w=1.41 l=36 $ sets 10 uA with K = 4
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ long channel for mirror accuracy
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches MP1

* START-UP
XMS1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XMS2 su nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers MS1 once the core runs
XMS3 pb su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick only, off in operation
XMS4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DISABLE CLAMPS
XMDp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDn nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PUMP REFERENCE
* The pump unit is vdd / 2 across RCP, a resistor of the filter's own kind
* and width, so Icp R holds over the resistor corner and temperature and
* follows vdd alone. The beta multiplier only biases the amplifier.
XRD1 vdd rd1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ four equal units of about 100 kOhm, 4.5 uA at 1.8 V
XRD2 rd1 vref vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD3 vref rd3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD4 rd3 rdx vss sky130_fd_pr__res_high_po w=0.35 l=100
XMSD rdx en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.5 kOhm, 0.25 % of the lower leg
XMAT at nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.5 uA tail from MN1
XCC ag cz sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF Miller capacitor splits the gate and vr poles
XRZ cz vr vss sky130_fd_pr__res_high_po w=1.41 l=43.2 $ 10 kOhm, near 1/gm of XMPS, moves the Miller zero off the right half plane
XMA1 ad vr at vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, low offset
XMA2 ag vref at vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMA1
XMA3 ad ad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 ag ad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMA3
XMPS vr ag vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pass device, 5 uA into RCP, small gate load on ag
XRCP1 vr rc1 vss sky130_fd_pr__res_high_po w=1.41 l=195.5 $ four units of about 44 kOhm, 1.41 um wide like the filter
XRCP2 rc1 rc2 vss sky130_fd_pr__res_high_po w=1.41 l=195.5
XRCP3 rc2 rc3 vss sky130_fd_pr__res_high_po w=1.41 l=195.5
XRCP4 rc3 vss vss sky130_fd_pr__res_high_po w=1.41 l=195.5
XMDg ag en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass device off while disabled

* OUTPUT LEGS
XMO1 ib_d2s pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of MP1, 10 uA
XMO2 ib_duty pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of MP1, 10 uA
XMO3 ib_vhold pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of MP1, 10 uA
XMO4 ib_cp ag vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of XMPS, 5 uA

* OUTPUT DIODES
XMD1 ib_d2s ib_d2s vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 ib_duty ib_duty vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 ib_vhold ib_vhold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OFF PULL-DOWNS
XMK1 ib_d2s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 ib_duty enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 ib_vhold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 ib_cp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cwvref vref vss 2f $ wire estimate
Cwag ag vss 3f $ wire estimate
Cwad ad vss 1f $ wire estimate
Cwat at vss 1f $ wire estimate
Cwvr vr vss 3f $ wire estimate
Cwcz cz vss 1f $ wire estimate
Cwenb enb vss 1f $ wire estimate
Cwnb nb vss 2f $ wire estimate
Cwpb pb vss 5f $ wire estimate
Cwrs rs vss 2f $ wire estimate
Cwsu su vss 0.5f $ wire estimate
Cwib_cp ib_cp vss 20f $ wire estimate
Cwib_d2s ib_d2s vss 30f $ wire estimate
Cwib_duty ib_duty vss 30f $ wire estimate
Cwib_vhold ib_vhold vss 10f $ wire estimate
.ends kq_bias

.subckt kq_cp vdd vss ib up upb dn dnb n0 n1 g0 g1 g2 g3 vctrl

* REFERENCE
XMR0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=19 l=4 nf=19 ad=2.9 as=2.9 pd=25.8 ps=25.8 $ nineteen units take the 5 uA from the bias

* GAIN STAGE A, 13/12 ON G0, 14/12 ON G1
XMA12 pa ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 $ 12/19 sets code 0 at 0.63
XMA1 xa1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XSA1 pa g0 xa1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 xa2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ two units
XSA2 pa g1 xa2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=4 nf=14 ad=2.03 as=2.32 pd=18.06 ps=20.64 $ fourteen units, long for matching

* GAIN STAGE B, 19/14 ON G2
XMB14 nbb pa vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=4 nf=14 ad=2.03 as=2.32 pd=18.06 ps=20.64 $ copy of MPA
XMB5 xb pa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five units
XSB5 nbb g2 xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB nbb nbb vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ six units

* GAIN STAGE C, 11/6 ON G3
XMC6 pc nbb vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ copy of MNB
XMC5 xc nbb vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five units
XSC5 pc g3 xc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=11.1 l=2 nf=2 ad=1.61 as=3.22 pd=11.68 ps=23.36 $ 11.1/12 of a pump unit, so a unit carries 5.4 uA at gain 1, 1.08 of the logic's table

* SINK REFERENCE
XMPR nd pc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ copy of MPC
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=2 ad=1.183 as=1.183 pd=8.74 ps=8.74 $ 2 % over a sink unit centres the up and down currents at mid window

* N SELECT
XMI0p n0b n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0n n0b n0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1p n1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1n n1b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SOURCE ARRAY
XMU6 sp pc vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ six units always on
XMU1 xu1 pc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ one unit on n0
XMU2 xu2 pc vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ two units on n1
XSU1 sp n0b xu1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSU2 sp n1b xu2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK ARRAY
XMD6 sn nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ six units always on
XMD1 xd1 nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit on n0
XMD2 xd2 nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units on n1
XSD1 sn n0 xd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 sn n1 xd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING DRIVERS
* A switch conducts only with its gate within about 0.3 V of the rail that
* turns it on, so inputs that cross at mid-rail leave both switches of a
* pair off and the source node stores charge. Skewed inverters make each
* pair close before it opens. Both gates of a pair are driven by the same
* inverter type, which keeps the pulse width.
XGUPp gup up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, the switch gate rises late
XGUPn gup up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down, the switch gate falls early
XGUDp gud upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGUDn gud upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDNp gdn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, the switch gate rises early
XGDNn gdn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-down, the switch gate falls late
XGDDp gdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGDDn gdd dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STEERING
XSUP vctrl gup sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um leaves the source array 0.3 V at 76 uA at the top of the window, ss
XSUD dum gud sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XSUP
XSDN vctrl gdn sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops 0.1 V at 76 uA at the bottom of the window, ss
XSDD dum gdd sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XSDN

* REPLICA BUFFER
* NMOS-input symmetrical OTA. The PMOS of this kit needs about 1 V of gate
* drive, so a PMOS pair cannot follow vctrl at the top of the window.
* The output carries the up and down mismatch current whenever both pump
* halves rest on dum, so every millivolt of offset shifts the locked charge
* by about 1 ps. The mirrors are cascoded and the output scaled by 3 for that.
XMTN tn ib vss vss sky130_fd_pr__nfet_01v8 w=44 l=4 nf=44 ad=6.38 as=6.67 pd=56.76 ps=59.34 $ 20 uA tail, unit fingers of the reference
XMN1 oa vctrl tn vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ weak inversion keeps vgs low, the tail is in triode at vctrl = 0.6 V
XMN2 ob dum tn vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matches XMN1
XMLA sla oa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide load leaves the pair in saturation at the top
XCLA oa bp sla vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide for low saturation voltage at the top
XMLB slb ob vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches XMLA
XCLB ob bp slb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMOA soa oa vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 3 times XMLA for output transconductance
XCOA dum bp soa vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMOB sob ob vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches XMLB
XCOB om bp sob vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNM snm om vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCNM om bn snm vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNO sno om vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 3 times XMNM, matches XMOA
XCNO dum bn sno vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* CASCODE BIAS
XMBN bp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four units, 1.8 uA
XMBP bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ narrow diode leaves 0.2 to 0.3 V across the PMOS mirrors
XMBQ bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matches XMBP
XMBD bn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode leaves about 0.15 V across the NMOS mirrors

* DUMMY NODE HOLD
XCD dum vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF sets the buffer pole

Cwib ib vss 2f $ wire estimate
Cwpa pa vss 2f $ wire estimate
Cwnbb nbb vss 2f $ wire estimate
Cwpc pc vss 5f $ wire estimate
Cwnd nd vss 5f $ wire estimate
Cwsp sp vss 3f $ wire estimate
Cwsn sn vss 3f $ wire estimate
Cwdum dum vss 3f $ wire estimate
Cwtn tn vss 1f $ wire estimate
Cwoa oa vss 1f $ wire estimate
Cwob ob vss 1f $ wire estimate
Cwom om vss 1f $ wire estimate
Cwvctrl vctrl vss 5f $ wire estimate
Cwgup gup vss 1f $ wire estimate
Cwgud gud vss 1f $ wire estimate
Cwgdn gdn vss 1f $ wire estimate
Cwgdd gdd vss 1f $ wire estimate
Cwsla sla vss 1f $ wire estimate
Cwslb slb vss 1f $ wire estimate
Cwsoa soa vss 1f $ wire estimate
Cwsob sob vss 1f $ wire estimate
Cwsnm snm vss 1f $ wire estimate
Cwsno sno vss 1f $ wire estimate
Cwbp bp vss 1f $ wire estimate
Cwbn bn vss 1f $ wire estimate
.ends kq_cp

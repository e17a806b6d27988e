.subckt kq_vhold vdd vss hold p0 p1 vctrl

* CODE INVERTERS
XMIHp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIHn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI0p p0b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0n p0b p0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOW TAP SELECT, P1 P0 = 01
XMLp1 sellb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLp2 sellb p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLp3 sellb p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLn1 sellb hold sl1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLn2 sl1 p0 sl2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLn3 sl2 p1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLip sell sellb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLin sell sellb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HIGH TAP SELECT, P1 P0 = 10
XMHp1 selhb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHp2 selhb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHp3 selhb p0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHn1 selhb hold sh1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMHn2 sh1 p1 sh2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMHn3 sh2 p0b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMHip selh selhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHin selh selhb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MIDDLE TAP SELECT, HOLD AND NEITHER OTHER
XMMp1 sm1 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMMp2 sm2 sell sm1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMMp3 selm selh sm2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMMn1 selm holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMn2 selm sell vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMn3 selm selh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMip selmb selm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMin selmb selm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DIVIDER
* Nine equal units, so the taps sit at 4/9, 5/9 and 6/9 of vdd.
XMDT top holdb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.1 kOhm against 8 kOhm of string
XR1 bot r1 vss sky130_fd_pr__res_high_po w=1.41 l=2.77 $ 0.9 kOhm unit
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=2.77 $ 0.9 kOhm unit
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=2.77 $ 0.9 kOhm unit
XR4 r3 tl vss sky130_fd_pr__res_high_po w=1.41 l=2.77 $ 0.9 kOhm unit
XR5 tl tm vss sky130_fd_pr__res_high_po w=1.41 l=2.77 $ 0.9 kOhm unit
XR6 tm th vss sky130_fd_pr__res_high_po w=1.41 l=2.77 $ 0.9 kOhm unit
XR7 th r7 vss sky130_fd_pr__res_high_po w=1.41 l=2.77 $ 0.9 kOhm unit
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=2.77 $ 0.9 kOhm unit
XR9 r8 top vss sky130_fd_pr__res_high_po w=1.41 l=2.77 $ 0.9 kOhm unit
XMDB bot hold vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the top switch resistance

* TAP SWITCHES
XMTLn tl sell vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.3 kOhm with the PMOS half
XMTLp tl sellb vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTMn tm selm vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.3 kOhm with the PMOS half
XMTMp tm selmb vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTHn th selh vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.3 kOhm with the PMOS half
XMTHp th selhb vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Cwholdb holdb vss 1f $ wire estimate
Cwsell sell vss 1f $ wire estimate
Cwsellb sellb vss 1f $ wire estimate
Cwselh selh vss 1f $ wire estimate
Cwselhb selhb vss 1f $ wire estimate
Cwselm selm vss 1f $ wire estimate
Cwselmb selmb vss 1f $ wire estimate
Cwtl tl vss 2f $ wire estimate
Cwtm tm vss 2f $ wire estimate
Cwth th vss 2f $ wire estimate
Cwvctrl vctrl vss 5f $ wire estimate
.ends kq_vhold

.subckt kq_rcleg vdd vss chop x xn fx fxn

* CHOP PHASE
XMCN chopn chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMCP chopn chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* INPUT SWAP
* chop low: x into leg A (fx), xn into leg B (fxn). chop high: xn into leg A,
* x into leg B. The legs stay on their outputs, so a high chop also swaps the
* comparator inputs and the logic inverts the decision.
XMSAXN x chopn la vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 3 kOhm against 100 kOhm
XMSAXP x chop la vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 3 kOhm against 100 kOhm
XMSAYN xn chop la vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the x switch
XMSAYP xn chopn la vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the x switch
XMSBYN xn chopn lb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as leg A
XMSBYP xn chop lb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as leg A
XMSBXN x chop lb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as leg A
XMSBXP x chopn lb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as leg A

* LEG A
XRA1 la ma vss sky130_fd_pr__res_high_po w=0.35 l=83 $ 83 kOhm, 50 ns at tt with both sections
XCA1 ma vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 $ 350 fF main pole
XRA2 ma fx vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm second section
XCA2 fx vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 150 fF, 3 ns, takes the comparator kick

* LEG B
XRB1 lb mb vss sky130_fd_pr__res_high_po w=0.35 l=83 $ same as leg A
XCB1 mb vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 $ same as leg A
XRB2 mb fxn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same as leg A
XCB2 fxn vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ same as leg A

* WIRES
Cwla la vss 1f $ wire estimate
Cwlb lb vss 1f $ wire estimate
Cwfx fx vss 2f $ wire estimate
Cwfxn fxn vss 2f $ wire estimate
.ends kq_rcleg

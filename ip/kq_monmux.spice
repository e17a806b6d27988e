.subckt kq_monmux vdd vss i q ib qb m0 m1 m2 m3 a b

* SELECT DECODE
XMN0 m0n m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XMP0 m0n m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XMN1 m1n m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XMP1 m1n m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum

* a selects, NOR3 with m3
XMSA0N1 sa0 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0N2 sa0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0P1 sa0p m1 sa0q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0P2 sa0 m0 sa0p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0N3 sa0 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0P3 sa0q m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1N1 sa1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1N2 sa1 m0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1P1 sa1p m1 sa1q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1P2 sa1 m0n sa1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1N3 sa1 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1P3 sa1q m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2N1 sa2 m1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2N2 sa2 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2P1 sa2p m1n sa2q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2P2 sa2 m0 sa2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2N3 sa2 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2P3 sa2q m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3N1 sa3 m1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3N2 sa3 m0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3P1 sa3p m1n sa3q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3P2 sa3 m0n sa3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3N3 sa3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3P3 sa3q m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* IDLE OR DUTY
XMZN1 mzn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMZN2 mzn m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMZP1 mzp m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMZP2 mzn m3 mzp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMZIN mz mzn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMZIP mz mzn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* b selects, NOR3 with m2 or m3
XMSB0N1 sb0 mz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0N2 sb0 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0N3 sb0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0P1 sb0p1 mz vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0P2 sb0p2 m1 sb0p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0P3 sb0 m0 sb0p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1N1 sb1 mz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1N2 sb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1N3 sb1 m0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1P1 sb1p1 mz vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1P2 sb1p2 m1 sb1p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1P3 sb1 m0n sb1p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2N1 sb2 mz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2N2 sb2 m1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2N3 sb2 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2P1 sb2p1 mz vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2P2 sb2p2 m1n sb2p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2P3 sb2 m0 sb2p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3N1 sb3 mz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3N2 sb3 m1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3N3 sb3 m0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3P1 sb3p1 mz vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3P2 sb3p2 m1n sb3p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3P3 sb3 m0n sb3p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* SELECT COMPLEMENTS
XMSA0IN sa0n sa0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0IP sa0n sa0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1IN sa1n sa1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1IP sa1n sa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2IN sa2n sa2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2IP sa2n sa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3IN sa3n sa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3IP sa3n sa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0IN sb0n sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0IP sb0n sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1IN sb1n sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1IP sb1n sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2IN sb2n sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2IP sb2n sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3IN sb3n sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3IP sb3n sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMM3IN m3n m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMM3IP m3n m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* CLOCKED INVERTERS
* Every phase drives one a gate and one b gate, all the same circuit, so the
* four phases see equal loads and reach a or b through the same devices. The
* selects sit next to the shared node, so the gates that are off keep their
* phases away from it.
XMTA0N1 na0 i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phase input, 8 fF a phase on the spine
XMTA0N2 ya sa0 na0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ select, same as the phase device
XMTA0P1 pa0 i vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ 2.3x, equal edges through the stack
XMTA0P2 ya sa0n pa0 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ select, same as the phase device
XMTA1N1 na1 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTA1N2 ya sa1 na1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTA1P1 pa1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA1P2 ya sa1n pa1 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA2N1 na2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTA2N2 ya sa2 na2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTA2P1 pa2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA2P2 ya sa2n pa2 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA3N1 na3 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTA3N2 ya sa3 na3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTA3P1 pa3 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA3P2 ya sa3n pa3 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0

XMTB0N1 nb0 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTB0N2 yb sb0 nb0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTB0P1 pb0 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB0P2 yb sb0n pb0 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB1N1 nb1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTB1N2 yb sb1 nb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTB1P1 pb1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB1P2 yb sb1n pb1 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB2N1 nb2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTB2N2 yb sb2 nb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTB2P1 pb2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB2P2 yb sb2n pb2 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB3N1 nb3 i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTB3N2 yb sb3 nb3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as gate a0
XMTB3P1 pb3 i vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB3P2 yb sb3n pb3 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0

* PARKING
* With no gate selected the shared node is pulled high and the output sits at
* logic zero. The a pull-up is on in idle only, the b pull-up in idle or duty.
XMKA ya m3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a static node, minimum
XMKB yb mzn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as a

* REPLICA STAGE
* A clocked inverter held on, loaded like the shared node by three idle gate
* outputs and a pull-up. Its rise and fall errors cancel those of the selected
* gate at every corner, which a plain inverter does not, since a stack of two
* pfets loses more drive than a stack of two nfets.
XMRAN1 ran ya vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the gates
XMRAN2 za vdd ran vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ held on
XMRAP1 rap ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as the gates
XMRAP2 za vss rap vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ held on
XMDA0N za vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ idle gate load
XMDA0P za vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ idle gate load
XMDA1N za vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ idle gate load
XMDA1P za vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ idle gate load
XMDA2N za vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ idle gate load
XMDA2P za vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ idle gate load
XMDAKP za vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up load

XMRBN1 rbn yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as a
XMRBN2 zb vdd rbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as a
XMRBP1 rbp yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as a
XMRBP2 zb vss rbp vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as a
XMDB0N zb vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as a
XMDB0P zb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as a
XMDB1N zb vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as a
XMDB1P zb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as a
XMDB2N zb vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as a
XMDB2P zb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as a
XMDBKP zb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as a

* OUTPUT INVERTERS
XMPAN wa za vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fanout 2 into the driver
XMPAP wa za vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2x for equal edges
XMOAN a wa vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ sharp edges into the XOR
XMOAP a wa vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 2x for equal edges
XMPBN wb zb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as a
XMPBP wb zb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ same as a
XMOBN b wb vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ same as a
XMOBP b wb vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ same as a

* WIRES
Cwya ya vss 2f $ wire estimate, four gates
Cwyb yb vss 2f $ wire estimate, four gates
Cwza za vss 2f $ wire estimate, as the shared node
Cwzb zb vss 2f $ wire estimate, as the shared node
Cwwa wa vss 0.5f $ wire estimate
Cwwb wb vss 0.5f $ wire estimate
Cwa a vss 2f $ wire estimate
Cwb b vss 2f $ wire estimate
.ends kq_monmux

.subckt kq_monmux vdd vss i q ib qb m0 m1 m2 m3 chop a b

* SELECT DECODE
XMN0 m0n m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XMP0 m0n m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XMN1 m1n m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XMP1 m1n m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XMCN chn chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XMCP chn chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum

* CHOP ROTATION
* With chop high the a gates take the select code plus one and the b gates
* the code less one, so a pair reaches the XOR with its phases exchanged and
* a single phase in duty mode comes out on b. Each phase is then read through
* one a gate and one b gate, and the two paths after the gates swap roles, so
* their mismatch cancels in the mean of the two chop states.
XME0N1 e0n m0 e0d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XME0N2 e0d1 chn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XME0N3 e0n m0n e0d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XME0N4 e0d2 chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XME0P1 e0u m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XME0P2 e0u chn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XME0P3 e0n m0n e0u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XME0P4 e0n chop e0u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XME0IN e0 e0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XME0IP e0 e0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* a carry, m0 and chop
XMKAN1 kan m0 kad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKAN2 kad chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKAP1 kan m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKAP2 kan chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKAIN ka kan vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKAIP ka kan vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* b borrow, m0 low and chop
XMKBN1 kbn m0n kbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKBN2 kbd chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKBP1 kbn m0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKBP2 kbn chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKBIN kb kbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMKBIP kb kbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* a code bit 1, m1 xor the carry
XMA1N1 ca1n m1 ca1d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMA1N2 ca1d1 kan vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMA1N3 ca1n m1n ca1d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMA1N4 ca1d2 ka vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMA1P1 ca1u m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMA1P2 ca1u kan vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMA1P3 ca1n m1n ca1u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMA1P4 ca1n ka ca1u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMA1IN ca1 ca1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMA1IP ca1 ca1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* b code bit 1, m1 xor the borrow
XMB1N1 cb1n m1 cb1d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMB1N2 cb1d1 kbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMB1N3 cb1n m1n cb1d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMB1N4 cb1d2 kb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMB1P1 cb1u m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMB1P2 cb1u kbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMB1P3 cb1n m1n cb1u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMB1P4 cb1n kb cb1u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMB1IN cb1 cb1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMB1IP cb1 cb1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* a off in idle, or in duty mode with chop high
XMAEN1 aen m2 aed vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMAEN2 aed chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMAEN3 aen m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMAEP1 aeu m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMAEP2 aeu chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMAEP3 aen m3 aeu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMAEIN adis aen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMAEIP adis aen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* b off in idle, or in duty mode with chop low
XMBEN1 ben m2 bed vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMBEN2 bed chn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMBEN3 ben m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMBEP1 beu m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMBEP2 beu chn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMBEP3 ben m3 beu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMBEIN bdis ben vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMBEIP bdis ben vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum


* a selects, NOR3 with the a disable
XMSA0N1 sa0 ca1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0N2 sa0 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0P1 sa0p ca1 sa0q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0P2 sa0 e0 sa0p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0N3 sa0 adis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA0P3 sa0q adis vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1N1 sa1 ca1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1N2 sa1 e0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1P1 sa1p ca1 sa1q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1P2 sa1 e0n sa1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1N3 sa1 adis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA1P3 sa1q adis vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2N1 sa2 ca1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2N2 sa2 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2P1 sa2p ca1n sa2q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2P2 sa2 e0 sa2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2N3 sa2 adis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA2P3 sa2q adis vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3N1 sa3 ca1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3N2 sa3 e0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3P1 sa3p ca1n sa3q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3P2 sa3 e0n sa3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3N3 sa3 adis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSA3P3 sa3q adis vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* b selects, NOR3 with the b disable
XMSB0N1 sb0 bdis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0N2 sb0 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0N3 sb0 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0P1 sb0p1 bdis vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0P2 sb0p2 cb1 sb0p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB0P3 sb0 e0 sb0p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1N1 sb1 bdis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1N2 sb1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1N3 sb1 e0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1P1 sb1p1 bdis vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1P2 sb1p2 cb1 sb1p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB1P3 sb1 e0n sb1p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2N1 sb2 bdis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2N2 sb2 cb1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2N3 sb2 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2P1 sb2p1 bdis vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2P2 sb2p2 cb1n sb2p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB2P3 sb2 e0 sb2p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3N1 sb3 bdis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3N2 sb3 cb1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3N3 sb3 e0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3P1 sb3p1 bdis vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3P2 sb3p2 cb1n sb3p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMSB3P3 sb3 e0n sb3p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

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

* CLOCKED INVERTERS
* Every phase drives one a gate and one b gate, all the same circuit, so the
* four phases see equal loads and reach a or b through the same devices. The
* selects sit next to the shared node, so the gates that are off keep their
* phases away from it. A rising phase is passed by the two nfets alone, and
* their threshold mismatch is what the chopped reading keeps, so they have
* four times the area of a minimum 0.84 um device.
XMTA0N1 na0 i vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ phase input, 12 fF a phase on the spine
XMTA0N2 ya sa0 na0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ select, same as the phase device
XMTA0P1 pa0 i vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ pull-up, rise and fall matched by the replica
XMTA0P2 ya sa0n pa0 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ select, same as the phase device
XMTA1N1 na1 q vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTA1N2 ya sa1 na1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTA1P1 pa1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA1P2 ya sa1n pa1 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA2N1 na2 ib vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTA2N2 ya sa2 na2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTA2P1 pa2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA2P2 ya sa2n pa2 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA3N1 na3 qb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTA3N2 ya sa3 na3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTA3P1 pa3 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTA3P2 ya sa3n pa3 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0

XMTB0N1 nb0 q vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTB0N2 yb sb0 nb0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTB0P1 pb0 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB0P2 yb sb0n pb0 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB1N1 nb1 ib vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTB1N2 yb sb1 nb1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTB1P1 pb1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB1P2 yb sb1n pb1 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB2N1 nb2 qb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTB2N2 yb sb2 nb2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTB2P1 pb2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB2P2 yb sb2n pb2 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB3N1 nb3 i vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTB3N2 yb sb3 nb3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as gate a0
XMTB3P1 pb3 i vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0
XMTB3P2 yb sb3n pb3 vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as gate a0

* PARKING
* With no gate selected the shared node is pulled high and the output sits at
* logic zero. Each pull-up is on while its side is disabled.
XMKA ya aen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a static node, minimum
XMKB yb ben vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as a

* REPLICA STAGE
* A clocked inverter held on, loaded like the shared node by three idle gate
* outputs and a pull-up. Its rise and fall errors cancel those of the selected
* gate at every corner, which a plain inverter does not, since a stack of two
* pfets loses more drive than a stack of two nfets. Its pfets are 2.2 um, not
* the gates' 1.95 um, because the slow edges at the shared node delay the pfet
* more than the sharp phase edges do.
XMRAN1 ran ya vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as the gates
XMRAN2 za vdd ran vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ held on
XMRAP1 rap ya vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ rise and fall at a within 3 ps
XMRAP2 za vss rap vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ held on, as XMRAP1
XMDA0N za vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ idle gate load
XMDA0P za vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ idle gate load
XMDA1N za vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ idle gate load
XMDA1P za vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ idle gate load
XMDA2N za vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ idle gate load
XMDA2P za vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ idle gate load
XMDAKP za vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up load

XMRBN1 rbn yb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as a
XMRBN2 zb vdd rbn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as a
XMRBP1 rbp yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ same as a
XMRBP2 zb vss rbp vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ same as a
XMDB0N zb vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as a
XMDB0P zb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as a
XMDB1N zb vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as a
XMDB1P zb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ same as a
XMDB2N zb vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as a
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

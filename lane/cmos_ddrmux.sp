.subckt cmos_ddrmux a b ck ckb y vdd vss
* CMOS double-data-rate 2:1 multiplexer: y = a while ck high, b while ck low. a and b change
* together once a ck period, launched on a rising edge; both are captured on the rising edge of
* ck, so each is stable through the half-period that selects it, and a launch on the same
* rising edge has no hold constraint. Levels: CMOS; ck and ckb complementary (overlap tolerated:
* every clocked stage drives the next directly, C2MOS).
* input inverter on a (polarity: La must deliver a, not its complement, to the mux);
* minimum-size load for the stage that drives a
xiap ai a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xian ai a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* La: clocked inverter ai -> xa (= a), transparent while ck low (pmos gate ck, nmos gate ckb);
* clock devices next to the output; 2/1 um series stacks switch xa (~8 fF) in ~40 ps at tt.
* xa, xb1 and xb2 are dynamic: each holds for at most half a period
xlap1 lap ai vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlap2 xa ck lap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlan2 xa ckb lan vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlan1 lan ai vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Lb1: clocked inverter b -> xb1 (= not b), transparent while ck low; same size as La
xb1p1 b1p b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p2 xb1 ck b1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n2 xb1 ckb b1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n1 b1n b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Lb2: clocked inverter xb1 -> xb2 (= b), transparent while ck high (pmos gate ckb, nmos gate ck);
* it has the whole high half to settle, same size
xb2p1 b2p xb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p2 xb2 ckb b2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n2 xb2 ck b2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n1 b2n xb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mux, a side: tristate inverter xa -> ym, on while ck high (pmos gate ckb, nmos gate ck).
* This is the clock-to-output path: 3/1.5 um stacks drive ym (output inverter + other side);
* the tree16to2 bench reads ck to y up to 175 ps in the 4:2 stage at the slowest corner
xmap1 map xa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmap2 ym ckb map vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xman2 ym ck man vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xman1 man xa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* mux, b side: tristate inverter xb2 -> ym, on while ck low (pmos gate ck, nmos gate ckb)
xmbp1 mbp xb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp2 ym ck mbp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn2 ym ckb mbn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbn1 mbn xb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* output inverter y = not ym, 4/2 um: drives the next stage's inputs (or cmos2cml) plus
* 5-20 fF of wire with ~50 ps edges at tt
xyp y ym vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xyn y ym vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmos_ddrmux

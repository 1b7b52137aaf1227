.subckt idac_dcc y_p y_n code0 code1 code2 code3 code4 code5 code6 nb vdd vss
* 7-bit two's-complement current DAC on the outputs of ckbuf_dcc's first stage; code0..code6 are
* CMOS and static, code6 the sign. I(y_n) - I(y_p) = 2 x code x I: a positive code raises
* y_p - y_n, so the duty of ck_p at ckbuf_dcc's output rises. I comes from a resistor of the
* loads' own poly, not from nb: port nb is unused and stays for ckbuf_dcc's wiring.
* reference: R = res_high_po W=1 L=80 (about 26 kohm at tt, the loads' poly) from vdd into a
* diode of four unit devices: 4 I = (vdd - Vgs(nbl)) / R, so the offset I x Rload does not follow
* the poly's corner and temperature. L=80 sets the range: tb_ckbuf_dcc reads 8.18 % at ck at
* ss_cold (code 0 to 63), the least (L=90 read 7.28 % once the CML tails took their W=10 unit);
* ckpath_ends reads ckm at 24.4 % duty at code -64 from a 45 % clock at ss_hot, the shortest
* pulse (and running)
XR    vdd nbl vss sky130_fd_pr__res_high_po W=1 L=80
XMnl  nbl nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four unit devices at nbl (4 I) into the PMOS diode pdl, m=4: one PMOS unit at pdl carries I
XMb1  pdl nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd  pdl pdl vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* common-mode sources: 64 x I into each side (m=64 of the diode's unit, 16x the diode): every
* cell always pulls 128 I in all, so stage 1's common mode does not move with the code. Their
* drains (~0.3 pF a side) also slow stage 1's edge (tau ~ 50 ps), so that an offset moves its
* zero crossing by a useful time
XMcp  y_p pdl vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=64 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcn  y_n pdl vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=64 ad=2.32 as=2.32 pd=16.58 ps=16.58
* code buffers: bb = not code, bt = code (two minimum inverters each: the code is static)
XP1_0 bb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_0 bb0 code0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_0 bt0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_0 bt0 bb0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1_1 bb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_1 bb1 code1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_1 bt1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_1 bt1 bb1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1_2 bb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_2 bb2 code2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_2 bt2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_2 bt2 bb2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1_3 bb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_3 bb3 code3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_3 bt3 bb3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_3 bt3 bb3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1_4 bb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_4 bb4 code4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_4 bt4 bb4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_4 bt4 bb4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1_5 bb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_5 bb5 code5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_5 bt5 bb5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_5 bt5 bb5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1_6 bb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_6 bb6 code6 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_6 bt6 bb6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_6 bt6 bb6 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cells: 2^i unit devices at nbl (I each, all cells from one device: exact ratios), and a
* switch pair, W ~ 1 um per 50 uA at L=0.15 so that it drops < 0.3 V at its current; bit i pulls
* 2^i from y_n when 1 and from y_p when 0
XMs0  s0 nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa0  y_n bt0 s0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb0  y_p bb0 s0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1  s1 nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa1  y_n bt1 s1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1s y_p bb1 s1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2  s2 nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2  y_n bt2 s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2  y_p bb2 s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3  s3 nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3  y_n bt3 s3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3  y_p bb3 s3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs4  s4 nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4  y_n bt4 s4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb4  y_p bb4 s4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs5  s5 nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa5  y_n bt5 s5 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb5  y_p bb5 s5 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sign cell, weight 64: pulls from y_p when code6 = 1 (negative code)
XMs6  s6 nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa6  y_p bt6 s6 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMb6  y_n bb6 s6 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* half-step cell, weight 1, always on y_p: makes code 0 a zero differential current
XMsh  sh nbl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMah  y_p vdd sh vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends idac_dcc

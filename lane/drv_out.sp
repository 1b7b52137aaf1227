.subckt drv_out m_p m_n p_p p_n e_p e_n post0 post1 post2 post3 post4 pre0 pre1 pre2 pre3
+ idle txp txn pre_on pidle nb vdd vss
* Three-tap current-steering output driver, 80 units of 0.2 mA (16 mA). Post code k = 16 post4 +
* 8 post3 + 4 post2 + 2 post1 + post0 (CMOS, legal 0-28) moves k units from the main pair's tail
* to the post pair's; pre code j = 8 pre3 + 4 pre2 + 2 pre1 + pre0 (CMOS, 0-15) moves j units
* to the pre pair's (the logic keeps j + k <= 40). m_p > m_n pulls the main current from txn
* (txp high); p_p > p_n pulls the post current from txp (the post tap subtracts the previous
* bit); e_p > e_n pulls the pre current from txp (the pre tap subtracts the next bit). Gates come
* from predrv: high at vdd - 0.08 V, low about 0.5 V below; both high is idle (8 mA a side, zero
* differential). Decode of the static pre code: pre_on (to txfinal's pre mux) is high when j is
* not 0; pidle (to the pre predriver's two stages) is idle OR j = 0, so at pre 0 the pre chain's
* tails are off by their gates, as in idle.
* main pair: 160 um a side, 100 uA/um at 16 mA: with the predriver's swing the off side leaks
* under 1 % (DIBL at 1 V of Vds); tail node tm at 0.45 V at ss_hot, its lowest; gate about
* 0.3 pF (est.)
XMP txn m_p tm vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XMN txp m_n tm vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* post pair (inverted): 60 um, 93 uA/um at its 5.6 mA maximum (k=28), leakage as the main pair's
XPP txp p_p tp vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
XPN txn p_n tp vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
* pre pair (inverted): 30 um, 100 uA/um at its 3 mA maximum (j=15), the main pair's density, so
* its off side leaks as the main pair's; gate about 0.06 pF a side (est.)
XEP txp e_p te vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
XEN txn e_n te vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
* Every tail drain sits straight on its pair's tail node: the steered groups are steered by
* their tail devices' gates, no switch in the current path, so tm carries only its 320 tail
* drains and the pair (~0.75 pF), as with two taps, and code 0 reads 0.051 dB of de-emphasis at
* ss_hot, the tightest (deemph). Least Vds - Vdsat over a transient at ss_hot: 65 mV for the
* fixed units, 61 mV for the post and the pre sets (benches/blocks/outstage.sp); wider units
* would lower Vdsat but put their drains back on tm.
* fixed 34 units (136 unit tail devices; 34 + 31 post + 15 pre steered = 80) always on the main
* pair
XTF tm nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=136
* post groups: n = 1, 2, 4, 8, 16 units, each as two sets of 4n unit tail devices, XTMk with
* its drains on tm (main) and XTPk on tp (post); post_k high turns the post set on (its gate gpk
* takes nb through a switch) and the main set off (its gate gmk pulled to vss), low the
* reverse. The code is static and the switches carry no DC current (no drop on nb); an off set
* leaves only its drain junctions on its node.
XTM0 tm gm0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XTP0 tp gp0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XTM1 tm gm1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
XTP1 tp gp1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
XTM2 tm gm2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
XTP2 tp gp2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
XTM3 tm gm3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
XTP3 tp gp3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
XTM4 tm gm4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64
XTP4 tp gp4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64
* pre groups: n = 1, 2, 4, 8 units, as the post groups: XTNk on tm (main), XTEk on te (pre),
* pre_k high turns the pre set on (gate gek) and the main set off (gate gnk to vss)
XTN0 tm gn0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XTE0 te ge0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XTN1 tm gn1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
XTE1 te ge1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
XTN2 tm gn2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
XTE2 te ge2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
XTN3 tm gn3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
XTE3 te ge3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
* gate switches: a transmission gate from nb to the set's gate (NMOS W=4 and PMOS W=8) and an
* NMOS pull-down; qk = not post_k. nb_drv sits near 0.98 V at ss_cold, where an NMOS pass with its
* gate at vdd is off and the PMOS barely on; the gate holds no DC current, so it sits at nb, and
* the gate's ~50 kohm there against the largest set's ~0.37 pF of gate restores a disturbance
* within tens of ns
XGM0 gm0 q0 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHM0 gm0 post0 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZM0 gm0 post0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP0 gp0 post0 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP0 gp0 q0 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZP0 gp0 q0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM1 gm1 q1 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHM1 gm1 post1 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZM1 gm1 post1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP1 gp1 post1 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP1 gp1 q1 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZP1 gp1 q1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM2 gm2 q2 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHM2 gm2 post2 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZM2 gm2 post2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP2 gp2 post2 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP2 gp2 q2 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZP2 gp2 q2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM3 gm3 q3 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHM3 gm3 post3 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZM3 gm3 post3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP3 gp3 post3 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP3 gp3 q3 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZP3 gp3 q3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM4 gm4 q4 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHM4 gm4 post4 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZM4 gm4 post4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP4 gp4 post4 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP4 gp4 q4 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZP4 gp4 q4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pre groups' gate switches, as the post groups' (r_k = not pre_k), the main side's 4x wider
* (NMOS W=16, PMOS W=32): leaving idle, tm's step couples onto the switched main sets' gates,
* which recover through their switches; with the pre groups' 60 units behind W=4/8 switches the
* pads took 49.5 ns to 99 % at ss_cold against 45.0 with two taps, with W=16/32 45.9 ns
* (benches/blocks/outstage.sp, idle_exit_99_ns); the pre side's at W=16/32 slowed the exit at
* pre 15 (nb takes more of the disturbance), so it stays W=4/8
XGN0 gn0 r0 nb vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHN0 gn0 pre0 nb vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XZN0 gn0 pre0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGE0 ge0 pre0 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHE0 ge0 r0 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZE0 ge0 r0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN1 gn1 r1 nb vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHN1 gn1 pre1 nb vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XZN1 gn1 pre1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGE1 ge1 pre1 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHE1 ge1 r1 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZE1 ge1 r1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 gn2 r2 nb vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHN2 gn2 pre2 nb vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XZN2 gn2 pre2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGE2 ge2 pre2 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHE2 ge2 r2 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZE2 ge2 r2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN3 gn3 r3 nb vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHN3 gn3 pre3 nb vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XZN3 gn3 pre3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGE3 ge3 pre3 nb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHE3 ge3 r3 nb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZE3 ge3 r3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local inverters q = not post (static code: small devices)
XIP0 q0 post0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN0 q0 post0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 q1 post1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 q1 post1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 q2 post2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 q2 post2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 q3 post3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3 q3 post3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4 q4 post4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN4 q4 post4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local inverters r = not pre (static code: small devices)
XIR0 r0 pre0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJR0 r0 pre0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIR1 r1 pre1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJR1 r1 pre1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIR2 r2 pre2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJR2 r2 pre2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIR3 r3 pre3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJR3 r3 pre3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decode of the static pre code (small devices: the code changes only by a register write):
* z = NOR(pre0..pre3), high at pre 0; pre_on = not z; pidle = idle OR z (NOR2 and an inverter)
XDZP0 z1 pre0 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDZP1 z2 pre1 z1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDZP2 z3 pre2 z2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDZP3 z pre3 z3 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDZN0 z pre0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDZN1 z pre1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDZN2 z pre2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDZN3 z pre3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pre_on runs to txfinal's pre mux tail switch (a gate and a wire): W=4/2
XDOP pre_on z vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDON pre_on z vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDYP0 y1 idle vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDYP1 y z y1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDYN0 y idle vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDYN1 y z vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pidle drives the idle pins of the pre predriver's two stages (~0.1 pF of gate, est.)
XDIP pidle y vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDIN pidle y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drv_out

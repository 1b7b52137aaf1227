.subckt drv_out m_p m_n p_p p_n post0 post1 post2 post3 post4 txp txn nb vdd vss
* Two-tap current-steering output driver, 80 units of 0.2 mA (16 mA). Post code k = 16 post4 +
* 8 post3 + 4 post2 + 2 post1 + post0 (CMOS, legal 0-28) moves k units from the main pair's tail
* to the post pair's. m_p > m_n pulls the main current from txn (txp high); p_p > p_n pulls the
* post current from txp (the post tap subtracts the previous bit). Gates come from predrv: high
* at vdd - 0.08 V, low about 0.5 V below; both high is idle (8 mA a side, zero differential).
* main pair: 160 um a side, 100 uA/um at 16 mA: with the predriver's swing the off side leaks
* under 1 % (DIBL at 1 V of Vds); tail node tm at 0.45 V at ss_hot, its lowest; gate about
* 0.3 pF (est.)
XMP txn m_p tm vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XMN txp m_n tm vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* post pair (inverted): 60 um, 93 uA/um at its 5.6 mA maximum (k=28), leakage as the main pair's
XPP txp p_p tp vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
XPN txn p_n tp vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
* Every tail drain sits straight on its pair's tail node: the steered groups are steered by
* their tail devices' gates, no switch in the current path, so tm carries only its 320 tail
* drains and the pair (~0.75 pF), and code 0 reads 0.049 dB of de-emphasis at ss_hot, the
* tightest (deemph). Least Vds - Vdsat over a transient at ss_hot: 66 mV for the fixed units,
* 62 mV for the post sets (benches/blocks/outstage.sp); wider units would lower Vdsat but put
* their drains back on tm.
* fixed 49 units (196 unit tail devices; 49 + 31 steered = 80) always on the main pair
XTF tm nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=196
* steered groups: n = 1, 2, 4, 8, 16 units, each as two sets of 4n unit tail devices, XTMk with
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
.ends drv_out

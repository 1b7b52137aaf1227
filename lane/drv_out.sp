* drv_out: two-tap current-steering output driver, 80 units of 0.2 mA = 16 mA.
* Post code k = 16 post4 + 8 post3 + 4 post2 + 2 post1 + post0 (legal 0-28, CMOS levels)
* moves k units from the main pair's tail (80-k units) to the post pair's tail (k units).
* Sign: m_p > m_n pulls the main current from txn, so txp is higher than txn.
*       p_p > p_n pulls the post current from txp (inverted: the post tap subtracts the
*       previous bit), so a repeated bit carries (80-2k) units, a transition 80.
* Gates come from predrv: high at vdd - 0.08 V, low ~0.47 V below at tt; both at vdd = idle
* (each side 8 mA, zero differential).
.subckt drv_out m_p m_n p_p p_n post0 post1 post2 post3 post4 txp txn nb vdd vss
* main pair: 160 um a side, 100 uA/um at 16 mA (Vgs ~1.13 V at tt): with the predriver's
* swing the off side sits at Vgs ~0.66 V, so its leakage (DIBL at 1 V of Vds) stays under
* 1 % (120 um leaked 3 %); tail node ~0.59 V at tt; gate about 0.3 pF (est.)
XMP txn m_p tm vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XMN txp m_n tm vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* post pair (inverted): 60 um, 93 uA/um at its 5.6 mA maximum (k=28), leakage as the main
* pair's (with 120/40 um the off sides leaked ~3 % and code 28 lost 0.3 dB)
XPP txp p_p tp vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
XPN txn p_n tp vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
* fixed 49 units (196 unit tail devices; 49 + 31 steered = 80) always on the main pair, their
* drains straight on tm. A switch held on in series (5 um a unit, as the steered units have)
* put 245 um of triode channel and its junctions on tm, about 1.8 pF in all with the steered
* groups: tm dipped ~65 mV as the gates crossed and recharged for ~100 ps, so a transition bit
* carried 2-3 % more current and code 0 read 0.12-0.31 dB of de-emphasis (deemph bench); the
* fixed units' drains now sit ~65 mV above the steered units', well inside their saturation
XTF tm nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=196
* steered groups: n = 1, 2, 4, 8, 16 units (4n unit tail devices); postb high steers the
* group to the post pair, low to the main pair; 5 um of switch per unit (3 um dropped
* 0.1 V, eating the unit tails' headroom)
XT0 c0 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XSM0 tm q0 c0 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XSP0 tp post0 c0 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XT1 c1 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
XSM1 tm q1 c1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XSP1 tp post1 c1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XT2 c2 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
XSM2 tm q2 c2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XSP2 tp post2 c2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XT3 c3 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
XSM3 tm q3 c3 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XSP3 tp post3 c3 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XT4 c4 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64
XSM4 tm q4 c4 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16
XSP4 tp post4 c4 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16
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

.subckt ck_swap a_p a_n sel y_p y_n nb vdd vss
* CML polarity selector for edge_sel. sel low: y_p follows a_p, y_n follows a_n; sel high:
* y_p follows a_n, y_n follows a_p, and fbdiv2 then changes on the other clock edge. Two pairs
* share the loads, the second with crossed outputs; each has its own tail, enabled by switching
* its gate between nb and vss, so no switch sits in the signal's stack. sel: CMOS, static.
* a, y: cml_buf's clock level (high vdd-0.3 V, low vdd-0.7 V, through a shared resistor RS
* above the loads). Current: one tail on, 32 x 50 uA = 1.6 mA by design.
* local inverters: sel -> sb -> s; small, sel is static; sel sees one gate only
xi1p sb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n sb sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p s sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n s sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail gate switches: an NMOS passes nb to the enabled tail's gate; it carries no DC current,
* so W=1 suffices (the gate sits within 6 mV of nb under the clock at ss_cold). The other NMOS
* ties the disabled tail's gate to vss
xe0 nb sb g0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0 g0 s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1 nb s g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 g1 sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tails: 1.6 mA = 32 unit devices each of the clock and data family (W=10 L=0.5, 50 uA at nb);
* sets the level shift and swing with the resistors below. The wide unit's low Vdsat keeps the
* tail saturated under a clock-level input: ck_swap_tb.sp reads the enabled tail's drain
* >= 126 mV above Vdsat at ss_hot, the tightest, and fbdiv2's latch tails behind it >= 92 mV
xmt0 t0 g0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1 t1 g1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58
* straight pair (on while sel low): W=16, so the clock level's 0.38 V a side steers all but
* ~3 % of the tail and the tail's drain stays at 0.28 V or more at ss_hot (at W=10 fbdiv2
* stopped dividing there); no larger, it loads cml_buf's spine
xm1 y_n a_p t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 y_p a_n t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* crossed pair (on while sel high): the same size, so both settings give the same delay
xm3 y_p a_p t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 y_n a_n t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* RS, level shift: 185 ohm shared by both sides: the tail's current plus the off side's puts the
* high level at vdd-0.3 V (tt)
xrs vdd x vss sky130_fd_pr__res_high_po w=5.73 l=2.0
* loads: 300 ohm each, 0.42 V a side at tt and 0.44 V at ss_hot, enough to clock fbdiv2 at
* ss_hot, its tightest
xrp x y_p vss sky130_fd_pr__res_high_po w=2.865 l=1.39
xrn x y_n vss sky130_fd_pr__res_high_po w=2.865 l=1.39
.ends ck_swap

* ck_swap: CML polarity selector for edge_sel, 1.5 mA (one of two tails on).
* sel low: y_p follows a_p, y_n follows a_n; sel high: y_p follows a_n, y_n follows a_p
* (fbdiv2 then changes on the other clock edge: the divided clock moves by one 2 GHz half
* period, 250 ps). sel is CMOS, static (rail to rail); two local inverters buffer it.
* Two differential pairs share the loads; the second has its outputs crossed. Each pair has
* its own tail, enabled by switching its gate between nb and vss, so the signal path is a pair
* on a tail as in cml_buf (no switch in the stack, the same headroom at 1.71 V).
* Input and output at cml_buf's clock level: a shared resistor RS above both loads drops
* about 0.3 V; each side swings from vdd-0.3 V (high) to vdd-0.7 V (low).
* Measured (benches/blocks/ck_swap_tb.sp, ideal clock at vdd-0.30/vdd-0.68 V in): high
* vdd-0.24..-0.35 V, low vdd-0.65..-0.81 V, 0.41-0.48 V a side over the four corners (0.36 V
* at ss with res and cap low); 1.46-1.56 mA; input 32 fF a side at tt.
* Load: fbdiv2's clock pins (two fbmcml_latch a side) plus 20 fF wire a side.
.subckt ck_swap a_p a_n sel y_p y_n nb vdd vss
* local inverters: sel -> sb -> s; small, sel is static; sel sees one gate only
xi1p sb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n sb sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p s sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n s sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail gate switches: an NMOS passes nb (0.93-0.98 V in the bench) to the enabled tail's gate;
* it carries no DC current, so W=1 suffices (the gate sits within 6 mV of nb under the clock
* at ss_cold). The other NMOS ties the disabled tail's gate to vss
xe0 nb sb g0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0 g0 s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1 nb s g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 g1 sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tails: 1.6 mA = 32 unit devices each of the clock and data family (W=10 L=0.5, 50 uA at nb);
* sets the level shift and swing with the resistors below. The wide unit's Vdsat (0.16 V at ss
* 105 C against 0.32 V for a W=2 unit, which left the tail in triode at ss_hot: -27 mV) keeps
* the tail saturated under a clock-level input: ck_swap_tb.sp reads the enabled tail's drain
* >= 126 mV above Vdsat over both phases at ss_hot, the tightest corner (162 ss_cold, 134 ss
* with res and cap low, 316 ss 1.89 V -40 C), and fbdiv2's latch tails behind it >= 92 mV
xmt0 t0 g0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1 t1 g1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58
* straight pair (on while sel low): W=16, so the clock level's 0.38 V a side steers all but
* ~3 % of the tail and the tail's drain stays at 0.28 V or more at ss_hot; at W=10 fbdiv2
* stopped dividing at ss_hot (0.36 V a side, tail at 0.25 V); no larger, it loads cml_buf's
* spine
xm1 y_n a_p t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 y_p a_n t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* crossed pair (on while sel high): the same size, so both settings give the same delay
xm3 y_p a_p t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 y_n a_n t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* level shift: 185 ohm shared by both sides (head 71 + body 114 ohm at w=5.73): 0.28 V at
* 1.5 mA plus the off side's 0.015 V puts the high level at vdd-0.3 V (tt)
xrs vdd x vss sky130_fd_pr__res_high_po w=5.73 l=2.0
* loads: 300 ohm each (head 142 + body 158 ohm at w=2.865): 0.42 V a side at tt, 0.44 V at
* ss_hot, where fbdiv2 stopped dividing at 0.36 V a side
xrp x y_p vss sky130_fd_pr__res_high_po w=2.865 l=1.39
xrn x y_n vss sky130_fd_pr__res_high_po w=2.865 l=1.39
.ends ck_swap

* fbmcml_mux2: feedback-MCML 2:1 selector (reference paper, section VI), 1 mA tail.
* y = a while ck_p > ck_n, y = b while ck_p < ck_n.
* a, b at CML data level; ck at cml_buf's clock level (vdd-0.3 V high, vdd-0.7 V low);
* y at CML data level, vdd high and about 0.45 V per side low (fbmcml_mux2_tb.sp: 0.40 V a side
* at ss with res and cap low, 0.45 V tt, 0.54 V ss_cold).
* Feedback devices MF: PMOS across each load at L=0.3 (twice the pair's L), gate at vss
* (SKY130's PMOS threshold near 1 V leaves a gate tied to an output off at a 0.4 V drop),
* the paper's resistive MF in parallel with the load.
.subckt fbmcml_mux2 a_p a_n b_p b_n ck_p ck_n y_p y_n nb vdd vss
* tail: 1 mA = 20 unit devices of the clock and data family (W=10 L=0.5, 50 uA each at nb;
* drives a predriver input, 30 fF + 20 fF wire per side). The tail sits under the clock pair and
* a data pair on 1.71 V with the clock high at vdd-0.35 V (ss, res high): the wide unit's Vdsat
* (0.16 V at ss 105 C against 0.32 V for a W=2 unit) keeps it out of triode. fbmcml_mux2_tb.sp
* reads the tail's drain >= 62.6 mV above Vdsat through both clock phases at ss_hot, the
* tightest corner (116 ss_cold, 161 ss with res and cap low, 316 ss 1.89 V -40 C); the W=2 unit
* read -92 mV there, with 830 uA in the tail
xmt t nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* clock pair: W=14, the latch's density (W=7 at 0.5 mA): the tail node is the clock's crossing
* level less the pair's Vgs at half the current, lowest at each clock edge (0.22 V at ss_hot);
* W=14 lifts it about 20 mV over W=12 (at W=6 the off side conducted); no larger, it loads
* cml_buf
xmc1 sa ck_p t vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmc2 sb ck_n t vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* data pairs: W=10 for gm (full switching from 0.4 V per side) and a few mV of mismatch
xma1 y_n a_p sa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma2 y_p a_n sa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb1 y_n b_p sb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2 y_p b_n sb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* loads: about 650 ohm each (head 220 + body 430 ohm at w=1.41)
xrp vdd y_p vss sky130_fd_pr__res_high_po w=1.41 l=1.62
xrn vdd y_n vss sky130_fd_pr__res_high_po w=1.41 l=1.62
* MF: about 1.5 kohm in triode; R || MF = 0.45 kohm gives 0.45 V at 1 mA
xmfp y_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.3 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmfn y_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.3 ad=1.595 as=1.595 pd=11.58 ps=11.58
.ends fbmcml_mux2

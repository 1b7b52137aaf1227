.subckt fbmcml_mux2 a_p a_n b_p b_n ck_p ck_n y_p y_n nb vdd vss
* Feedback-MCML 2:1 selector (reference paper, section VI), 1 mA tail: y = a while ck_p > ck_n,
* b while ck_p < ck_n. a, b and y at the CML data level (vdd high, about 0.45 V a side low); ck
* at ckm_buf's clock level (vdd-0.25 V high, vdd-0.75 V low; cml_buf's, vdd-0.3 V and vdd-0.7 V,
* in the block bench).
* tail: 1 mA = 20 units of the CML family (W=10 L=0.5, 50 uA each at nb), under the clock pair
* and a data pair on 1.71 V: the wide unit's low Vdsat keeps it saturated; fbmcml_mux2_tb reads
* its drain 69.6 mV above Vdsat at ss_hot, the tightest
xmt t nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* clock pair: W=14, the latch's density: the tail node is the clock's crossing level less this
* pair's Vgs, lowest at each clock edge; no wider, it loads ckm_buf (its edge budget)
xmc1 sa ck_p t vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmc2 sb ck_n t vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* data pairs: W=20 for gm: where the clock at the mux pins is slow (ss 1.71 V 105 C, res and cap
* low) both pairs conduct through its crossing, and the wider pair still turns the output within
* the UI (muxmm_x, the drawn block: 270.7 mV worst of 50 there, the worst of the three muxes);
* mismatch a few mV
xma1 y_n a_p sa vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xma2 y_p a_n sa vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb1 y_n b_p sb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb2 y_p b_n sb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loads: about 650 ohm each (head 220 + body 430 ohm at w=1.41)
xrp vdd y_p vss sky130_fd_pr__res_high_po w=1.41 l=1.62
xrn vdd y_n vss sky130_fd_pr__res_high_po w=1.41 l=1.62
* MF: the paper's feedback device as a PMOS across each load, gate at vss (a gate tied to an
* output stays off: |Vtp| ~1 V against a 0.4 V drop), L=0.3 for less threshold scatter; about
* 1.5 kohm in triode, R || MF = 0.45 kohm gives 0.45 V at 1 mA
xmfp y_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.3 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmfn y_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.3 ad=1.595 as=1.595 pd=11.58 ps=11.58
.ends fbmcml_mux2

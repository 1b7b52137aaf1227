.subckt caimux_lane ck2g_p ck2g_n ibias d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15  clk250 clk125
+ tcode0 tcode1 tcode2 tcode3 tcode4 dcc_code0 dcc_code1 dcc_code2 dcc_code3 dcc_code4
+ dcc_code5 dcc_code6 post0 post1 post2 post3 post4 pre0 pre1 pre2 pre3 idle swap rep_en
+ term_hi dcc_hi cmp_clk rext txp txn vdd vss
* The Caimux transmitter slice (a level: leaves and levels, plus wire loads). Ports, codes bit by
* bit LSB first: ck2g_p ck2g_n the 2 GHz clock; ibias the 100 uA reference; d0..d15 the 250 Mb/s
* word (d0 sent first) with clk250 clk125 its clocks; tcode0..4, dcc_code0..6 (two's complement,
* positive raises the duty at the muxes), post0..4 (0-28), pre0..3 (0-15; pre + post <= 40 by
* the logic), idle, swap, rep_en, cmp_clk CMOS;
* term_hi dcc_hi CMOS decisions; rext to REXT = 400 ohm (8 x 50) off chip to vdd; txp txn pads.
Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd vss bias_mirror
Xckb ck2g_p ck2g_n ck_p ck_n dcc_code0 dcc_code1 dcc_code2 dcc_code3 dcc_code4 dcc_code5
+ dcc_code6 nb_ck vdd vss ckbuf_dcc
* ck_swap's select is tied high (edge_sel = 1, its crossed pair on): fbdiv2 divides on the
* other edge of the buffered clock and ev/od sit 250 ps later against txfinal's fixed capture
* edge, the one setting with capture margin at every corner (capture bench: setup 100.6 ps at
* ss 1.71 V 105 C with res and cap low, the tightest). Tied, since a select that changed while
* the lane runs would droop nb_div, which biases fbdiv2, and could send a runt down the dividers
* that clock the logic.
Xsw ck_p ck_n vdd ckd_p ckd_n nb_div vdd vss ck_swap
Xdiv ckd_p ckd_n c1g_p c1g_n nb_div vdd vss fbdiv2
Xc2c c1g_p c1g_n ck1g ck1gb nb_c2c vdd vss cml2cmos
Xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15  ck1g ck1gb ev od clk250 clk125 vdd vss tree16to2
* txfinal: pre(t) = main(t + UI), post(t) = main(t - UI); pre_on (from the output stage's
* decode of the pre code) gates the pre mux's tail
Xtx ev od ck_p ck_n pre_p pre_n main_p main_n post_p post_n ckm_p ckm_n pre_on nb_tx vdd vss txfinal
* output stage (level lane/outstage.sp, shared with the row benches and the model): two
* tapered predriver stages a tap, drv_out, term_seg and pad_esd on each pad, their wire loads
Xout pre_p pre_n main_p main_n post_p post_n idle pre0 pre1 pre2 pre3 post0 post1 post2 post3
+ post4 tcode0 tcode1 tcode2 tcode3 tcode4 txp txn pre_on nb_prm nb_prp nb_drv vdd vss outstage
* calibration: the termination replica against REXT and the duty detector at the mux clock
* pins, each read by a strongarm. term_rep's two sinks (20 unit tail devices each) take their
* gate from nb_drv: a DC gate load only (~0.4 pF of gate on a line that already holds drv_out's
* tails and its own decoupling), and the sinks are then ratios of the same unit as drv_out's
* 16 mA, which sets the pad's drop the replica copies. rep_en turns term_rep's sinks on (TERM
* only); cmp_clk clocks both strongarms; swap exchanges their inputs and term_rep's two sinks.
* term_hi = 1 (swap = 0): the replica reads higher than REXT, more legs are needed (tcode up).
* dcc_hi = 1 (swap = 0): the duty of ckm (ckm_p high) is above 50 %. Both hold the last decision
* until the next rising cmp_clk; with cmp_clk = 0 and rep_en = 0 the calibration draws nothing.
Xrep rext tcode0 tcode1 tcode2 tcode3 tcode4 rep_en swap vrep nb_drv vdd vss term_rep
Xcmt rext vrep cmp_clk swap term_hi term_hib vdd vss strongarm
Xdrc ckm_p ckm_n fdc_p fdc_n vdd vss dcc_rc
Xcmd fdc_p fdc_n cmp_clk swap dcc_hi dcc_hib vdd vss strongarm
* wire loads (docs/design.md): clock spine 50 fF, between blocks 20 fF, predriver to driver 50 fF
CW_ck_p ck_p vss 50f
CW_ck_n ck_n vss 50f
CW_ckd_p ckd_p vss 20f
CW_ckd_n ckd_n vss 20f
CW_c1g_p c1g_p vss 20f
CW_c1g_n c1g_n vss 20f
CW_ck1g ck1g vss 20f
CW_ck1gb ck1gb vss 20f
CW_ev ev vss 20f
CW_od od vss 20f
* pre_on from the output stage's decode to txfinal's pre mux (between blocks)
CW_pre_on pre_on vss 20f
* the word's wires from the logic to the tree's first stage (between blocks)
CW_d0 d0 vss 20f
CW_d1 d1 vss 20f
CW_d2 d2 vss 20f
CW_d3 d3 vss 20f
CW_d4 d4 vss 20f
CW_d5 d5 vss 20f
CW_d6 d6 vss 20f
CW_d7 d7 vss 20f
CW_d8 d8 vss 20f
CW_d9 d9 vss 20f
CW_d10 d10 vss 20f
CW_d11 d11 vss 20f
CW_d12 d12 vss 20f
CW_d13 d13 vss 20f
CW_d14 d14 vss 20f
CW_d15 d15 vss 20f
* calibration wires: dcc_rc sits at the mux clock pins (a short wire inside txfinal's group,
* 5 fF); the replica and its comparator sit together near the pads (20 fF from the rext pin)
CW_ckm_p ckm_p vss 5f
CW_ckm_n ckm_n vss 5f
CW_rext rext vss 20f
CW_vrep vrep vss 5f
CW_term_hi term_hi vss 20f
CW_dcc_hi dcc_hi vss 20f
CW_term_hib term_hib vss 5f
CW_dcc_hib dcc_hib vss 5f
.ends caimux_lane

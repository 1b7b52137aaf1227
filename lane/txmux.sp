* txmux: the drawn block (specification's one layout): txfinal's local clock buffer and its
* two final feedback-MCML muxes, main and post (layout/txmux.tcl draws it, LVS compares the
* flat layout against this level).
* ck_p/ck_n: the delayed clock from cml_dly (CML level); ckm_p/ckm_n: cml_buf's output at the
* clock level (vdd-0.3 V .. vdd-0.7 V), the clock pins of both muxes here and of txfinal's
* seven latches outside, and dcc_rc's input.
* ma: main mux's a input (ev flip-flop, selected while ckm high), mb: its b input (od
* half-cycle latch, while ckm low); pa, pb: the post mux's inputs the same way.
* main, post: CML data level to the predrivers.
* Currents: cml_buf 3 mA, 2 muxes x 1 mA = 5 mA from vdd (sizes and reasons: cml_buf.sp,
* fbmcml_mux2.sp).
.subckt txmux ma_p ma_n mb_p mb_n pa_p pa_n pb_p pb_n ck_p ck_n main_p main_n post_p post_n
+ ckm_p ckm_n nb vdd vss
xbuf ck_p ck_n ckm_p ckm_n nb vdd vss cml_buf
xmm ma_p ma_n mb_p mb_n ckm_p ckm_n main_p main_n nb vdd vss fbmcml_mux2
xmp pa_p pa_n pb_p pb_n ckm_p ckm_n post_p post_n nb vdd vss fbmcml_mux2
.ends txmux

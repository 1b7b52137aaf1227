.subckt txmux ma_p ma_n mb_p mb_n pa_p pa_n pb_p pb_n ck_p ck_n main_p main_n post_p post_n
+ ckm_p ckm_n nb vdd vss
* The drawn block: txfinal's local clock buffer and its two final feedback-MCML muxes, main and
* post (layout/txmux.tcl draws it; LVS compares the flat layout with this level). Levels: ck_p
* ck_n the delayed clock from cml_dly (CML); ckm_p ckm_n cml_buf's clock level (vdd-0.3 V ..
* vdd-0.7 V), the clock pins of both muxes here, of txfinal's seven latches and of dcc_rc; ma
* (ev flip-flop, selected while ckm high), mb (od latch, while ckm low), pa pb the post mux's
* the same way; main post at the CML data level, to the predrivers.
* cml_buf 3 mA and two muxes of 1 mA: 5 mA from vdd (sizes and reasons: cml_buf.sp,
* fbmcml_mux2.sp)
xbuf ck_p ck_n ckm_p ckm_n nb vdd vss cml_buf
xmm ma_p ma_n mb_p mb_n ckm_p ckm_n main_p main_n nb vdd vss fbmcml_mux2
xmp pa_p pa_n pb_p pb_n ckm_p ckm_n post_p post_n nb vdd vss fbmcml_mux2
.ends txmux

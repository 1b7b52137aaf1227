.subckt txmux ra_p ra_n rb_p rb_n ma_p ma_n mb_p mb_n pa_p pa_n pb_p pb_n ck_p ck_n pre_p pre_n
+ main_p main_n post_p post_n ckm_p ckm_n nb nbr vdd vss
* The drawn block: txfinal's local clock buffer and its three final feedback-MCML muxes, pre,
* main and post, on one clock spine (layout/txmux.tcl draws it; LVS compares the flat layout
* with this level). Levels: ck_p ck_n the delayed clock from cml_dly (CML); ckm_p ckm_n
* ckm_buf's clock level (vdd-0.25 V .. vdd-0.75 V), the clock pins of the three muxes here, of
* txfinal's nine latches and of dcc_rc. Each mux passes its a input while ckm is high and its
* b input while low: ra rb the pre mux's (ev flip-flop, od half-cycle latch), ma mb the main
* mux's, pa pb the post mux's; pre main post at the CML data level, to the predrivers.
* nb: the bias of the buffer's and of the main and post muxes' tails; nbr: the pre mux's tail
* gate alone (txfinal switches it: nb while the pre tap is on, vss while off).
* ckm_buf 11.5 mA and three muxes of 1 mA: 14.5 mA from vdd with the pre mux on (sizes and
* reasons: ckm_buf.sp, fbmcml_mux2.sp)
xbuf ck_p ck_n ckm_p ckm_n nb vdd vss ckm_buf
xmr ra_p ra_n rb_p rb_n ckm_p ckm_n pre_p pre_n nbr vdd vss fbmcml_mux2
xmm ma_p ma_n mb_p mb_n ckm_p ckm_n main_p main_n nb vdd vss fbmcml_mux2
xmp pa_p pa_n pb_p pb_n ckm_p ckm_n post_p post_n nb vdd vss fbmcml_mux2
.ends txmux

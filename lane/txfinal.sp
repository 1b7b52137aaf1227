.subckt txfinal ev od ck_p ck_n main_p main_n post_p post_n ckm_p ckm_n nb vdd vss
* Final retiming and 2:1 muxes (level: leaves and wire loads only). ev, od: CMOS, 2 Gb/s from
* tree16to2, turned into CML data level (evc, odc) and captured together on the falling edge of
* ck by fbMCML flip-flops; od is then delayed by a latch transparent while ck is high.
* main = ev while ck high, od while ck low; post = main one UI (250 ps) later. ck_p/ck_n: any
* CML level or the bench clock, delayed (cml_dly) and buffered (cml_buf, in txmux) to the clock
* level (vdd-0.3 V .. vdd-0.7 V) on ckm_p/ckm_n, the latch and mux clock pins (for dcc_rc).
* main, post: CML data level (vdd high, about 0.43 V per side low). Current: 11.1 mA by design.
* CMOS to CML at the flip-flops' inputs
xcev ev evc_p evc_n nb vdd vss cmos2cml
xcod od odc_p odc_n nb vdd vss cmos2cml
* capture clock: a fixed delay, so that with edge_sel = 1 at every corner the capture edge
* (ckm falling) sits inside the ev/od window: capture.py reads >= 100.6 ps of setup at ss with
* res and cap low, the tightest; the local clock buffer is in txmux (below)
xdly ck_p ck_n ckl_p ckl_n nb vdd vss cml_dly
* latches (sizes in fbmcml_latch.sp): txfinal_tails.sp reads every latch tail's drain (and the
* muxes' in txmux) >= 84 mV above Vdsat over both clock phases at ss_hot, the tightest
* ev flip-flop: master transparent while ck high, slave while ck low (captures at the fall)
xlem evc_p evc_n ckm_p ckm_n em_p em_n nb vdd vss fbmcml_latch
xles em_p em_n ckm_n ckm_p ef_p ef_n nb vdd vss fbmcml_latch
* od flip-flop, same edge
xlom odc_p odc_n ckm_p ckm_n om_p om_n nb vdd vss fbmcml_latch
xlos om_p om_n ckm_n ckm_p of_p of_n nb vdd vss fbmcml_latch
* od half-cycle latch, transparent while ck high
xloh of_p of_n ckm_p ckm_n oh_p oh_n nb vdd vss fbmcml_latch
* post inputs: post a (taken while ck high) = the od path through one more latch, transparent
* while ck low; post b (taken while ck low) = the ev path through one more latch, transparent
* while ck high
xlpa oh_p oh_n ckm_n ckm_p pa_p pa_n nb vdd vss fbmcml_latch
xlpb ef_p ef_n ckm_p ckm_n pb_p pb_n nb vdd vss fbmcml_latch
* the drawn block txmux: the local clock buffer (ckl in, ckm out) and both muxes, a while
* ck high, b while ck low (main: ev flip-flop / od half-cycle latch; post: pa / pb)
xmux ef_p ef_n oh_p oh_n pa_p pa_n pb_p pb_n ckl_p ckl_n main_p main_n post_p post_n
+ ckm_p ckm_n nb vdd vss txmux
* wire loads outside the drawn block txmux (its own wiring, the clock spine to both muxes
* included, comes from its extraction): 25 fF a side of clock spine from txmux out to the
* seven latches, 5 fF a net between the cells outside it
CW_ckl_p ckl_p vss 5f
CW_ckl_n ckl_n vss 5f
CW_ckm_p ckm_p vss 25f
CW_ckm_n ckm_n vss 25f
CW_evc_p evc_p vss 5f
CW_evc_n evc_n vss 5f
CW_odc_p odc_p vss 5f
CW_odc_n odc_n vss 5f
CW_em_p em_p vss 5f
CW_em_n em_n vss 5f
CW_ef_p ef_p vss 5f
CW_ef_n ef_n vss 5f
CW_om_p om_p vss 5f
CW_om_n om_n vss 5f
CW_of_p of_p vss 5f
CW_of_n of_n vss 5f
CW_oh_p oh_p vss 5f
CW_oh_n oh_n vss 5f
CW_pa_p pa_p vss 5f
CW_pa_n pa_n vss 5f
CW_pb_p pb_p vss 5f
CW_pb_n pb_n vss 5f
.ends txfinal

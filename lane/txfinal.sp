.subckt txfinal ev od ck_p ck_n pre_p pre_n main_p main_n post_p post_n ckm_p ckm_n pre_on nb
+ vdd vss
* Final retiming and the three 2:1 muxes of the three-tap FFE (level: leaves and wire loads
* only). ev, od: CMOS, 2 Gb/s from tree16to2, turned into CML data level (evc, odc) and captured
* together on the falling edge of ck by fbMCML flip-flops; od is then delayed by a latch
* transparent while ck is high. pre = ev while ck high, od while ck low; main = pre one UI
* (250 ps) later, post = main one UI later: pre(t) = main(t + UI), post(t) = main(t - UI).
* ck_p/ck_n: any CML level or the bench clock, delayed (cml_dly) and buffered (ckm_buf, in
* txmux) to its clock level (vdd-0.25 V .. vdd-0.75 V) on ckm_p/ckm_n, the latch and mux clock
* pins (for dcc_rc). pre, main, post: CML data level (vdd high, about 0.43 V per side low).
* pre_on (CMOS, static): high while the pre code is not 0; low turns the pre mux's tail off
* by its gate (its outputs rest at vdd). Current: 21.6 mA by design with the pre tap on
* (cml_dly 1, ckm_buf 11.5, 9 latches 4.5, 3 muxes 3, 2 cmos2cml 1.6), 20.6 mA with it off.
* CMOS to CML at the flip-flops' inputs
xcev ev evc_p evc_n nb vdd vss cmos2cml
xcod od odc_p odc_n nb vdd vss cmos2cml
* capture clock: a fixed delay, so that with edge_sel = 1 at every corner the capture edge
* (ckm falling) sits inside the ev/od window (benches/blocks/capture.py reads the margin); the
* local clock buffer is in txmux (below)
xdly ck_p ck_n ckl_p ckl_n nb vdd vss cml_dly
* latches (sizes in fbmcml_latch.sp): txfinal_tails.sp reads every latch tail's drain (and the
* muxes' in txmux) >= 105 mV above Vdsat over both clock phases at ss_hot, the tightest
* ev flip-flop: master transparent while ck high, slave while ck low (captures at the fall)
xlem evc_p evc_n ckm_p ckm_n em_p em_n nb vdd vss fbmcml_latch
xles em_p em_n ckm_n ckm_p ef_p ef_n nb vdd vss fbmcml_latch
* od flip-flop, same edge
xlom odc_p odc_n ckm_p ckm_n om_p om_n nb vdd vss fbmcml_latch
xlos om_p om_n ckm_n ckm_p of_p of_n nb vdd vss fbmcml_latch
* od half-cycle latch, transparent while ck high
xloh of_p of_n ckm_p ckm_n oh_p oh_n nb vdd vss fbmcml_latch
* main inputs: a (taken while ck high) = the od path through one more latch, transparent
* while ck low; b (taken while ck low) = the ev path through one more latch, transparent
* while ck high
xlpa oh_p oh_n ckm_n ckm_p pa_p pa_n nb vdd vss fbmcml_latch
xlpb ef_p ef_n ckm_p ckm_n pb_p pb_n nb vdd vss fbmcml_latch
* post inputs, one latch further on each: a = pb through a latch transparent while ck low,
* b = pa through a latch transparent while ck high
xlqa pb_p pb_n ckm_n ckm_p qa_p qa_n nb vdd vss fbmcml_latch
xlqb pa_p pa_n ckm_p ckm_n qb_p qb_n nb vdd vss fbmcml_latch
* the drawn block txmux: the local clock buffer (ckl in, ckm out) and the three muxes, a while
* ck high, b while ck low (pre: ev flip-flop / od half-cycle latch; main: pa / pb; post: qa /
* qb); the pre mux's tail gate on its own pin, nbr
xmux ef_p ef_n oh_p oh_n pa_p pa_n pb_p pb_n qa_p qa_n qb_p qb_n ckl_p ckl_n pre_p pre_n
+ main_p main_n post_p post_n ckm_p ckm_n nb nbr vdd vss txmux
* the pre mux's tail gate: switched, not its current path (as predrv's idle). pre_on high, nbr
* takes nb through a transmission gate (no DC current, so no drop); low, XRZ pulls nbr to vss
* and the tail is off. Sizes as predrv's switch, whose nb line sits at about the same level:
* an NMOS pass alone has about 0.1 V of overdrive at ss_cold, so a PMOS W=20 is beside it.
* When pre_on rises, nbr (the tail's 20 units of gate) charges from nb: at tt, with bias_mirror
* fed through 1 Mohm, nb dips 18.6 mV and nbr is within 1 % 11.3 ns later; a static step at
* preset load, not while data runs
XRP nbr pre_on nb vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRH nbr pre_onb nb vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRZ nbr pre_onb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pre_on's inverter: static control, minimum-ish sizes, drives the pass device's gate
XRI pre_onb pre_on vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN pre_onb pre_on vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads outside the drawn block txmux (its own wiring, the clock spine to the three muxes
* included, comes from its extraction): 30 fF a side of clock spine from txmux out to the
* nine latches (25 fF stood for the run to seven), 5 fF a net between the cells outside it
CW_ckl_p ckl_p vss 5f
CW_ckl_n ckl_n vss 5f
CW_ckm_p ckm_p vss 30f
CW_ckm_n ckm_n vss 30f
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
CW_qa_p qa_p vss 5f
CW_qa_n qa_n vss 5f
CW_qb_p qb_p vss 5f
CW_qb_n qb_n vss 5f
.ends txfinal

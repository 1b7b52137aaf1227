* txfinal: final retiming and 2:1 muxes (level: leaves and wire loads only).
* ev, od: CMOS, 2 Gb/s from tree16to2; cmos2cml turns each into CML data level (evc, odc),
* captured together on the falling edge of ck by fbMCML flip-flops; od is then delayed by a
* latch transparent while ck is high.
* main = ev while ck high, od while ck low; post = main one UI (250 ps) later:
*   post a (ck high) = od path through one more latch transparent while ck low,
*   post b (ck low)  = ev path through one more latch transparent while ck high.
* ck_p/ck_n: any CML level or the bench clock; cml_dly delays it by about 112 ps (tt; 85 ps
* ff_cold to 135 ps ss_hot) and cml_buf turns it into the clock level (vdd-0.3 V .. vdd-0.7 V)
* on ckm_p/ckm_n, the latch and mux clock pins (for dcc_rc).
* Capture phase (a fixed centring, docs/design.md "Clock phases and edge_sel"): with edge_sel = 1 at every
* corner, cml_dly puts the capture edge (ckm falling) inside the ev/od window: setup and hold
* >= 106 ps at the four corners and three crossed ones (hold at ff 1.89 V -40 C with res and
* cap high the least), 100.6 ps (setup) at ss with res and cap low, where fbdiv2 runs only with
* a stronger latch hold pair and tails that keep their headroom (with W=2 tail units it stalled
* there) (benches/blocks/capture.py, schematic, 50 % bench clock). Without cml_dly, edge_sel = 1
* left 0.1 ps at ss_hot and edge_sel = 0 11.5 ps at ff_cold.
* main, post: CML data level (vdd high, about 0.43 V per side low).
* Currents: cml_dly 1 mA, cml_buf 3 mA, 7 latches x 0.5 mA, 2 muxes x 1 mA, 2 cmos2cml x 0.8 mA
* = 11.1 mA by design; txfinal_tails.sp reads 10.7 mA at tt (10.3-11.0 mA over the corners).
* Tails: txfinal_tails.sp reads every tail's drain >= 84 mV above Vdsat over both clock phases
* at ss_hot, the tightest corner (the latches and muxes; >= 148 ss_cold, 158 ss with res and cap
* low, 337 ss 1.89 V -40 C); cml_dly's first stage >= 162 mV, cml_buf >= 335, cmos2cml >= 263.
.subckt txfinal ev od ck_p ck_n main_p main_n post_p post_n ckm_p ckm_n nb vdd vss
* CMOS to CML at the flip-flops' inputs
xcev ev evc_p evc_n nb vdd vss cmos2cml
xcod od odc_p odc_n nb vdd vss cmos2cml
* capture clock: the fixed delay; the local clock buffer is in txmux (below)
xdly ck_p ck_n ckl_p ckl_n nb vdd vss cml_dly
* ev flip-flop: master transparent while ck high, slave while ck low (captures at the fall)
xlem evc_p evc_n ckm_p ckm_n em_p em_n nb vdd vss fbmcml_latch
xles em_p em_n ckm_n ckm_p ef_p ef_n nb vdd vss fbmcml_latch
* od flip-flop, same edge
xlom odc_p odc_n ckm_p ckm_n om_p om_n nb vdd vss fbmcml_latch
xlos om_p om_n ckm_n ckm_p of_p of_n nb vdd vss fbmcml_latch
* od half-cycle latch, transparent while ck high
xloh of_p of_n ckm_p ckm_n oh_p oh_n nb vdd vss fbmcml_latch
* post inputs: od path through a latch transparent while ck low, ev path while ck high
xlpa oh_p oh_n ckm_n ckm_p pa_p pa_n nb vdd vss fbmcml_latch
xlpb ef_p ef_n ckm_p ckm_n pb_p pb_n nb vdd vss fbmcml_latch
* the drawn block txmux: the local clock buffer (ckl in, ckm out) and both muxes, a while
* ck high, b while ck low (main: ev flip-flop / od half-cycle latch; post: pa / pb)
xmux ef_p ef_n oh_p oh_n pa_p pa_n pb_p pb_n ckl_p ckl_n main_p main_n post_p post_n
+ ckm_p ckm_n nb vdd vss txmux
* wire loads outside the drawn block txmux (its own wiring, the clock spine to both muxes
* included, comes from its extraction): 25 fF a side of clock spine from txmux out to the
* seven latches (was 50 fF for the whole spine before txmux was drawn), 5 fF a net between
* the cells outside it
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

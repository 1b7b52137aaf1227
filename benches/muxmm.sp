* muxmm: the final (main) fbmcml_mux2 in its lane surroundings, over mismatch (row mux_vmin)
*
* Run by signoff once per mismatch sample (the kit's mismatch on, fixed seeds): signoff
* supplies the models, the corner's {vdd} and temperature, and the cells (bias_mirror,
* cml_buf, ck_swap, cml_dly, fbmcml_latch, predrv, and txmux, the drawn block, from its
* extraction).
* No trim of any kind: the mux is judged as built.
*
* The device under test is the drawn block txmux (lane/txmux.sp), as txfinal instantiates it:
* its main mux is the one judged, its post mux carries static inputs, and its local clock
* buffer turns the delayed clock ckl_p/ckl_n into ckm_p/ckm_n for both muxes and for the
* latches outside it.
*
* What is simulated, as txfinal and caimux_lane connect it:
* - bias: 100 uA through 1 Mohm into bias_mirror; nb_ck, nb_div, nb_tx, nb_prm as in the lane.
* - clock: an ideal 2 GHz clock at the level of ckbuf_dcc's first stage (vdd-0.7 .. vdd-0.3 V,
*   100 ps ramps: that stage is slowed on purpose for the duty range) into a cml_buf that is
*   ckbuf_dcc's limiting second stage, so ck_p/ck_n carry ckbuf_dcc's output level and edge at
*   the corner; ck_p/ck_n load: 50 fF spine, ck_swap's input (select tied high, edge_sel = 1,
*   as the lane ties it; its output into 20 fF wire plus fbdiv2's clock pins, 20 fF est.), and
*   txfinal's cml_dly, the fixed capture delay, whose output ckl_p/ckl_n (at the data level,
*   5 fF wire a side) feeds txmux's local clock buffer (cml_buf); its output ckm_p/ckm_n
*   drives the clock pins of both muxes inside txmux and of the seven latches outside it, plus
*   25 fF a side for the run from txmux to those latches. So the mux clock pins sit at the
*   level and edge they have in the lane: cml_buf driven from cml_dly's data-level output
*   leaves them lower than from the clock level, and the mux tail's headroom with them.
* - data: the mux's two inputs come from real fbmcml_latch outputs, as in txfinal: a from the
*   ev flip-flop's slave latch (transparent while ck low), b from od's half-cycle latch
*   (transparent while ck high). So the data are launched by those latches on the ckm edges,
*   with the latches' own clock-to-output delay, edges and output impedance (load resistor
*   with its feedback device), at the corner and with their mismatch sample; a source with a
*   fixed delay would have none of these follow the corner. Each latch's d input is a CML
*   source at the data level (vdd high, vdd-0.4 V low, 30 ps ramps) timed from ckm itself: a
*   flip-flop (XSPICE d_dff, clocked from ckm's differential crossing through an adc_bridge)
*   changes it 125 ps after the ckm edge that closes the latch, in the middle of its opaque
*   half period, wherever cml_dly puts that edge at the corner; 2 Gb/s a side. The bit
*   sequences (ba, bb) change at the ideal clock's own crossings, at least 150 ps away from
*   the ckm edge that samples them. The five other latches, and txmux's post mux, are there
*   as clock load with static inputs.
* Reads (extracted txmux, 50 samples): vmin_mv 306.4 mV at ss_hot (sample 3), 385.3 mV at
* ss_cold (sample 2); with txmux clocked from ckbuf_dcc's output directly (no cml_dly) it read
* 342.7 and 395.5 mV (sample 2).
* - load: the first main predriver stage (predrv units=40) plus 20 fF of wire a side; behind
*   it the second stage (units=140, as lane/outstage.sp) into drv_out's main pair gates
*   (0.25 pF est.) and 50 fF.
*
* Pattern (the mux output, one slot per UI; even slots a, odd slots b):
*   slot  0..3: 0000 (start-up, not judged)
*   slot 4..19: 0101 1100 0011 1010  (judged), slot 20: 0 (follows slot 19)
* Slots 4..19 hold each data value in an a and in a b slot: after a transition, after the
* same value, as an isolated bit, and as the first bit after a run of three.
*
* Prints:
*   vmin_mv     smallest differential output at mid-UI over slots 4..19, signed so that a
*               wrong bit is negative: yd x (2 bit - 1), bit the expected value
*   vmax_mv     largest such value (the settled level)
*   vmin_slot   the slot where vmin was found
*   tck_ps      ideal clock edge to ckm crossing (ckbuf stage 2, cml_dly, local buffer)
*   tcq_a_ps, tcq_b_ps   ckm edge to output crossing, a slots (ckm rising) and b slots (falling)
* Mid-UI of slot j: half-way between the output's expected crossings that bound it (the ckm
* edge that starts the slot plus that edge's clock-to-output delay, and the same for the
* next slot). The expected bit of slot j is read from the latch's d source 125 ps before
* the slot's ckm edge, where that source holds the value the latch captured for the slot.
* XSPICE devices make ngspice cut trtol to 1; xtrtol=7 gives it back
.option num_threads=1 xtrtol=7
Vdd vdd 0 {vdd}
* bias: 100 uA with 1 Mohm of source impedance, as the lane bench
Ibias 0 ibias 100u
Rbias ibias 0 1meg
Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror

* 2 GHz clock at ckbuf_dcc's first-stage level; rising crossings at k x 500 ps (k >= 1)
Vsp sp 0 pulse({vdd-0.7} {vdd-0.3} 450p 100p 100p 150p 500p)
Vsn sn 0 pulse({vdd-0.3} {vdd-0.7} 450p 100p 100p 150p 500p)
* ckbuf_dcc's limiting stage 2
Xck2 sp sn ck_p ck_n nb_ck vdd 0 cml_buf
CW_ck_p ck_p 0 50f
CW_ck_n ck_n 0 50f
* ck_swap (edge_sel = 1, select tied high as in the lane) on the same spine, into fbdiv2's
* pins and wire (lumped)
Xsw ck_p ck_n vdd ckd_p ckd_n nb_div vdd 0 ck_swap
CL_ckd_p ckd_p 0 40f
CL_ckd_n ckd_n 0 40f
* txfinal's fixed capture delay, into txmux's clock input (5 fF wire a side, as txfinal)
Xdly ck_p ck_n ckl_p ckl_n nb_tx vdd 0 cml_dly
CW_ckl_p ckl_p 0 5f
CW_ckl_n ckl_n 0 5f
* ckm's run from txmux out to txfinal's seven latches (the wire inside txmux is its own)
CW_ckm_p ckm_p 0 25f
CW_ckm_n ckm_n 0 25f

* bit sequences (0/1) of the two latches' d inputs: a changes at ideal rising crossings
* (k x 500 ps), sampled at ckm's rise; b at ideal falling ones (k x 500 + 250 ps), sampled at
* ckm's fall; ckm follows the ideal clock by 181-213 ps (tck_ps, ss_hot and ss_cold, all 50
* samples), so each sample sits 180 ps or more from a change
Vba ba 0 pwl(0p 0 1490p 0 1510p 1 1990p 1 2010p 0 2990p 0 3010p 1 4490p 1 4510p 0)
Vbb bb 0 pwl(0p 0 740p 0 760p 1 2240p 1 2260p 0 3240p 0 3260p 1 3740p 1 3760p 0)
* ckm's differential crossing, to the flip-flops' clocks (ckmd rises with ckm, ckmnd falls)
Bckd ckd 0 v=v(ckm_p)-v(ckm_n)
Bckdn ckdn 0 v=v(ckm_n)-v(ckm_p)
abck [ckd ckdn] [ckmd ckmnd] abr
.model abr adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
abit [ba bb] [bad bbd] abit
.model abit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
* a: new value 125 ps after ckm rises (the a latch, transparent while ckm low, is opaque);
* b: 125 ps after ckm falls (the b latch, transparent while ckm high, is opaque); each 30 ps
* ramp starts 111 ps after the edge and is half-way at 126 ps
affa bad ckmd null null qa qan dff
affb bbd ckmnd null null qb qbn dff
.model dff d_dff(clk_delay=110p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
adq [qa qb] [da qdb] dbr
.model dbr dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
* CML data level: vdd high, vdd-0.4 V low
Bda_p da_p 0 v={vdd}-0.4*(1-v(da))
Bda_n da_n 0 v={vdd}-0.4*v(da)
Bdb_p db_p 0 v={vdd}-0.4*(1-v(qdb))
Bdb_n db_n 0 v={vdd}-0.4*v(qdb)
* the mux's input latches: a = ev slave (transparent while ck low), b = od half-cycle
* latch (transparent while ck high), as xles and xloh in txfinal
Xla da_p da_n ckm_n ckm_p ef_p ef_n nb_tx vdd 0 fbmcml_latch
Xlb db_p db_n ckm_p ckm_n oh_p oh_n nb_tx vdd 0 fbmcml_latch
CW_ef_p ef_p 0 5f
CW_ef_n ef_n 0 5f
CW_oh_p oh_p 0 5f
CW_oh_n oh_n 0 5f
* the device under test: the drawn block txmux as txfinal has it. Its main mux (a while ck
* high, b while ck low) is judged, from the latches above; its post mux gets static inputs
* (a high, b low); its local clock buffer takes ckl_p/ckl_n and drives ckm_p/ckm_n
Vlo lo 0 {vdd-0.4}
Xmux ef_p ef_n oh_p oh_n vdd lo lo vdd ckl_p ckl_n main_p main_n post_p post_n
+ ckm_p ckm_n nb_tx vdd 0 txmux
CW_main_p main_p 0 20f
CW_main_n main_n 0 20f

* the rest of txfinal's clock load: five latches, static inputs
Xlem vdd lo ckm_p ckm_n em_p em_n nb_tx vdd 0 fbmcml_latch
Xlom vdd lo ckm_p ckm_n om_p om_n nb_tx vdd 0 fbmcml_latch
Xlos vdd lo ckm_n ckm_p of_p of_n nb_tx vdd 0 fbmcml_latch
Xlpa vdd lo ckm_n ckm_p pa_p pa_n nb_tx vdd 0 fbmcml_latch
Xlpb vdd lo ckm_p ckm_n pb_p pb_n nb_tx vdd 0 fbmcml_latch

* load: the main predriver's two stages (outstage Xprm1, Xprm2), idle low
Vidle idle 0 0
Xprm1 main_p main_n pm1_p pm1_n idle nb_prm vdd 0 predrv units=40
CW_pm1_p pm1_p 0 5f
CW_pm1_n pm1_n 0 5f
Xprm2 pm1_p pm1_n pm_p pm_n idle nb_prm vdd 0 predrv units=140
* drv_out's main pair gates (160 um x 0.15 um a side, about 0.25 pF est.) and 50 fF wire
CL_pm_p pm_p 0 300f
CL_pm_n pm_n 0 300f

.control
set num_threads=1
tran 1p 5.6n 0 5p
* a 1 ps grid, so that each sample below is an index (meas would print every one)
linearize v(main_p) v(main_n) v(ckm_p) v(ckm_n) v(da) v(qdb)
let yd = v(main_p) - v(main_n)
let ckd = v(ckm_p) - v(ckm_n)
* ckm's first rising and falling crossings after the ideal clock's rise at 500 ps
meas tran tr1 when ckd=0 rise=1 td=0.5n
meas tran tf1 when ckd=0 fall=1 td=0.5n
let tck_ps = (tr1 - 500p)*1e12
print tck_ps
* clock-to-output delays, from the first transitions: slot 5 (b, 0 -> 1) starts at the
* ckm fall tf1 + 500 ps, slot 6 (a, 1 -> 0) at the ckm rise tr1 + 1 ns
let t5 = tf1 + 500p
let t6 = tr1 + 1n
let w5 = t5 - 20p
let w6 = t6 - 20p
meas tran tyb when yd=0 cross=1 td=$&w5
meas tran tya when yd=0 cross=1 td=$&w6
let tcq_a = tya - t6
let tcq_b = tyb - t5
let tcq_a_ps = tcq_a*1e12
let tcq_b_ps = tcq_b*1e12
print tcq_a_ps tcq_b_ps
* slots 4..19: slot 2m starts at tr1 + 500p (m - 1), slot 2m+1 at tf1 + 500p (m - 1)
let vmin = 10
let vmax = -10
let j = 4
while j < 20
  let m = floor(j/2)
  let odd = j - 2*m
  if odd
    let ts = tf1 + 500p*(m - 1)
    let tm = (ts + tcq_b + tr1 + 500p*m + tcq_a)/2
    let ib = floor((ts - 125p)/1p + 0.5)
    let bit = v(qdb)[ib]
  else
    let ts = tr1 + 500p*(m - 1)
    let tm = (ts + tcq_a + tf1 + 500p*(m - 1) + tcq_b)/2
    let ib = floor((ts - 125p)/1p + 0.5)
    let bit = v(da)[ib]
  end
  let im = floor(tm/1p + 0.5)
  let ys = yd[im]
  let sv = ys*(2*bit - 1)
  if sv < vmin
    let vmin = sv
    let vmin_slot = j
  end
  if sv > vmax
    let vmax = sv
  end
  let j = j + 1
end
let vmin_mv = vmin*1e3
let vmax_mv = vmax*1e3
print vmin_mv vmax_mv vmin_slot
.endc
.end

* muxmm: the three final fbmcml_mux2 (pre, main, post) in their lane surroundings, over mismatch (row mux_vmin)
* XSPICE devices make ngspice cut trtol to 1; xtrtol=7 gives it back
.option num_threads=1 xtrtol=7
Vdd vdd 0 {vdd}
* bias: 100 uA with 1 Mohm of source impedance, as the lane bench
Ibias 0 ibias 100u
Rbias ibias 0 1meg
Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror

* 2 GHz clock at ckbuf_dcc's first-stage level, 100 ps ramps (that stage is slowed on purpose
* for the duty range); rising crossings at k x 500 ps (k >= 1)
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
* ckm's run from txmux out to txfinal's nine latches (the wire inside txmux is its own)
CW_ckm_p ckm_p 0 30f
CW_ckm_n ckm_n 0 30f

* bit sequences (0/1) of the two first latches' d inputs: a changes at ideal rising crossings
* (k x 500 ps), sampled at ckm's rise; b at ideal falling ones (k x 500 + 250 ps), sampled at
* ckm's fall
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
* the muxes' input latches as txfinal has them: ev slave (xles) and od half-cycle latch (xloh)
* for pre, xlpa and xlpb for main, xlqa and xlqb for post
Xles da_p da_n ckm_n ckm_p ef_p ef_n nb_tx vdd 0 fbmcml_latch
Xloh db_p db_n ckm_p ckm_n oh_p oh_n nb_tx vdd 0 fbmcml_latch
Xlpa oh_p oh_n ckm_n ckm_p pa_p pa_n nb_tx vdd 0 fbmcml_latch
Xlpb ef_p ef_n ckm_p ckm_n pb_p pb_n nb_tx vdd 0 fbmcml_latch
Xlqa pb_p pb_n ckm_n ckm_p qa_p qa_n nb_tx vdd 0 fbmcml_latch
Xlqb pa_p pa_n ckm_p ckm_n qb_p qb_n nb_tx vdd 0 fbmcml_latch
CW_ef_p ef_p 0 5f
CW_ef_n ef_n 0 5f
CW_oh_p oh_p 0 5f
CW_oh_n oh_n 0 5f
CW_pa_p pa_p 0 5f
CW_pa_n pa_n 0 5f
CW_pb_p pb_p 0 5f
CW_pb_n pb_n 0 5f
CW_qa_p qa_p 0 5f
CW_qa_n qa_n 0 5f
CW_qb_p qb_p 0 5f
CW_qb_n qb_n 0 5f
* the device under test: the drawn block txmux as txfinal has it, the pre mux's tail on
Xmux ef_p ef_n oh_p oh_n pa_p pa_n pb_p pb_n qa_p qa_n qb_p qb_n ckl_p ckl_n pre_p pre_n
+ main_p main_n post_p post_n ckm_p ckm_n nb_tx nb_tx vdd 0 txmux

* the rest of txfinal's clock load: three latches, static inputs
Vlo lo 0 {vdd-0.4}
Xlem vdd lo ckm_p ckm_n em_p em_n nb_tx vdd 0 fbmcml_latch
Xlom vdd lo ckm_p ckm_n om_p om_n nb_tx vdd 0 fbmcml_latch
Xlos vdd lo ckm_n ckm_p of_p of_n nb_tx vdd 0 fbmcml_latch

* loads: each mux's predriver's two stages (outstage), idle low
Vidle idle 0 0
CW_pre_p pre_p 0 20f
CW_pre_n pre_n 0 20f
Xpre1 pre_p pre_n pe1_p pe1_n idle nb_prp vdd 0 predrv units=20
CW_pe1_p pe1_p 0 5f
CW_pe1_n pe1_n 0 5f
Xpre2 pe1_p pe1_n pe_p pe_n idle nb_prp vdd 0 predrv units=40
CL_pe_p pe_p 0 150f
CL_pe_n pe_n 0 150f
CW_main_p main_p 0 20f
CW_main_n main_n 0 20f
Xprm1 main_p main_n pm1_p pm1_n idle nb_prm vdd 0 predrv units=40
CW_pm1_p pm1_p 0 5f
CW_pm1_n pm1_n 0 5f
Xprm2 pm1_p pm1_n pm_p pm_n idle nb_prm vdd 0 predrv units=140
* drv_out's main pair gates (160 um x 0.15 um a side, about 0.25 pF est.) and 50 fF wire
CL_pm_p pm_p 0 300f
CL_pm_n pm_n 0 300f
CW_post_p post_p 0 20f
CW_post_n post_n 0 20f
Xprp1 post_p post_n pp1_p pp1_n idle nb_prp vdd 0 predrv units=20
CW_pp1_p pp1_p 0 5f
CW_pp1_n pp1_n 0 5f
Xprp2 pp1_p pp1_n pp_p pp_n idle nb_prp vdd 0 predrv units=40
* the post and pre pairs' gates (60 um x 0.15 um a side, about 0.1 pF est.) and 50 fF wire
CL_pp_p pp_p 0 150f
CL_pp_n pp_n 0 150f

.control
set num_threads=1
tran 1p 6.1n 0 5p
* a 1 ps grid, so that each sample below is an index (meas would print every one)
linearize v(pre_p) v(pre_n) v(main_p) v(main_n) v(post_p) v(post_n) v(ckm_p) v(ckm_n) v(da) v(qdb)
let yr = v(pre_p) - v(pre_n)
let ym = v(main_p) - v(main_n)
let yp = v(post_p) - v(post_n)
let ckd = v(ckm_p) - v(ckm_n)
* ckm's first rising and falling crossings after the ideal clock's rise at 500 ps
meas tran tr1 when ckd=0 rise=1 td=0.5n
meas tran tf1 when ckd=0 fall=1 td=0.5n
let tck_ps = (tr1 - 500p)*1e12
print tck_ps
* clock-to-output delays, from the first transitions: pre's slot 5 (b, 0 -> 1) starts at the
* ckm fall tf1 + 500 ps and its slot 6 (a, 1 -> 0) at the ckm rise tr1 + 1 ns; main's the same
* bits one slot later (slot 6 a at tr1 + 1 ns, slot 7 b at tf1 + 1 ns), post's two (slot 7 b
* at tf1 + 1 ns, slot 8 a at tr1 + 1.5 ns)
let w5 = tf1 + 500p - 20p
let w6 = tr1 + 1n - 20p
let w7 = tf1 + 1n - 20p
let w8 = tr1 + 1.5n - 20p
meas tran trb when yr=0 cross=1 td=$&w5
meas tran tra when yr=0 cross=1 td=$&w6
meas tran tma when ym=0 cross=1 td=$&w6
meas tran tmb when ym=0 cross=1 td=$&w7
meas tran tpb when yp=0 cross=1 td=$&w7
meas tran tpa when yp=0 cross=1 td=$&w8
* tcq[mux][0] a slots, [1] b slots; mux 0 pre, 1 main, 2 post
let tcqa = vector(3)
let tcqb = vector(3)
let tcqa[0] = tra - (tr1 + 1n)
let tcqb[0] = trb - (tf1 + 500p)
let tcqa[1] = tma - (tr1 + 1n)
let tcqb[1] = tmb - (tf1 + 1n)
let tcqa[2] = tpa - (tr1 + 1.5n)
let tcqb[2] = tpb - (tf1 + 1n)
let tcq_a_ps = tcqa[0]*1e12
let tcq_b_ps = tcqb[0]*1e12
let tcq_main_a_ps = tcqa[1]*1e12
let tcq_main_b_ps = tcqb[1]*1e12
let tcq_post_a_ps = tcqa[2]*1e12
let tcq_post_b_ps = tcqb[2]*1e12
print tcq_a_ps tcq_b_ps tcq_main_a_ps tcq_main_b_ps tcq_post_a_ps tcq_post_b_ps
* pre's slots 4..19 and the same bits in main (slot + 1) and post (slot + 2): slot 2m starts
* at tr1 + 500p (m - 1), slot 2m+1 at tf1 + 500p (m - 1); the expected bit is the latch's d
* source 125 ps before the slot's ckm edge, mid-UI half-way between the bounding crossings
let vmn = vector(3)
let vmn[0] = 10
let vmn[1] = 10
let vmn[2] = 10
let vmin = 10
let vmax = -10
let vmin_slot = -1
let vmin_mux = -1
let j = 4
while j < 20
  let m = floor(j/2)
  let odd = j - 2*m
  if odd
    let ts = tf1 + 500p*(m - 1)
    let bit = v(qdb)[floor((ts - 125p)/1p + 0.5)]
  else
    let ts = tr1 + 500p*(m - 1)
    let bit = v(da)[floor((ts - 125p)/1p + 0.5)]
  end
  let k = 0
  while k < 3
    let s = j + k
    let m = floor(s/2)
    let odd = s - 2*m
    if odd
      let ts = tf1 + 500p*(m - 1)
      let tm = (ts + tcqb[k] + tr1 + 500p*m + tcqa[k])/2
    else
      let ts = tr1 + 500p*(m - 1)
      let tm = (ts + tcqa[k] + tf1 + 500p*(m - 1) + tcqb[k])/2
    end
    let im = floor(tm/1p + 0.5)
    if k = 0
      let ys = yr[im]
    end
    if k = 1
      let ys = ym[im]
    end
    if k = 2
      let ys = yp[im]
    end
    let sv = ys*(2*bit - 1)
    if sv < vmn[k]
      let vmn[k] = sv
    end
    if sv < vmin
      let vmin = sv
      let vmin_slot = j
      let vmin_mux = k
    end
    if sv > vmax
      let vmax = sv
    end
    let k = k + 1
  end
  let j = j + 1
end
let vmin_mv = vmin*1e3
let vmax_mv = vmax*1e3
let vmin_pre_mv = vmn[0]*1e3
let vmin_main_mv = vmn[1]*1e3
let vmin_post_mv = vmn[2]*1e3
print vmin_mv vmax_mv vmin_slot vmin_mux vmin_pre_mv vmin_main_mv vmin_post_mv
.endc
.end

* muxout: the drawn block txmux alone (row txmux_vmin): the three final muxes, pre, main and post, at 4 Gb/s
.option num_threads=1
.include $ROOT/lane/bias_mirror.sp
.include $ROOT/lane/fbmcml_latch.sp
.include $ROOT/lane/predrv.sp
Vdd vdd 0 {vdd}
* txmux's own supply
Vddm vddm 0 {vdd}
* bias: 100 uA with 1 Mohm of source impedance, as the lane bench
Ibias 0 ibias 100u
Rbias ibias 0 1meg
Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror

* 2 GHz clock: cml_dly's open-circuit output at ss_hot (0.6 V a side, 82 ps 20-80 % as a
* 138 ps ramp) through its load, 1.19 kohm at ss_hot; the ss_hot source and resistance at every
* corner, the slower input at the others. Rising crossings at k x 500 ps (k >= 1)
Vckp cks_p 0 pulse({vdd-0.6} {vdd} 431p 138p 138p 112p 500p)
Vckn cks_n 0 pulse({vdd} {vdd-0.6} 431p 138p 138p 112p 500p)
Rckp cks_p ck_p 1.19k
Rckn cks_n ck_n 1.19k
* the wire from cml_dly to txmux (txfinal's, 5 fF a side)
CW_ck_p ck_p 0 5f
CW_ck_n ck_n 0 5f

* data bits (0/1): pre a and b (ra, rb), main a and b (ma, mb); post's are pre's complement.
* As in txfinal, an a input changes while the mux has b selected (after ckm falls) and a b
* input after ckm rises: each is half-way 125 ps after the clock source's crossing. 124 ps
* ramps: the open-circuit latch's 76 ps 20-80 % at ss_hot
Vbra bra 0 pwl(0p 0 1813p 0 1937p 1 2313p 1 2437p 0 3313p 0 3437p 1 4813p 1 4937p 0 5313p 0
+ 5437p 1 6813p 1 6937p 0 8313p 0 8437p 1 8813p 1 8937p 0)
Vbrb brb 0 pwl(0p 0 1063p 0 1187p 1 2563p 1 2687p 0 3563p 0 3687p 1 4063p 1 4187p 0 5063p 0
+ 5187p 1 5563p 1 5687p 0 6063p 0 6187p 1 7063p 1 7187p 0 7563p 0 7687p 1 8063p 1 8187p 0)
Vbma bma 0 pwl(0p 1 2313p 1 2437p 0 3813p 0 3937p 1 4313p 1 4437p 0 4813p 0 4937p 1 5813p 1
+ 5937p 0 7313p 0 7437p 1 7813p 1 7937p 0 8313p 0 8437p 1 8813p 1 8937p 0)
Vbmb bmb 0 pwl(0p 1 1063p 1 1187p 0 2063p 0 2187p 1 2563p 1 2687p 0 3063p 0 3187p 1 4063p 1
+ 4187p 0 5063p 0 5187p 1 6563p 1 6687p 0 7063p 0 7187p 1 7563p 1 7687p 0 8563p 0 8687p 1)
* the latches' output: vdd high, vdd-0.4 V low (their level while tracking: holding, they sit
* about 50 mV lower at ss_hot)
Bra_p ras_p 0 v={vdd}-0.4*(1-v(bra))
Bra_n ras_n 0 v={vdd}-0.4*v(bra)
Brb_p rbs_p 0 v={vdd}-0.4*(1-v(brb))
Brb_n rbs_n 0 v={vdd}-0.4*v(brb)
Bma_p mas_p 0 v={vdd}-0.4*(1-v(bma))
Bma_n mas_n 0 v={vdd}-0.4*v(bma)
Bmb_p mbs_p 0 v={vdd}-0.4*(1-v(bmb))
Bmb_n mbs_n 0 v={vdd}-0.4*v(bmb)
Bpa_p pas_p 0 v={vdd}-0.4*v(bra)
Bpa_n pas_n 0 v={vdd}-0.4*(1-v(bra))
Bpb_p pbs_p 0 v={vdd}-0.4*v(brb)
Bpb_n pbs_n 0 v={vdd}-0.4*(1-v(brb))
* through the latches' output resistance (load resistor with its feedback PMOS, 1.06 kohm at
* ss_hot)
Rra_p ras_p ra_p 1.06k
Rra_n ras_n ra_n 1.06k
Rrb_p rbs_p rb_p 1.06k
Rrb_n rbs_n rb_n 1.06k
Rma_p mas_p ma_p 1.06k
Rma_n mas_n ma_n 1.06k
Rmb_p mbs_p mb_p 1.06k
Rmb_n mbs_n mb_n 1.06k
Rpa_p pas_p pa_p 1.06k
Rpa_n pas_n pa_n 1.06k
Rpb_p pbs_p pb_p 1.06k
Rpb_n pbs_n pb_n 1.06k
* txfinal's wire on those nets outside txmux (5 fF a side); ra, rb, ma and mb also feed the
* d inputs of the latches after them (xlpb, xlpa, xlqb, xlqa below)
CW_ra_p ra_p 0 5f
CW_ra_n ra_n 0 5f
CW_rb_p rb_p 0 5f
CW_rb_n rb_n 0 5f
CW_ma_p ma_p 0 5f
CW_ma_n ma_n 0 5f
CW_mb_p mb_p 0 5f
CW_mb_n mb_n 0 5f
CW_pa_p pa_p 0 5f
CW_pa_n pa_n 0 5f
CW_pb_p pb_p 0 5f
CW_pb_n pb_n 0 5f

* the device under test: the drawn block, the pre mux's tail on (nbr on nb_tx)
Xmux ra_p ra_n rb_p rb_n ma_p ma_n mb_p mb_n pa_p pa_n pb_p pb_n ck_p ck_n pre_p pre_n
+ main_p main_n post_p post_n ckm_p ckm_n nb_tx nb_tx vddm 0 txmux

* ckm's load outside the block: txfinal's nine latches (clock pins as txfinal turns them) and
* the run out to them; static inputs, but for xlpa, xlpb, xlqa and xlqb, whose d inputs hang on
* rb, ra, mb and ma as in txfinal. dcc_rc's 22 kohm input (about 2 fF a side) is left out
Vlo lo 0 {vdd-0.4}
Xlem vdd lo ckm_p ckm_n em_p em_n nb_tx vdd 0 fbmcml_latch
Xles vdd lo ckm_n ckm_p es_p es_n nb_tx vdd 0 fbmcml_latch
Xlom vdd lo ckm_p ckm_n om_p om_n nb_tx vdd 0 fbmcml_latch
Xlos vdd lo ckm_n ckm_p os_p os_n nb_tx vdd 0 fbmcml_latch
Xloh vdd lo ckm_p ckm_n oh_p oh_n nb_tx vdd 0 fbmcml_latch
Xlpa rb_p rb_n ckm_n ckm_p lpa_p lpa_n nb_tx vdd 0 fbmcml_latch
Xlpb ra_p ra_n ckm_p ckm_n lpb_p lpb_n nb_tx vdd 0 fbmcml_latch
Xlqa mb_p mb_n ckm_n ckm_p lqa_p lqa_n nb_tx vdd 0 fbmcml_latch
Xlqb ma_p ma_n ckm_p ckm_n lqb_p lqb_n nb_tx vdd 0 fbmcml_latch
CW_ckm_p ckm_p 0 30f
CW_ckm_n ckm_n 0 30f

* loads: each mux's predriver's two stages (outstage), idle low
Vidle idle 0 0
CW_pre_p pre_p 0 20f
CW_pre_n pre_n 0 20f
Xpre1 pre_p pre_n pe1_p pe1_n idle nb_prp vdd 0 predrv units=20
CW_pe1_p pe1_p 0 5f
CW_pe1_n pe1_n 0 5f
Xpre2 pe1_p pe1_n pe_p pe_n idle nb_prp vdd 0 predrv units=40
* drv_out's pre pair gates (60 um x 0.15 um a side, about 0.1 pF est.) and 50 fF wire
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
* drv_out's post pair gates (60 um x 0.15 um a side, about 0.1 pF est.) and 50 fF wire
CL_pp_p pp_p 0 150f
CL_pp_n pp_n 0 150f

.control
set num_threads=1
tran 1p 9.4n 0 5p
* a 1 ps grid, so that each sample below is an index (meas would print every one)
linearize v(pre_p) v(pre_n) v(main_p) v(main_n) v(post_p) v(post_n) v(ckm_p) v(ckm_n) v(bra) v(brb) v(bma) v(bmb) vddm#branch
* txmux's supply current over 16 clock periods
meas tran iavg avg vddm#branch from=1n to=9n
let i_txmux_ma = -iavg*1e3
print i_txmux_ma
let y0 = v(pre_p) - v(pre_n)
let y1 = v(main_p) - v(main_n)
let y2 = v(post_p) - v(post_n)
let ckd = v(ckm_p) - v(ckm_n)
* ckm's first rising and falling crossings after the ideal clock's rise at 500 ps
meas tran tr1 when ckd=0 rise=1 td=0.5n
meas tran tf1 when ckd=0 fall=1 td=0.5n
let tck_ps = (tr1 - 500p)*1e12
print tck_ps
* ckm_skew: each side's crossing of its own mid level, ckm_p's less ckm_n's, both edges
meas tran ckp_hi max v(ckm_p) from=4n to=6n
meas tran ckp_lo min v(ckm_p) from=4n to=6n
meas tran ckn_hi max v(ckm_n) from=4n to=6n
meas tran ckn_lo min v(ckm_n) from=4n to=6n
let ckp_mid = (ckp_hi + ckp_lo)/2
let ckn_mid = (ckn_hi + ckn_lo)/2
meas tran tpr when v(ckm_p)=$&ckp_mid rise=1 td=5n
meas tran tnf when v(ckm_n)=$&ckn_mid fall=1 td=5n
meas tran tpf when v(ckm_p)=$&ckp_mid fall=1 td=5n
meas tran tnr when v(ckm_n)=$&ckn_mid rise=1 td=5n
let ckm_sk1_ps = (tpr - tnf)*1e12
let ckm_sk2_ps = (tpf - tnr)*1e12
let ckm_skew_ps = (ckm_sk1_ps + ckm_sk2_ps)/2
print ckm_skew_ps ckm_sk1_ps ckm_sk2_ps
* clock-to-output delays, from the first transitions of each mux: slot 5 (b; pre 0 -> 1,
* main and post 1 -> 0) starts at the ckm fall tf1 + 500 ps, slot 6 (a; pre 1 -> 0, main and
* post 0 -> 1) at the ckm rise tr1 + 1 ns
let t5 = tf1 + 500p
let t6 = tr1 + 1n
let w5 = t5 - 20p
let w6 = t6 - 20p
meas tran tb0 when y0=0 cross=1 td=$&w5
meas tran ta0 when y0=0 cross=1 td=$&w6
meas tran tb1 when y1=0 cross=1 td=$&w5
meas tran ta1 when y1=0 cross=1 td=$&w6
meas tran tb2 when y2=0 cross=1 td=$&w5
meas tran ta2 when y2=0 cross=1 td=$&w6
* tcqa[k], tcqb[k]: mux k = 0 pre, 1 main, 2 post
let tcqa = vector(3)
let tcqb = vector(3)
let tcqa[0] = ta0 - t6
let tcqb[0] = tb0 - t5
let tcqa[1] = ta1 - t6
let tcqb[1] = tb1 - t5
let tcqa[2] = ta2 - t6
let tcqb[2] = tb2 - t5
let tcq_pre_a_ps = tcqa[0]*1e12
let tcq_pre_b_ps = tcqb[0]*1e12
let tcq_main_a_ps = tcqa[1]*1e12
let tcq_main_b_ps = tcqb[1]*1e12
let tcq_post_a_ps = tcqa[2]*1e12
let tcq_post_b_ps = tcqb[2]*1e12
print tcq_pre_a_ps tcq_pre_b_ps tcq_main_a_ps tcq_main_b_ps tcq_post_a_ps tcq_post_b_ps
* slots 4..35: slot 2m starts at tr1 + 500p (m - 1), slot 2m+1 at tf1 + 500p (m - 1); the
* expected bit is its source at the slot's ckm edge, mid-UI half-way between the bounding
* expected crossings
let vmn = vector(3)
let vmn[0] = 10
let vmn[1] = 10
let vmn[2] = 10
let vsl = vector(3)
let vsl[0] = -1
let vsl[1] = -1
let vsl[2] = -1
let vmax = -10
let j = 4
while j < 36
  let m = floor(j/2)
  let odd = j - 2*m
  if odd
    let ts = tf1 + 500p*(m - 1)
    let tn = tr1 + 500p*m
    let ib = floor(ts/1p + 0.5)
    let bits = vector(3)
    let bits[0] = v(brb)[ib]
    let bits[1] = v(bmb)[ib]
    let bits[2] = 1 - v(brb)[ib]
  else
    let ts = tr1 + 500p*(m - 1)
    let tn = tf1 + 500p*(m - 1)
    let ib = floor(ts/1p + 0.5)
    let bits = vector(3)
    let bits[0] = v(bra)[ib]
    let bits[1] = v(bma)[ib]
    let bits[2] = 1 - v(bra)[ib]
  end
  let k = 0
  while k < 3
    if odd
      let tm = (ts + tcqb[k] + tn + tcqa[k])/2
    else
      let tm = (ts + tcqa[k] + tn + tcqb[k])/2
    end
    let im = floor(tm/1p + 0.5)
    if k = 0
      let ys = y0[im]
    end
    if k = 1
      let ys = y1[im]
    end
    if k = 2
      let ys = y2[im]
    end
    let sv = ys*(2*bits[k] - 1)
    if sv < vmn[k]
      let vmn[k] = sv
      let vsl[k] = j
    end
    if sv > vmax
      let vmax = sv
    end
    let k = k + 1
  end
  let j = j + 1
end
let vmin_pre_mv = vmn[0]*1e3
let vmin_main_mv = vmn[1]*1e3
let vmin_post_mv = vmn[2]*1e3
let vmin_pre_slot = vsl[0]
let vmin_main_slot = vsl[1]
let vmin_post_slot = vsl[2]
let vmin_mv = vmin_pre_mv
if vmin_main_mv < vmin_mv
  let vmin_mv = vmin_main_mv
end
if vmin_post_mv < vmin_mv
  let vmin_mv = vmin_post_mv
end
let vmax_mv = vmax*1e3
print vmin_mv vmin_pre_mv vmin_main_mv vmin_post_mv vmax_mv vmin_pre_slot vmin_main_slot vmin_post_slot
.endc
.end

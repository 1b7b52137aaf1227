* muxout: the drawn block txmux alone (row txmux_vmin): both final muxes, main and post, at 4 Gb/s
*
* Run by signoff at each corner of signoff/txmux.toml: signoff supplies the models, the corner's
* {vdd} and temperature, and txmux (its schematic, or the extracted layout). The leaves around
* the block come from lane/*.sp (.include below): they are the block's surroundings, not under
* test. No trim of any kind.
*
* What is simulated, as txfinal and caimux_lane connect the block:
* - bias: 100 uA through 1 Mohm into bias_mirror, as the lane bench; txmux and the seven latches
*   on nb_tx, the predrivers on nb_prm (main) and nb_prp (post).
* - supply: txmux alone on its own source Vddm (its current is printed), all else on Vdd.
* - clock into ck_p/ck_n: an ideal 2 GHz clock at cml_dly's output level and edge, which is what
*   reaches txmux in the lane: high at vdd, low at vdd-0.45 V a side, 180 ps linear ramps
*   (20-80 % of the differential 108 ps; cml_dly's output into a cml_buf input with txfinal's
*   clock load, as benches/blocks/cml_dly_tb.sp sets it up, read 95-116 ps 20-80 % and
*   0.41-0.43 V a side at tt, ss_hot and ff_cold on the schematic). Rising crossings at
*   k x 500 ps (k >= 1). One waveform at every corner.
* - data: ideal CML at fbmcml_latch's output level (vdd high, vdd-0.4 V low; 50 ps linear
*   ramps, 20-80 % 30 ps), 2 Gb/s a side. As the latches in txfinal do, an a input (ma, pa)
*   changes after ckm falls, while the mux has b selected, and a b input (mb, pb) after ckm
*   rises: 100 ps after the ideal clock's crossing, about 80 ps after ckm's (tt), later than a
*   latch's own clock-to-output delay, so each input settles no earlier than in the lane.
* - load on main: the main predriver's two stages (outstage Xprm1 units=40, Xprm2 units=140),
*   20 fF of wire a side before it, 5 fF between the stages, and behind them drv_out's main pair
*   gates (160 um x 0.15 um a side, about 0.25 pF est.) plus 50 fF.
* - load on post: the post predriver's two stages as outstage has them (Xprp1 units=20, Xprp2
*   units=40), the same wires, and drv_out's post pair gates (60 um x 0.15 um a side, about
*   0.1 pF est.) plus 50 fF.
* - load on ckm_p/ckm_n: the clock pins of txfinal's seven fbmcml_latch (static inputs, each
*   with its clock pins as txfinal turns them) and 25 fF a side, which stands for the run from
*   txmux to those latches outside the drawn block (the wire inside it is the extraction's).
*   dcc_rc's 22 kohm input (about 2 fF a side) is left out.
*
* Patterns (each mux output, one slot per UI; even slots a, odd slots b):
*   main: slot 0..3: 0000 (start-up, not judged)
*         slot 4..35: 0101 1100 0011 1010 0110 1111 0001 0010 (judged), slot 36: 0
*   post: slot 0..3: 1111 (start-up, not judged)
*         slot 4..35: 1010 1100 0101 1000 1111 0100 0110 0011 (judged), slot 36: 0
* In the 32 judged slots of either mux each value stands in a and in b slots after a
* transition, after the same value, as an isolated bit and as the first bit after a run of
* three or more; main and post agree in 16 of the 32.
*
* Prints:
*   vmin_mv        smallest differential output at mid-UI over slots 4..35 of either mux,
*                  signed so that a wrong bit is negative: y x (2 bit - 1), bit the expected value
*   vmin_main_mv, vmin_post_mv   the same for each mux; vmin_main_slot, vmin_post_slot: where
*   vmax_mv        largest such value of either mux (the settled level)
*   tck_ps         ideal clock crossing to ckm crossing (txmux's local buffer)
*   ckm_skew_ps    the clock spine's balance at the mux clock pins: each side's crossing of
*                  its own mid level (half-way between its high and low, 4-6 ns), ckm_p's
*                  less ckm_n's, the mean of the two edges of the period after 5 ns (a
*                  side's extra capacitance moves it about 0.25 ps a fF at ss_hot); ckm_sk1_ps
*                  (ckm_p rising) and ckm_sk2_ps (ckm_p falling) are the two edges
*   tcq_main_a_ps, tcq_main_b_ps, tcq_post_a_ps, tcq_post_b_ps   ckm edge to output crossing,
*                  a slots (ckm rising) and b slots (falling)
*   i_txmux_ma     txmux's mean supply current over 16 clock periods (1 ns to 9 ns)
* Mid-UI of slot j: half-way between the output's expected crossings that bound it (the ckm
* edge that starts the slot plus that mux's clock-to-output delay for it, and the same for the
* next slot). The expected bit of slot j is read from its data source at that ckm edge, where
* the source holds the value for the slot (it changed 150 ps or more before and changes again
* 250 ps or more after).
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

* 2 GHz clock at cml_dly's output level and edge; rising crossings at k x 500 ps (k >= 1)
Vckp ck_p 0 pulse({vdd-0.45} {vdd} 410p 180p 180p 70p 500p)
Vckn ck_n 0 pulse({vdd} {vdd-0.45} 410p 180p 180p 70p 500p)

* data bits (0/1): main a and b (ma, mb), post a and b (pa, pb)
Vbma bma 0 pwl(0p 0 1825p 0 1875p 1 2325p 1 2375p 0 3325p 0 3375p 1 4825p 1 4875p 0 5325p 0
+ 5375p 1 6825p 1 6875p 0 8325p 0 8375p 1 8825p 1 8875p 0)
Vbmb bmb 0 pwl(0p 0 1075p 0 1125p 1 2575p 1 2625p 0 3575p 0 3625p 1 4075p 1 4125p 0 5075p 0
+ 5125p 1 5575p 1 5625p 0 6075p 0 6125p 1 7075p 1 7125p 0 7575p 0 7625p 1 8075p 1 8125p 0)
Vbpa bpa 0 pwl(0p 1 2325p 1 2375p 0 3825p 0 3875p 1 4325p 1 4375p 0 4825p 0 4875p 1 5825p 1
+ 5875p 0 7325p 0 7375p 1 7825p 1 7875p 0 8325p 0 8375p 1 8825p 1 8875p 0)
Vbpb bpb 0 pwl(0p 1 1075p 1 1125p 0 2075p 0 2125p 1 2575p 1 2625p 0 3075p 0 3125p 1 4075p 1
+ 4125p 0 5075p 0 5125p 1 6575p 1 6625p 0 7075p 0 7125p 1 7575p 1 7625p 0 8575p 0 8625p 1)
* the latches' output level: vdd high, vdd-0.4 V low
Bma_p ma_p 0 v={vdd}-0.4*(1-v(bma))
Bma_n ma_n 0 v={vdd}-0.4*v(bma)
Bmb_p mb_p 0 v={vdd}-0.4*(1-v(bmb))
Bmb_n mb_n 0 v={vdd}-0.4*v(bmb)
Bpa_p pa_p 0 v={vdd}-0.4*(1-v(bpa))
Bpa_n pa_n 0 v={vdd}-0.4*v(bpa)
Bpb_p pb_p 0 v={vdd}-0.4*(1-v(bpb))
Bpb_n pb_n 0 v={vdd}-0.4*v(bpb)

* the device under test: the drawn block
Xmux ma_p ma_n mb_p mb_n pa_p pa_n pb_p pb_n ck_p ck_n main_p main_n post_p post_n
+ ckm_p ckm_n nb_tx vddm 0 txmux

* ckm's load outside the block: txfinal's seven latches (clock pins as txfinal turns them:
* xlem, xles, xlom, xlos, xloh, xlpa, xlpb), static inputs, and the run out to them
Vlo lo 0 {vdd-0.4}
Xlem vdd lo ckm_p ckm_n em_p em_n nb_tx vdd 0 fbmcml_latch
Xles vdd lo ckm_n ckm_p es_p es_n nb_tx vdd 0 fbmcml_latch
Xlom vdd lo ckm_p ckm_n om_p om_n nb_tx vdd 0 fbmcml_latch
Xlos vdd lo ckm_n ckm_p os_p os_n nb_tx vdd 0 fbmcml_latch
Xloh vdd lo ckm_p ckm_n oh_p oh_n nb_tx vdd 0 fbmcml_latch
Xlpa vdd lo ckm_n ckm_p lpa_p lpa_n nb_tx vdd 0 fbmcml_latch
Xlpb vdd lo ckm_p ckm_n lpb_p lpb_n nb_tx vdd 0 fbmcml_latch
CW_ckm_p ckm_p 0 25f
CW_ckm_n ckm_n 0 25f

* load on main: the main predriver's two stages (outstage Xprm1, Xprm2), idle low
Vidle idle 0 0
CW_main_p main_p 0 20f
CW_main_n main_n 0 20f
Xprm1 main_p main_n pm1_p pm1_n idle nb_prm vdd 0 predrv units=40
CW_pm1_p pm1_p 0 5f
CW_pm1_n pm1_n 0 5f
Xprm2 pm1_p pm1_n pm_p pm_n idle nb_prm vdd 0 predrv units=140
* drv_out's main pair gates (160 um x 0.15 um a side, about 0.25 pF est.) and 50 fF wire
CL_pm_p pm_p 0 300f
CL_pm_n pm_n 0 300f

* load on post: the post predriver's two stages (outstage Xprp1, Xprp2)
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
linearize v(main_p) v(main_n) v(post_p) v(post_n) v(ckm_p) v(ckm_n) v(bma) v(bmb) v(bpa) v(bpb) vddm#branch
* txmux's supply current over 16 clock periods
meas tran iavg avg vddm#branch from=1n to=9n
let i_txmux_ma = -iavg*1e3
print i_txmux_ma
let ym = v(main_p) - v(main_n)
let yp = v(post_p) - v(post_n)
let ckd = v(ckm_p) - v(ckm_n)
* ckm's first rising and falling crossings after the ideal clock's rise at 500 ps
meas tran tr1 when ckd=0 rise=1 td=0.5n
meas tran tf1 when ckd=0 fall=1 td=0.5n
let tck_ps = (tr1 - 500p)*1e12
print tck_ps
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
* clock-to-output delays, from the first transitions of each mux: slot 5 (b; main 0 -> 1,
* post 1 -> 0) starts at the ckm fall tf1 + 500 ps, slot 6 (a; main 1 -> 0, post 0 -> 1) at
* the ckm rise tr1 + 1 ns
let t5 = tf1 + 500p
let t6 = tr1 + 1n
let w5 = t5 - 20p
let w6 = t6 - 20p
meas tran tmb when ym=0 cross=1 td=$&w5
meas tran tma when ym=0 cross=1 td=$&w6
meas tran tpb when yp=0 cross=1 td=$&w5
meas tran tpa when yp=0 cross=1 td=$&w6
let tcq_ma = tma - t6
let tcq_mb = tmb - t5
let tcq_pa = tpa - t6
let tcq_pb = tpb - t5
let tcq_main_a_ps = tcq_ma*1e12
let tcq_main_b_ps = tcq_mb*1e12
let tcq_post_a_ps = tcq_pa*1e12
let tcq_post_b_ps = tcq_pb*1e12
print tcq_main_a_ps tcq_main_b_ps tcq_post_a_ps tcq_post_b_ps
* slots 4..35: slot 2m starts at tr1 + 500p (m - 1), slot 2m+1 at tf1 + 500p (m - 1)
let vmin_m = 10
let vmin_p = 10
let vmax = -10
let vmin_main_slot = -1
let vmin_post_slot = -1
let j = 4
while j < 36
  let m = floor(j/2)
  let odd = j - 2*m
  if odd
    let ts = tf1 + 500p*(m - 1)
    let tmm = (ts + tcq_mb + tr1 + 500p*m + tcq_ma)/2
    let tmp = (ts + tcq_pb + tr1 + 500p*m + tcq_pa)/2
    let ib = floor(ts/1p + 0.5)
    let bitm = v(bmb)[ib]
    let bitp = v(bpb)[ib]
  else
    let ts = tr1 + 500p*(m - 1)
    let tmm = (ts + tcq_ma + tf1 + 500p*(m - 1) + tcq_mb)/2
    let tmp = (ts + tcq_pa + tf1 + 500p*(m - 1) + tcq_pb)/2
    let ib = floor(ts/1p + 0.5)
    let bitm = v(bma)[ib]
    let bitp = v(bpa)[ib]
  end
  let im = floor(tmm/1p + 0.5)
  let svm = ym[im]*(2*bitm - 1)
  let ip = floor(tmp/1p + 0.5)
  let svp = yp[ip]*(2*bitp - 1)
  if svm < vmin_m
    let vmin_m = svm
    let vmin_main_slot = j
  end
  if svp < vmin_p
    let vmin_p = svp
    let vmin_post_slot = j
  end
  if svm > vmax
    let vmax = svm
  end
  if svp > vmax
    let vmax = svp
  end
  let j = j + 1
end
let vmin_main_mv = vmin_m*1e3
let vmin_post_mv = vmin_p*1e3
let vmin_mv = vmin_main_mv
if vmin_post_mv < vmin_main_mv
  let vmin_mv = vmin_post_mv
end
let vmax_mv = vmax*1e3
print vmin_mv vmin_main_mv vmin_post_mv vmax_mv vmin_main_slot vmin_post_slot
.endc
.end

* txfinal tails bench: txfinal as the lane clocks it, every CML tail's headroom and the current
.include header.spice
.include ROOT/lane/ckm_buf.sp
.include ROOT/lane/fbmcml_latch.sp
.include ROOT/lane/fbmcml_mux2.sp
.include ROOT/lane/cml_dly.sp
.include ROOT/lane/cmos2cml.sp
.include ROOT/lane/txmux.sp
.include ROOT/lane/txfinal.sp
.option num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
* the DUT on its own supply, so that its current reads alone
vdd2 vdd2 0 {vdd}
* nb: 100 uA into two unit tail devices (bias_mirror's stand-in)
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 GHz at cml_buf's clock level (vdd-0.3 V high, vdd-0.68 V low a side, 40 ps ramps), as
* ckbuf_dcc's output, through 25 ohm a side
vckp cks_p 0 dc {vdd-0.3} pulse({vdd-0.68} {vdd-0.3} 0 40p 40p 210p 500p)
vckn cks_n 0 dc {vdd-0.68} pulse({vdd-0.3} {vdd-0.68} 0 40p 40p 210p 500p)
rckp cks_p ck_p 25
rckn cks_n ck_n 25
* ev and od CMOS at 2 Gb/s, 50 ps edges, changing 130 ps after a rise of ck_p (250 ps from the
* capture edge at tt); ev toggles every bit, od every third, so every latch and mux switches
vev ev 0 dc 0 pulse(0 {vdd} 105p 50p 50p 450p 1n)
vod od 0 dc 0 pulse(0 {vdd} 605p 50p 50p 1450p 3n)
* pre_on: high (pon = 1) but for the operating point itx_off_ma
.param pon=1
von pre_on 0 {pon*vdd}
xdut ev od ck_p ck_n pre_p pre_n main_p main_n post_p post_n ckm_p ckm_n pre_on nb vdd2 vss txfinal
* pre, main, post: a predriver input (30 fF) and 20 fF of wire a side
crp pre_p 0 50f
crn pre_n 0 50f
cmp main_p 0 50f
cmn main_n 0 50f
cpp post_p 0 50f
cpn post_n 0 50f
.control
set num_threads=1
alterparam pon=0
reset
op
let itx_off_ma = -i(vdd2)*1e3
print itx_off_ma
alterparam pon=1
reset
op
let itx_op_ma = -i(vdd2)*1e3
print itx_op_ma
save all @m.xdut.xcev.xt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcod.xt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xdly.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xdly.xt2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmux.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmux.xbuf.xgt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xlem.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xles.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xlom.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xlos.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xloh.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xlpa.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xlpb.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xlqa.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xlqb.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmux.xmr.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmux.xmm.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmux.xmp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 10n
meas tran itx avg i(vdd2) from=2n to=10n
let itx_ma = -itx*1e3
print itx_ma
meas tran rhi max v(pre_p) from=2n to=10n
meas tran rlo min v(pre_p) from=2n to=10n
meas tran mhi max v(main_p) from=2n to=10n
meas tran mlo min v(main_p) from=2n to=10n
meas tran phi max v(post_p) from=2n to=10n
meas tran plo min v(post_p) from=2n to=10n
let swing_pre = rhi - rlo
let swing_main = mhi - mlo
let swing_post = phi - plo
print swing_pre swing_main swing_post
* ckm at the mux pins: 20-80 % of the differential swing, from cml_dly through ckm_buf
let ckd = v(ckm_p) - v(ckm_n)
meas tran kmax max ckd from=4n to=6n
meas tran kmin min ckd from=4n to=6n
let k20 = kmin + 0.2*(kmax - kmin)
let k80 = kmin + 0.8*(kmax - kmin)
meas tran kr trig ckd val=$&k20 rise=1 td=4n targ ckd val=$&k80 rise=1 td=4n
meas tran kf trig ckd val=$&k80 fall=1 td=4n targ ckd val=$&k20 fall=1 td=4n
let ckm_rise_ps = kr*1e12
let ckm_fall_ps = kf*1e12
print ckm_rise_ps ckm_fall_ps
* tail headroom: Vds (the drain node, source at vss) less the device's Vdsat over the
* transient after start-up; a vdsat vector that is not there or a failed measure exits 1
let hm_vdsat = @m.xdut.xcev.xt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xcev.xt"
  quit 1
end
let hm = v(xdut.xcev.tail) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xcev.tail) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xcev.xt"
  quit 1
end
let tail_margin_c2c_ev_mv = hm_min*1e3
let tail_vmin_c2c_ev_mv = hm_vt*1e3
print tail_margin_c2c_ev_mv tail_vmin_c2c_ev_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xcod.xt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xcod.xt"
  quit 1
end
let hm = v(xdut.xcod.tail) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xcod.tail) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xcod.xt"
  quit 1
end
let tail_margin_c2c_od_mv = hm_min*1e3
let tail_vmin_c2c_od_mv = hm_vt*1e3
print tail_margin_c2c_od_mv tail_vmin_c2c_od_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xdly.xt1.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xdly.xt1"
  quit 1
end
let hm = v(xdut.xdly.t1) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xdly.t1) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xdly.xt1"
  quit 1
end
let tail_margin_dly1_mv = hm_min*1e3
let tail_vmin_dly1_mv = hm_vt*1e3
print tail_margin_dly1_mv tail_vmin_dly1_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xdly.xt2.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xdly.xt2"
  quit 1
end
let hm = v(xdut.xdly.t2) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xdly.t2) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xdly.xt2"
  quit 1
end
let tail_margin_dly2_mv = hm_min*1e3
let tail_vmin_dly2_mv = hm_vt*1e3
print tail_margin_dly2_mv tail_vmin_dly2_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xmux.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xmux.xbuf.xmt"
  quit 1
end
let hm = v(xdut.xmux.xbuf.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xmux.xbuf.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xmux.xbuf.xmt"
  quit 1
end
let tail_margin_buf_mv = hm_min*1e3
let tail_vmin_buf_mv = hm_vt*1e3
print tail_margin_buf_mv tail_vmin_buf_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xmux.xbuf.xgt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xmux.xbuf.xgt"
  quit 1
end
let hm = v(xdut.xmux.xbuf.g) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xmux.xbuf.g) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xmux.xbuf.xgt"
  quit 1
end
let tail_margin_buf_gain_mv = hm_min*1e3
let tail_vmin_buf_gain_mv = hm_vt*1e3
print tail_margin_buf_gain_mv tail_vmin_buf_gain_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xlem.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xlem.xmt"
  quit 1
end
let hm = v(xdut.xlem.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xlem.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xlem.xmt"
  quit 1
end
let tail_margin_lem_mv = hm_min*1e3
let tail_vmin_lem_mv = hm_vt*1e3
print tail_margin_lem_mv tail_vmin_lem_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xles.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xles.xmt"
  quit 1
end
let hm = v(xdut.xles.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xles.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xles.xmt"
  quit 1
end
let tail_margin_les_mv = hm_min*1e3
let tail_vmin_les_mv = hm_vt*1e3
print tail_margin_les_mv tail_vmin_les_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xlom.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xlom.xmt"
  quit 1
end
let hm = v(xdut.xlom.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xlom.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xlom.xmt"
  quit 1
end
let tail_margin_lom_mv = hm_min*1e3
let tail_vmin_lom_mv = hm_vt*1e3
print tail_margin_lom_mv tail_vmin_lom_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xlos.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xlos.xmt"
  quit 1
end
let hm = v(xdut.xlos.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xlos.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xlos.xmt"
  quit 1
end
let tail_margin_los_mv = hm_min*1e3
let tail_vmin_los_mv = hm_vt*1e3
print tail_margin_los_mv tail_vmin_los_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xloh.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xloh.xmt"
  quit 1
end
let hm = v(xdut.xloh.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xloh.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xloh.xmt"
  quit 1
end
let tail_margin_loh_mv = hm_min*1e3
let tail_vmin_loh_mv = hm_vt*1e3
print tail_margin_loh_mv tail_vmin_loh_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xlpa.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xlpa.xmt"
  quit 1
end
let hm = v(xdut.xlpa.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xlpa.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xlpa.xmt"
  quit 1
end
let tail_margin_lpa_mv = hm_min*1e3
let tail_vmin_lpa_mv = hm_vt*1e3
print tail_margin_lpa_mv tail_vmin_lpa_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xlpb.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xlpb.xmt"
  quit 1
end
let hm = v(xdut.xlpb.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xlpb.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xlpb.xmt"
  quit 1
end
let tail_margin_lpb_mv = hm_min*1e3
let tail_vmin_lpb_mv = hm_vt*1e3
print tail_margin_lpb_mv tail_vmin_lpb_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xlqa.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xlqa.xmt"
  quit 1
end
let hm = v(xdut.xlqa.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xlqa.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xlqa.xmt"
  quit 1
end
let tail_margin_lqa_mv = hm_min*1e3
let tail_vmin_lqa_mv = hm_vt*1e3
print tail_margin_lqa_mv tail_vmin_lqa_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xlqb.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xlqb.xmt"
  quit 1
end
let hm = v(xdut.xlqb.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xlqb.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xlqb.xmt"
  quit 1
end
let tail_margin_lqb_mv = hm_min*1e3
let tail_vmin_lqb_mv = hm_vt*1e3
print tail_margin_lqb_mv tail_vmin_lqb_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xmux.xmr.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xmux.xmr.xmt"
  quit 1
end
let hm = v(xdut.xmux.xmr.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xmux.xmr.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xmux.xmr.xmt"
  quit 1
end
let tail_margin_mux_pre_mv = hm_min*1e3
let tail_vmin_mux_pre_mv = hm_vt*1e3
print tail_margin_mux_pre_mv tail_vmin_mux_pre_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xmux.xmm.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xmux.xmm.xmt"
  quit 1
end
let hm = v(xdut.xmux.xmm.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xmux.xmm.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xmux.xmm.xmt"
  quit 1
end
let tail_margin_mux_main_mv = hm_min*1e3
let tail_vmin_mux_main_mv = hm_vt*1e3
print tail_margin_mux_main_mv tail_vmin_mux_main_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xmux.xmp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xmux.xmp.xmt"
  quit 1
end
let hm = v(xdut.xmux.xmp.t) - hm_vdsat
meas tran hm_min min hm from=2n to=10n
meas tran hm_vt min v(xdut.xmux.xmp.t) from=2n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xmux.xmp.xmt"
  quit 1
end
let tail_margin_mux_post_mv = hm_min*1e3
let tail_vmin_mux_post_mv = hm_vt*1e3
print tail_margin_mux_post_mv tail_vmin_mux_post_mv
unlet hm_min hm_vt
.endc
.end

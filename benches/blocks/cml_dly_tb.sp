* cml_dly bench: the delay cml_dly adds ahead of ckm_buf, each ckm_buf with txfinal's clock load
.include header.spice
.include ROOT/lane/ckm_buf.sp
.include ROOT/lane/fbmcml_latch.sp
.include ROOT/lane/fbmcml_mux2.sp
.include ROOT/lane/cml_dly.sp
.option num_threads=1
vdd vdd 0 {vdd}
* cml_dly on its own supply, so that its current reads alone
vdly vddd 0 {vdd}
* nb: 100 uA into two unit tail devices (bias_mirror's stand-in)
ib vdd nb 100u
xmb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 GHz at cml_buf's clock level (vdd-0.3 V high, vdd-0.68 V low a side), 40 ps ramps
vckp ck_p 0 pulse({vdd-0.68} {vdd-0.3} 0 40p 40p 210p 500p)
vckn ck_n 0 pulse({vdd-0.3} {vdd-0.68} 0 40p 40p 210p 500p)
vdp dp 0 {vdd}
vdn dn 0 {vdd-0.4}
* (a) ckm_buf alone and its load
xa ck_p ck_n ka_p ka_n nb vdd 0 ckm_buf
* txfinal's clock load: 9 latches and 3 muxes (data held) and the spine as cml_buf_tb has it
.subckt ckload k_p k_n dp dn nb vdd
xl1 dp dn k_p k_n q1p q1n nb vdd 0 fbmcml_latch
xl2 dp dn k_n k_p q2p q2n nb vdd 0 fbmcml_latch
xl3 dp dn k_p k_n q3p q3n nb vdd 0 fbmcml_latch
xl4 dp dn k_n k_p q4p q4n nb vdd 0 fbmcml_latch
xl5 dp dn k_p k_n q5p q5n nb vdd 0 fbmcml_latch
xl6 dp dn k_n k_p q6p q6n nb vdd 0 fbmcml_latch
xl7 dp dn k_p k_n q7p q7n nb vdd 0 fbmcml_latch
xl8 dp dn k_n k_p q8p q8n nb vdd 0 fbmcml_latch
xl9 dp dn k_p k_n q9p q9n nb vdd 0 fbmcml_latch
xm1 dp dn dn dp k_p k_n y1p y1n nb vdd 0 fbmcml_mux2
xm2 dp dn dn dp k_p k_n y2p y2n nb vdd 0 fbmcml_mux2
xm3 dp dn dn dp k_p k_n y3p y3n nb vdd 0 fbmcml_mux2
cs1 k_p 0 70f
cs2 k_n 0 70f
cs3 k_p k_n 16f
.ends ckload
xla ka_p ka_n dp dn nb vdd ckload
* (b) cml_dly, then ckm_buf and the same load
xd ck_p ck_n y_p y_n nb vddd 0 cml_dly
* 5 fF of wire a side
cwy1 y_p 0 5f
cwy2 y_n 0 5f
xb y_p y_n kb_p kb_n nb vdd 0 ckm_buf
xlb kb_p kb_n dp dn nb vdd ckload
.control
set num_threads=1
save all @m.xd.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xd.xt2.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 6n 0 2p
let ck = v(ck_p)-v(ck_n)
let ya = v(ka_p)-v(ka_n)
let yb = v(kb_p)-v(kb_n)
let yd = v(y_p)-v(y_n)
let md = v(xd.m_p)-v(xd.m_n)
meas tran tck when ck=0 fall=1 td=4n
meas tran tckr when ck=0 rise=1 td=4n
meas tran ta when ya=0 fall=1 td=4n
meas tran tb when yb=0 fall=1 td=4n
meas tran tar when ya=0 rise=1 td=4n
meas tran tbr when yb=0 rise=1 td=4n
meas tran tm when md=0 fall=1 td=4n
meas tran ty when yd=0 fall=1 td=4n
let d_ref = (ta-tck)*1e12
let d_new = (tb-tck)*1e12
let d_add = (tb-ta)*1e12
let d_addr = (tbr-tar)*1e12
let d_st1 = (tm-tck)*1e12
let d_st2 = (ty-tm)*1e12
print d_ref d_new d_add d_addr d_st1 d_st2
meas tran mhi max v(xd.m_p) from=4n to=6n
meas tran mlo min v(xd.m_p) from=4n to=6n
meas tran yhi max v(y_p) from=4n to=6n
meas tran ylo min v(y_p) from=4n to=6n
meas tran kbhi max v(kb_p) from=4n to=6n
meas tran kblo min v(kb_p) from=4n to=6n
meas tran kahi max v(ka_p) from=4n to=6n
meas tran kalo min v(ka_p) from=4n to=6n
meas tran idly avg i(vdly) from=4n to=6n
let sw_m_mv = (mhi-mlo)*1e3
let sw_y_mv = (yhi-ylo)*1e3
let sw_ckm_mv = (kbhi-kblo)*1e3
let sw_ckm_ref_mv = (kahi-kalo)*1e3
let i_dly_ma = -idly*1e3
print sw_m_mv sw_y_mv sw_ckm_mv sw_ckm_ref_mv i_dly_ma
* tail headroom: Vds (the drain node, source at vss) less the device's Vdsat over the
* transient after start-up; a vdsat vector that is not there or a failed measure exits 1
let hm_vdsat = @m.xd.xt1.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xd.xt1"
  quit 1
end
let hm = v(xd.t1) - hm_vdsat
meas tran hm_min min hm from=2n to=6n
meas tran hm_vt min v(xd.t1) from=2n to=6n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xd.xt1"
  quit 1
end
let tail_margin_st1_mv = hm_min*1e3
let tail_vmin_st1_mv = hm_vt*1e3
print tail_margin_st1_mv tail_vmin_st1_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xd.xt2.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xd.xt2"
  quit 1
end
let hm = v(xd.t2) - hm_vdsat
meas tran hm_min min hm from=2n to=6n
meas tran hm_vt min v(xd.t2) from=2n to=6n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xd.xt2"
  quit 1
end
let tail_margin_st2_mv = hm_min*1e3
let tail_vmin_st2_mv = hm_vt*1e3
print tail_margin_st2_mv tail_vmin_st2_mv
unlet hm_min hm_vt
.endc
.end

* clock buffer bench: the bench clock into ckm_buf, txfinal's local clock buffer, with its load
.include header.spice
.include ROOT/lane/cml_buf.sp
.include ROOT/lane/ckm_buf.sp
.include ROOT/lane/fbmcml_latch.sp
.include ROOT/lane/fbmcml_mux2.sp
.option num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
vdd2 vdd2 0 {vdd}
* nb: 100 uA into two unit tail devices (bias_mirror's stand-in)
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bench clock 2 GHz, 1.25-1.75 V a side
vckp ckin_p 0 dc 1.75 pulse(1.25 1.75 -12.5p 25p 25p 225p 500p)
vckn ckin_n 0 dc 1.25 pulse(1.75 1.25 -12.5p 25p 25p 225p 500p)
* DUT on its own supply (vdd2) so its current reads alone
xdut ckin_p ckin_n ck_p ck_n nb vdd2 vss ckm_buf
* spine: the drawn txmux's ckm wiring as extracted (40 fF a side, 16 fF between the sides)
* and txfinal's 30 fF a side out to the latches
cspp ck_p 0 70f
cspn ck_n 0 70f
cspm ck_p ck_n 16f
* txfinal's clock load: 9 fbmcml_latch and 3 fbmcml_mux2, data held at CML data level
vdh dh 0 {vdd}
vdl dl 0 {vdd-0.4}
xl1 dh dl ck_p ck_n q1p q1n nb vdd vss fbmcml_latch
xl2 dh dl ck_p ck_n q2p q2n nb vdd vss fbmcml_latch
xl3 dh dl ck_p ck_n q3p q3n nb vdd vss fbmcml_latch
xl4 dh dl ck_n ck_p q4p q4n nb vdd vss fbmcml_latch
xl5 dh dl ck_n ck_p q5p q5n nb vdd vss fbmcml_latch
xl6 dh dl ck_p ck_n q6p q6n nb vdd vss fbmcml_latch
xl7 dh dl ck_n ck_p q7p q7n nb vdd vss fbmcml_latch
xl8 dh dl ck_n ck_p q8p q8n nb vdd vss fbmcml_latch
xl9 dh dl ck_p ck_n q9p q9n nb vdd vss fbmcml_latch
xm1 dh dl dl dh ck_p ck_n y1p y1n nb vdd vss fbmcml_mux2
xm2 dh dl dl dh ck_p ck_n y2p y2n nb vdd vss fbmcml_mux2
xm3 dh dl dl dh ck_p ck_n y3p y3n nb vdd vss fbmcml_mux2
* second stage: clock level in, from cml_buf as ckbuf_dcc's first stage with 50 fF of spine
* (the measured node ck_p/ck_n carries txfinal's load alone), its own output with a cell's
* pins (60 fF)
xdut2 ckin_p ckin_n k_p k_n nb vdd vss cml_buf
ckp k_p 0 50f
ckn k_n 0 50f
xb2 k_p k_n c2_p c2_n nb vdd vss cml_buf
cc2p c2_p 0 60f
cc2n c2_n 0 60f
.control
set num_threads=1
op
let ibuf = -i(vdd2)
print ibuf
save all @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xgt.msky130_fd_pr__nfet_01v8[vdsat] @m.xb2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5p 4n
let ckd = v(ck_p)-v(ck_n)
let c2d = v(c2_p)-v(c2_n)
let ind = v(ckin_p)-v(ckin_n)
meas tran ymax max v(ck_p) from=2n to=4n
meas tran ymin min v(ck_p) from=2n to=4n
meas tran dmax max ckd from=2n to=4n
meas tran dmin min ckd from=2n to=4n
let v20 = dmin + 0.2*(dmax-dmin)
let v80 = dmin + 0.8*(dmax-dmin)
meas tran t_rise trig ckd val=$&v20 rise=1 td=2n targ ckd val=$&v80 rise=1 td=2n
meas tran t_fall trig ckd val=$&v80 fall=1 td=2n targ ckd val=$&v20 fall=1 td=2n
meas tran tpd trig ind val=0 rise=1 td=1.9n targ ckd val=0 rise=1 td=1.9n
meas tran thi trig ckd val=0 rise=1 td=2n targ ckd val=0 fall=1 td=2n
let duty = thi/500p
print duty
meas tran c2max max v(c2_p) from=2n to=4n
meas tran c2min min v(c2_p) from=2n to=4n
meas tran c2dmax max c2d from=2n to=4n
* tail headroom: Vds (the drain node, source at vss) less the device's Vdsat over the
* transient after start-up; a vdsat vector that is not there or a failed measure exits 1
let hm_vdsat = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xmt"
  quit 1
end
let hm = v(xdut.t) - hm_vdsat
meas tran hm_min min hm from=2n to=4n
meas tran hm_vt min v(xdut.t) from=2n to=4n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xmt"
  quit 1
end
let tail_margin_mv = hm_min*1e3
let tail_vmin_mv = hm_vt*1e3
print tail_margin_mv tail_vmin_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xgt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xgt"
  quit 1
end
let hm = v(xdut.g) - hm_vdsat
meas tran hm_min min hm from=2n to=4n
meas tran hm_vt min v(xdut.g) from=2n to=4n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xgt"
  quit 1
end
let tail_margin_gain_mv = hm_min*1e3
let tail_vmin_gain_mv = hm_vt*1e3
print tail_margin_gain_mv tail_vmin_gain_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xb2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xb2.xmt"
  quit 1
end
let hm = v(xb2.t) - hm_vdsat
meas tran hm_min min hm from=2n to=4n
meas tran hm_vt min v(xb2.t) from=2n to=4n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xb2.xmt"
  quit 1
end
let tail_margin_cklevel_mv = hm_min*1e3
let tail_vmin_cklevel_mv = hm_vt*1e3
print tail_margin_cklevel_mv tail_vmin_cklevel_mv
unlet hm_min hm_vt
.endc
.end

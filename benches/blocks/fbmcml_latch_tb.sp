* fbmcml_latch bench: 2 GHz clock through cml_buf (clock level), 2 Gb/s CML data
.include header.spice
.include ROOT/lane/cml_buf.sp
.include ROOT/lane/fbmcml_latch.sp
.option num_threads=1
.param tsh=0
vdd vdd 0 {vdd}
vss vss 0 0
* bias: 100 uA into two unit tail devices (stands in for bias_mirror)
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bench clock 2 GHz, 1.25-1.75 V per side, rising at 0, falling at 250p
vckp ckin_p 0 dc 1.75 pulse(1.25 1.75 -12.5p 25p 25p 225p 500p)
vckn ckin_n 0 dc 1.25 pulse(1.75 1.25 -12.5p 25p 25p 225p 500p)
xbuf ckin_p ckin_n ck_p ck_n nb vdd vss cml_buf
* clock load: the clock pins of 8 more cells stand in as 60 fF, plus 50 fF spine
cckp ck_p 0 110f
cckn ck_n 0 110f
* data: bit pattern (1 = high), 2 Gb/s, edges 30 ps, placed mid ck-low (375p + k*500p) + tsh
vbit bit 0 pwl(0 1 860p 1 890p 0 1360p 0 1390p 1 2360p 1 2390p 0 3360p 0 3390p 1 3860p 1 3890p 0 4360p 0 4390p 1 5860p 1 5890p 0 7360p 0 7390p 1 7860p 1 7890p 0) td={tsh}
* for the DC gain the pattern is switched off (en=0) and dv sweeps the differential input
ven en 0 1
vdv dv 0 0
bdp d_p 0 v={vdd}-0.2+0.4*(v(bit)-0.5)*v(en)+v(dv)/2
bdn d_n 0 v={vdd}-0.2-0.4*(v(bit)-0.5)*v(en)-v(dv)/2
xdut d_p d_n ck_p ck_n q_p q_n nb vdd vss fbmcml_latch
* load: next latch's data pair + 5 fF wire per side
xld q_p q_n ck_n ck_p l_p l_n nb vdd vss fbmcml_latch
cwp q_p 0 5f
cwn q_n 0 5f
.control
set num_threads=1
* DC gain, transparent (clock held high): slope of q at the crossing
alter ven dc=0
dc vdv -0.1 0.1 0.002
let g = deriv(v(q_p)-v(q_n))
meas dc dcgain find g when v(dv)=0
meas dc gmax max g
alter ven dc=1
op
print v(ck_p) v(ck_n) v(q_p) v(q_n)
let ivdd = -i(vdd)
print ivdd
save all @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5p 8n
meas tran ckhi max v(ck_p) from=2n to=8n
meas tran cklo min v(ck_p) from=2n to=8n
meas tran qhi max v(q_p) from=2n to=8n
meas tran qlo min v(q_p) from=2n to=8n
let swing = qhi - qlo
print swing
let ckd = v(ck_p)-v(ck_n)
let qd = v(q_p)-v(q_n)
* clock-to-q: q changes at the ck rise at 1000p (data changed at 875p while held)
meas tran tckq_f trig ckd val=0 rise=1 td=0.95n targ qd val=0 cross=1 td=0.95n
meas tran tckq_r trig ckd val=0 rise=1 td=1.45n targ qd val=0 cross=1 td=1.45n
* hold: q must stay through ck low with data changing: droop of q during 2.3-2.5n
meas tran qmin_hold min qd from=2.28n to=2.49n
* tail headroom: Vds (the drain node, source at vss) less Vdsat over the transient
let hm_vdsat = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xmt"
  quit 1
end
let hm = v(xdut.t) - hm_vdsat
meas tran hm_min min hm from=2n to=8n
meas tran hm_vt min v(xdut.t) from=2n to=8n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed"
  quit 1
end
let tail_margin_mv = hm_min*1e3
let tail_vmin_mv = hm_vt*1e3
print tail_margin_mv tail_vmin_mv
.endc
.end

* fbdiv2 bench: the bench clock through cml_buf into fbdiv2
.include header.spice
.include ROOT/lane/cml_buf.sp
.include ROOT/lane/fbmcml_latch.sp
.include ROOT/lane/fbdiv2.sp
.option num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
* the DUT on its own supply, so that its current reads alone
vdd2 vdd2 0 {vdd}
* nb: 100 uA into two unit tail devices (bias_mirror's stand-in)
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bench clock 2 GHz, 1.25-1.75 V a side, through cml_buf (the clock level) with 50 fF of spine
vckp ckin_p 0 dc 1.75 pulse(1.25 1.75 -12.5p 25p 25p 225p 500p)
vckn ckin_n 0 dc 1.25 pulse(1.75 1.25 -12.5p 25p 25p 225p 500p)
xbuf ckin_p ckin_n ck_p ck_n nb vdd vss cml_buf
cckp ck_p 0 50f
cckn ck_n 0 50f
xdut ck_p ck_n q_p q_n nb vdd2 vss fbdiv2
* q: a cml2cmos input (10 fF assumed) and 20 fF of wire a side
cqp q_p 0 30f
cqn q_n 0 30f
* fbdiv2 is symmetric and ngspice has no noise: .ic sets one state (q_p and m_p high);
* benches/blocks/divstart.py starts the lane's chain from both
.ic v(q_p)={vdd} v(q_n)={vdd-0.4} v(xdut.m_p)={vdd} v(xdut.m_n)={vdd-0.4}
.control
set num_threads=1
op
let idiv = -i(vdd2)
let q_op = v(q_p)-v(q_n)
print idiv q_op
save all @m.xdut.xl1.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xl2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 10n
let qd = v(q_p)-v(q_n)
let aq = abs(qd)
meas tran qhi max v(q_p) from=6n to=10n
meas tran qlo min v(q_p) from=6n to=10n
let swing_side = qhi - qlo
print swing_side
meas tran tr1 when qd=0 rise=1 td=6n
meas tran tr2 when qd=0 rise=2 td=6n
let period = tr2 - tr1
print period
let t1 = tr1
meas tran tf1 when qd=0 fall=1 td=$&t1
let duty = (tf1 - tr1)/period
print duty
* tail headroom: Vds (the drain node, source at vss) less the device's Vdsat over the
* transient after start-up; a vdsat vector that is not there or a failed measure exits 1
let hm_vdsat = @m.xdut.xl1.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xl1.xmt"
  quit 1
end
let hm = v(xdut.xl1.t) - hm_vdsat
meas tran hm_min min hm from=6n to=10n
meas tran hm_vt min v(xdut.xl1.t) from=6n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xl1.xmt"
  quit 1
end
let tail_margin_l1_mv = hm_min*1e3
let tail_vmin_l1_mv = hm_vt*1e3
print tail_margin_l1_mv tail_vmin_l1_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xdut.xl2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xdut.xl2.xmt"
  quit 1
end
let hm = v(xdut.xl2.t) - hm_vdsat
meas tran hm_min min hm from=6n to=10n
meas tran hm_vt min v(xdut.xl2.t) from=6n to=10n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xdut.xl2.xmt"
  quit 1
end
let tail_margin_l2_mv = hm_min*1e3
let tail_vmin_l2_mv = hm_vt*1e3
print tail_margin_l2_mv tail_vmin_l2_mv
unlet hm_min hm_vt
.endc
.end

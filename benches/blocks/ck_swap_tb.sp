* ck_swap bench: both settings of edge_sel, each clocking its own fbdiv2 as the lane does
.include header.spice
.include ROOT/lane/fbmcml_latch.sp
.include ROOT/lane/fbdiv2.sp
.include ROOT/lane/ck_swap.sp
.option num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
* each ck_swap on its own supply, so that its current reads alone
vs0 vdds0 0 {vdd}
vs1 vdds1 0 {vdd}
vsel1 sel1 0 {vdd}
vsel0 sel0 0 0
* bias: 100 uA into two unit tail devices (stands in for bias_mirror's nb_div)
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the clock at cml_buf's level; 40 ps 0-100 % ramps (24 ps 20-80 %, about cml_buf's edge)
va_p a_p 0 dc {vdd-0.30} pulse({vdd-0.68} {vdd-0.30} 0 40p 40p 210p 500p)
va_n a_n 0 dc {vdd-0.68} pulse({vdd-0.30} {vdd-0.68} 0 40p 40p 210p 500p)
xs0 a_p a_n sel0 y0_p y0_n nb vdds0 vss ck_swap
xs1 a_p a_n sel1 y1_p y1_n nb vdds1 vss ck_swap
* 20 fF of wire a side, then the fbdiv2 each setting clocks
cw0p y0_p 0 20f
cw0n y0_n 0 20f
cw1p y1_p 0 20f
cw1n y1_n 0 20f
xd0 y0_p y0_n q0_p q0_n nb vdd vss fbdiv2
xd1 y1_p y1_n q1_p q1_n nb vdd vss fbdiv2
* q: a cml2cmos input and 20 fF of wire
cq0p q0_p 0 30f
cq0n q0_n 0 30f
cq1p q1_p 0 30f
cq1n q1_n 0 30f
* fbdiv2 is symmetric and ngspice has no noise: .ic sets one state (q and m high)
.ic v(q0_p)={vdd} v(q0_n)={vdd-0.4} v(xd0.m_p)={vdd} v(xd0.m_n)={vdd-0.4}
.ic v(q1_p)={vdd} v(q1_n)={vdd-0.4} v(xd1.m_p)={vdd} v(xd1.m_n)={vdd-0.4}
.control
set num_threads=1
op
let i0 = -i(vs0)
let i1 = -i(vs1)
* headroom of the enabled tail (its drain) and the disabled tail's gate
let vt0 = v(xs0.t0)
let vt1 = v(xs1.t1)
let vg_off0 = v(xs0.g1)
let vg_off1 = v(xs1.g0)
let vnb = v(nb)
print i0 i1 vt0 vt1 vg_off0 vg_off1 vnb
save all @m.xs0.xmt0.msky130_fd_pr__nfet_01v8[vdsat] @m.xs1.xmt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xd0.xl1.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xd0.xl2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 12.6n
let ad = v(a_p)-v(a_n)
let y0d = v(y0_p)-v(y0_n)
let y1d = v(y1_p)-v(y1_n)
let q0d = v(q0_p)-v(q0_n)
let q1d = v(q1_p)-v(q1_n)
let aq0 = abs(q0d)
let aq1 = abs(q1d)
* levels and swing a side (below vdd)
meas tran y0hi max v(y0_p) from=4n to=6n
meas tran y0lo min v(y0_p) from=4n to=6n
meas tran y1hi max v(y1_p) from=4n to=6n
meas tran y1lo min v(y1_p) from=4n to=6n
meas tran vddm avg v(vdd) from=4n to=6n
let swing0 = y0hi - y0lo
let swing1 = y1hi - y1lo
let hi0_below_vdd = vddm - y0hi
let lo0_below_vdd = vddm - y0lo
let hi1_below_vdd = vddm - y1hi
let lo1_below_vdd = vddm - y1lo
print swing0 swing1 hi0_below_vdd lo0_below_vdd hi1_below_vdd lo1_below_vdd
* 20-80 % edges of the differential output
meas tran d0max max y0d from=4n to=6n
meas tran d0min min y0d from=4n to=6n
meas tran d1max max y1d from=4n to=6n
meas tran d1min min y1d from=4n to=6n
let v20_0 = d0min + 0.2*(d0max-d0min)
let v80_0 = d0min + 0.8*(d0max-d0min)
let v20_1 = d1min + 0.2*(d1max-d1min)
let v80_1 = d1min + 0.8*(d1max-d1min)
meas tran rise0 trig y0d val=$&v20_0 rise=1 td=4n targ y0d val=$&v80_0 rise=1 td=4n
meas tran fall0 trig y0d val=$&v80_0 fall=1 td=4n targ y0d val=$&v20_0 fall=1 td=4n
meas tran rise1 trig y1d val=$&v20_1 rise=1 td=4n targ y1d val=$&v80_1 rise=1 td=4n
meas tran fall1 trig y1d val=$&v80_1 fall=1 td=4n targ y1d val=$&v20_1 fall=1 td=4n
* delay a -> y at zero crossings: sel = 0 non-inverting, sel = 1 inverting
meas tran dly0_r trig ad val=0 rise=1 td=4n targ y0d val=0 rise=1 td=4n
meas tran dly0_f trig ad val=0 fall=1 td=4n targ y0d val=0 fall=1 td=4n
meas tran dly1_r trig ad val=0 rise=1 td=4n targ y1d val=0 fall=1 td=4n
meas tran dly1_f trig ad val=0 fall=1 td=4n targ y1d val=0 rise=1 td=4n
* duty of y (high half over the period)
meas tran tr0y when y0d=0 rise=1 td=4n
meas tran th0 trig y0d val=0 rise=1 td=4n targ y0d val=0 fall=1 td=$&tr0y
meas tran tr1y when y1d=0 rise=1 td=4n
meas tran th1 trig y1d val=0 rise=1 td=4n targ y1d val=0 fall=1 td=$&tr1y
let duty0 = th0/500p
let duty1 = th1/500p
print duty0 duty1
* phase of q against the input clock: q's rising crossing after 10.5 ns, less the last fall
* of a before it (within 500 ps: the phase is taken modulo the 2 GHz period), read late, after
* the start
meas tran tq0 when q0d=0 rise=1 td=10.5n
meas tran tq1 when q1d=0 rise=1 td=10.5n
let tb0 = tq0 - 500p
let tb1 = tq1 - 500p
meas tran ta0 when ad=0 fall=1 td=$&tb0
meas tran ta1 when ad=0 fall=1 td=$&tb1
let phase0 = tq0 - ta0
let phase1 = tq1 - ta1
let shift = phase1 - phase0
* phases are modulo 500 ps: fold the shift into 0..500 ps
if shift < 0
  let shift = shift + 500p
end
print phase0 phase1 shift
* q keeps dividing: its period
meas tran tq0b when q0d=0 rise=2 td=10.5n
meas tran tq1b when q1d=0 rise=2 td=10.5n
let qper0 = tq0b - tq0
let qper1 = tq1b - tq1
print qper0 qper1
* input capacitance a side of one ck_swap (va_p drives both: one on and one off pair device
* each): the charge of a rising edge over twice its 0.38 V
meas tran qin integ i(va_p) from=3.99n to=4.2n
let cin_side = abs(qin)/(2*0.38)
print cin_side
* tail headroom: Vds (the drain node, source at vss) less the device's Vdsat over the
* transient after start-up; a vdsat vector that is not there or a failed measure exits 1
let hm_vdsat = @m.xs0.xmt0.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xs0.xmt0"
  quit 1
end
let hm = v(xs0.t0) - hm_vdsat
meas tran hm_min min hm from=4n to=12.6n
meas tran hm_vt min v(xs0.t0) from=4n to=12.6n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xs0.xmt0"
  quit 1
end
let tail_margin_sel0_mv = hm_min*1e3
let tail_vmin_sel0_mv = hm_vt*1e3
print tail_margin_sel0_mv tail_vmin_sel0_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xs1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xs1.xmt1"
  quit 1
end
let hm = v(xs1.t1) - hm_vdsat
meas tran hm_min min hm from=4n to=12.6n
meas tran hm_vt min v(xs1.t1) from=4n to=12.6n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xs1.xmt1"
  quit 1
end
let tail_margin_sel1_mv = hm_min*1e3
let tail_vmin_sel1_mv = hm_vt*1e3
print tail_margin_sel1_mv tail_vmin_sel1_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xd0.xl1.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xd0.xl1.xmt"
  quit 1
end
let hm = v(xd0.xl1.t) - hm_vdsat
meas tran hm_min min hm from=4n to=12.6n
meas tran hm_vt min v(xd0.xl1.t) from=4n to=12.6n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xd0.xl1.xmt"
  quit 1
end
let tail_margin_div_l1_mv = hm_min*1e3
let tail_vmin_div_l1_mv = hm_vt*1e3
print tail_margin_div_l1_mv tail_vmin_div_l1_mv
unlet hm_min hm_vt
let hm_vdsat = @m.xd0.xl2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for xd0.xl2.xmt"
  quit 1
end
let hm = v(xd0.xl2.t) - hm_vdsat
meas tran hm_min min hm from=4n to=12.6n
meas tran hm_vt min v(xd0.xl2.t) from=4n to=12.6n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for xd0.xl2.xmt"
  quit 1
end
let tail_margin_div_l2_mv = hm_min*1e3
let tail_vmin_div_l2_mv = hm_vt*1e3
print tail_margin_div_l2_mv tail_vmin_div_l2_mv
unlet hm_min hm_vt
.endc
.end

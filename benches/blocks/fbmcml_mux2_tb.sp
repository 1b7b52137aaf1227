* fbmcml_mux2 bench: 2 GHz clock through cml_buf (clock level), 2 Gb/s ideal CML on a and b
.include header.spice
.include ROOT/lane/cml_buf.sp
.include ROOT/lane/fbmcml_mux2.sp
.option num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
* the DUT on its own supply, so that its current reads alone
vdd2 vdd2 0 {vdd}
* nb: 100 uA into two unit tail devices (bias_mirror's stand-in)
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bench clock 2 GHz, 1.25-1.75 V a side, rising crossings at k x 500 ps
vckp ckin_p 0 dc 1.75 pulse(1.25 1.75 -12.5p 25p 25p 225p 500p)
vckn ckin_n 0 dc 1.25 pulse(1.75 1.25 -12.5p 25p 25p 225p 500p)
xbuf ckin_p ckin_n ck_p ck_n nb vdd vss cml_buf
cckp ck_p 0 110f
cckn ck_n 0 110f
* a: bits 1 0 1 1 0 0 1 0 1 1 ... changing at 375p + k*500p (mid ck low)
vba ba 0 pwl(0 1 860p 1 890p 0 1360p 0 1390p 1 2360p 1 2390p 0 3360p 0 3390p 1 3860p 1 3890p 0 4360p 0 4390p 1)
* b: bits 0 0 1 0 1 1 0 1 ... changing at 125p + k*500p (mid ck high)
vbb bb 0 pwl(0 0 1110p 0 1140p 1 1610p 1 1640p 0 2110p 0 2140p 1 3110p 1 3140p 0 3610p 0 3640p 1 4610p 1 4640p 0)
* DC gain: pattern off (en=0), dv sweeps a with the clock held high
ven en 0 1
vdv dv 0 0
bap a_p 0 v={vdd}-0.2+0.4*(v(ba)-0.5)*v(en)+v(dv)/2
ban a_n 0 v={vdd}-0.2-0.4*(v(ba)-0.5)*v(en)-v(dv)/2
bbp b_p 0 v={vdd}-0.2+0.4*(v(bb)-0.5)
bbn b_n 0 v={vdd}-0.2-0.4*(v(bb)-0.5)
xdut a_p a_n b_p b_n ck_p ck_n y_p y_n nb vdd2 vss fbmcml_mux2
* y: a predriver input (30 fF) and 20 fF of wire a side
cyp y_p 0 50f
cyn y_n 0 50f
.control
set num_threads=1
alter ven dc=0
dc vdv -0.1 0.1 0.002
let g = deriv(v(y_p)-v(y_n))
meas dc dcgain find g when v(dv)=0
alter ven dc=1
op
let imux = -i(vdd2)
print imux
save all @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5p 5n
let yd = v(y_p)-v(y_n)
let ckd = v(ck_p)-v(ck_n)
meas tran yhi max v(y_p) from=1.5n to=5n
meas tran ylo min v(y_p) from=1.5n to=5n
let swing_side = yhi - ylo
print swing_side
meas tran ydmax max yd from=1.5n to=5n
meas tran ydmin min yd from=1.5n to=5n
let v20 = ydmin + 0.2*(ydmax-ydmin)
let v80 = ydmin + 0.8*(ydmax-ydmin)
meas tran t_rise trig yd val=$&v20 rise=1 td=1.5n targ yd val=$&v80 rise=1 td=1.5n
meas tran t_fall trig yd val=$&v80 fall=1 td=1.5n targ yd val=$&v20 fall=1 td=1.5n
* clock edges at the mux pins: the rise after 1.5 ns starts an a slot, the fall after 1.75 ns
* a b slot
meas tran tr1 when ckd=0 rise=1 td=1.5n
meas tran tf1 when ckd=0 fall=1 td=1.75n
let ck_ok = 0
let ck_ok = length(tr1) + length(tf1)
if ck_ok < 2
  echo "clock edges: measure failed"
  quit 1
end
* clock to y, each edge with the crossing it causes: y falls after tf1 (b = 0 after a = 1),
* rises after tr1 + 500p (a = 1 after b = 0)
let wf = tf1 - 20p
let wr = tr1 + 500p - 20p
meas tran tyf when yd=0 fall=1 td=$&wf
meas tran tyr when yd=0 rise=1 td=$&wr
let ty_ok = 0
let ty_ok = length(tyf) + length(tyr)
if ty_ok < 2
  echo "clock to y: measure failed"
  quit 1
end
let tcky_f = tyf - tf1
let tcky_r = tyr - (tr1 + 500p)
print tcky_r tcky_f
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
meas tran hm_min min hm from=1.5n to=5n
meas tran hm_vt min v(xdut.t) from=1.5n to=5n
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
* emin: y at its own mid-UI (half-way between the crossings that bound the slot), signed by the
* selected source's bit at the slot's edge; slot j (0..12) starts at tr1 + 500p j/2 (a) or
* tf1 + 500p (j-1)/2 (b)
* a 0.5 ps grid (the step), so that each read below is an index; linearize starts a new
* plot, so the edges go across as variables
set e1 = "$&tr1" e2 = "$&tf1" e3 = "$&tcky_r" e4 = "$&tcky_f"
linearize yd v(ba) v(bb)
let tr1 = $e1
let tf1 = $e2
let tcky_r = $e3
let tcky_f = $e4
let emin = 10
let j = 0
while j < 13
  let m = floor(j/2)
  if j - 2*m
    let ts = tf1 + 500p*m
    let tm = (ts + tcky_f + tr1 + 500p*(m + 1) + tcky_r)/2
    let bit = v(bb)[floor(ts/0.5p + 0.5)]
  else
    let ts = tr1 + 500p*m
    let tm = (ts + tcky_r + tf1 + 500p*m + tcky_f)/2
    let bit = v(ba)[floor(ts/0.5p + 0.5)]
  end
  let sv = yd[floor(tm/0.5p + 0.5)]*(2*bit - 1)
  if sv < emin
    let emin = sv
  end
  let j = j + 1
end
print emin
.endc
.end

* fbmcml_mux2 bench: 2 GHz clock through cml_buf (clock level), a and b ideal CML at
* 2 Gb/s each (a changes mid ck-low, b mid ck-high), y at 4 Gb/s into a predriver input
* (30 fF) plus 20 fF wire per side.
* Prints: current, y levels and swing per side, eye-centre minimum, 20-80 % edge, DC gain,
* clock-to-y delay; tail_margin_mv: the minimum over 1.5-5 ns (both clock phases, after
* start-up) of the tail's drain voltage less its device's Vdsat (BSIM4 vdsat), and tail_vmin_mv,
* the tail node's minimum; the deck exits 1 when the vdsat vector is not there.
.include header.spice
.include ROOT/lane/cml_buf.sp
.include ROOT/lane/fbmcml_mux2.sp
.option num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
vdd2 vdd2 0 {vdd}
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
* eye centres: the middle of each half period (ck edges at k*250p), 1.625n .. 4.875n
let k = 0
let emin = 10
while k < 14
  let ts = 1.625n + k*250p
  meas tran ys find yd at=$&ts
  if abs(ys) < emin
    let emin = abs(ys)
  end
  let k = k + 1
end
print emin
meas tran ydmax max yd from=1.5n to=5n
meas tran ydmin min yd from=1.5n to=5n
let v20 = ydmin + 0.2*(ydmax-ydmin)
let v80 = ydmin + 0.8*(ydmax-ydmin)
meas tran t_rise trig yd val=$&v20 rise=1 td=1.5n targ yd val=$&v80 rise=1 td=1.5n
meas tran t_fall trig yd val=$&v80 fall=1 td=1.5n targ yd val=$&v20 fall=1 td=1.5n
* clock to y: a=0 -> b=1 at the ck fall at 1.25n? use the first y rise after 1.5n
meas tran tcky trig ckd val=0 fall=1 td=1.9n targ yd val=0 cross=1 td=1.9n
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
.endc
.end

* cml2cmos bench: a 1 GHz CML clock at the data level and at a lower clock level, into 80 fF
.include header.spice
.include ROOT/lane/cml2cmos.sp
.option num_threads=1
vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vss vss 0 0
* nb: 100 uA into two unit tail devices of the CML lines (W=10 L=0.5)
ib vdd nb 100u
xbias nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* a at the data level (vdd, vdd-0.4 V), l at a clock level (1.0-1.4 V); 50 % duty, 40 ps edges
vap ap 0 pulse({vdd-0.4} {vdd} 0.2n 40p 40p 460p 1n)
van an 0 pulse({vdd} {vdd-0.4} 0.2n 40p 40p 460p 1n)
vlp lp 0 pulse(1.0 1.4 0.2n 40p 40p 460p 1n)
vln ln 0 pulse(1.4 1.0 0.2n 40p 40p 460p 1n)
* x1 on its own supply, so that its current reads alone
x1 ap an y yb nb vdd1 vss cml2cmos
x2 lp ln y2 yb2 nb vdd vss cml2cmos
* each output: 50 fF of spine and the tree's clock pins
cy y 0 80f
cyb yb 0 80f
cy2 y2 0 80f
cyb2 yb2 0 80f
.tran 1p 12n
.control
set num_threads=1
save all @m.x1.xt.msky130_fd_pr__nfet_01v8[vdsat] @m.x2.xt.msky130_fd_pr__nfet_01v8[vdsat]
run
let vh = 0.5*maximum(v(vdd))
let v20 = 0.4*vh
let v80 = 1.6*vh
meas tran tr1 when v(y)=vh rise=6
meas tran tf1 when v(y)=vh fall=6
meas tran tr2 when v(y)=vh rise=7
let duty_y = 100*(tf1-tr1)/(tr2-tr1)
meas tran ur1 when v(yb)=vh rise=6
meas tran uf1 when v(yb)=vh fall=7
meas tran ur2 when v(yb)=vh rise=7
let duty_yb = 100*(uf1-ur1)/(ur2-ur1)
meas tran r20 when v(y)=v20 rise=6
meas tran r80 when v(y)=v80 rise=6
meas tran f80 when v(y)=v80 fall=6
meas tran f20 when v(y)=v20 fall=6
let rise_ps = (r80-r20)*1e12
let fall_ps = (f20-f80)*1e12
meas tran tin when v(ap)=v(an) rise=6
let dly_ps = (tr1-tin)*1e12
meas tran tybf when v(yb)=vh fall=6
let skew_y_yb_ps = (tybf-tr1)*1e12
meas tran sr1 when v(y2)=vh rise=6
meas tran sf1 when v(y2)=vh fall=6
meas tran sr2 when v(y2)=vh rise=7
let duty_y_low_cm = 100*(sf1-sr1)/(sr2-sr1)
meas tran i1 avg i(vdd1) from=4n to=12n
let idd_ua = -i1*1e6
print duty_y duty_yb rise_ps fall_ps dly_ps skew_y_yb_ps duty_y_low_cm idd_ua
* tail headroom: Vds (the drain node, source at vss) less the device's Vdsat over the
* transient after start-up; a vdsat vector that is not there or a failed measure exits 1
let hm_vdsat = @m.x1.xt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for x1.xt"
  quit 1
end
let hm = v(x1.tail) - hm_vdsat
meas tran hm_min min hm from=2n to=12n
meas tran hm_vt min v(x1.tail) from=2n to=12n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for x1.xt"
  quit 1
end
let tail_margin_mv = hm_min*1e3
let tail_vmin_mv = hm_vt*1e3
print tail_margin_mv tail_vmin_mv
unlet hm_min hm_vt
let hm_vdsat = @m.x2.xt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_vdsat)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for x2.xt"
  quit 1
end
let hm = v(x2.tail) - hm_vdsat
meas tran hm_min min hm from=2n to=12n
meas tran hm_vt min v(x2.tail) from=2n to=12n
let hm_ok = 0
let hm_ok = length(hm_min) + length(hm_vt)
if hm_ok < 2
  echo "tail headroom: measure failed for x2.xt"
  quit 1
end
let tail_margin_low_cm_mv = hm_min*1e3
let tail_vmin_low_cm_mv = hm_vt*1e3
print tail_margin_low_cm_mv tail_vmin_low_cm_mv
unlet hm_min hm_vt
.endc
.end

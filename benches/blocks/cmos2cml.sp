* cmos2cml bench: a 2 Gb/s CMOS pattern into cmos2cml, loaded as an fbMCML latch input
.include header.spice
.include ROOT/lane/cmos2cml.sp
.option num_threads=1
vdd vdd 0 {vdd}
* the DUT on its own supply, so that its current reads alone
vdd1 vdd1 0 {vdd}
vss vss 0 0
* nb: 100 uA into two unit tail devices (bias_mirror's stand-in)
ib vdd nb 100u
xbias nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0110100111000101 twice at 2 Gb/s, 50 ps edges
va a 0 pwl(0 0 0.800n 0 0.850n {vdd} 1.800n {vdd} 1.850n 0 2.300n 0 2.350n {vdd} 2.800n {vdd} 2.850n 0 3.800n 0 3.850n {vdd} 5.300n {vdd} 5.350n 0 6.800n 0 6.850n {vdd} 7.300n {vdd} 7.350n 0 7.800n 0 7.850n {vdd} 8.300n {vdd} 8.350n 0 8.800n 0 8.850n {vdd} 9.800n {vdd} 9.850n 0 10.300n 0 10.350n {vdd} 10.800n {vdd} 10.850n 0 11.800n 0 11.850n {vdd} 13.300n {vdd} 13.350n 0 14.800n 0 14.850n {vdd} 15.300n {vdd} 15.350n 0 15.800n 0 15.850n {vdd})
x1 a y_p y_n nb vdd1 vss cmos2cml
* an fbMCML latch input (~20 fF) and 20 fF of wire a side
cp y_p 0 40f
cn y_n 0 40f
.tran 1p 16.5n
.control
set num_threads=1
save all @m.x1.xt.msky130_fd_pr__nfet_01v8[vdsat]
run
let vd = v(y_p) - v(y_n)
meas tran vlow_p min v(y_p) from=9n to=16n
meas tran vlow_n min v(y_n) from=9n to=16n
meas tran vhigh_p max v(y_p) from=9n to=16n
let swing_p = vhigh_p - vlow_p
let swing_n = maximum(v(vdd)) - vlow_n
meas tran vdmax max vd from=9n to=16n
meas tran vdmin min vd from=9n to=16n
let r20 = vdmin + 0.2*(vdmax - vdmin)
let r80 = vdmin + 0.8*(vdmax - vdmin)
meas tran tr20 when vd=r20 rise=3
meas tran tr80 when vd=r80 rise=3
meas tran tf80 when vd=r80 fall=3
meas tran tf20 when vd=r20 fall=3
let drise_ps = (tr80-tr20)*1e12
let dfall_ps = (tf20-tf80)*1e12
let vh = 0.5*maximum(v(vdd))
meas tran ta when v(a)=vh rise=3
meas tran tz when vd=0 rise=3
let dly_ps = (tz-ta)*1e12
meas tran cmx find v(y_p) when vd=0 rise=3
meas tran cmmax max v(y_p) from=tz-50p to=tz+50p
meas tran i1 avg i(vdd1) from=0.3n to=16.3n
let idd_ua = -i1*1e6
print swing_p swing_n cmx drise_ps dfall_ps dly_ps idd_ua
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
meas tran hm_min min hm from=1n to=16n
meas tran hm_vt min v(x1.tail) from=1n to=16n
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
.endc
.end

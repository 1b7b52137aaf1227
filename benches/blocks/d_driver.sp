* d_driver: the stage that drives the tree's d inputs, as the lane bench takes it
.include header.spice
.include KIT/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ROOT/lane/cmos_ddrmux.sp
.option num_threads=1
Vdd vdd 0 {vdd}
* 80 ps input edges
Vin a 0 pulse(0 {vdd} 1n 80p 80p 2n 4n)
* the flow's port buffer on each d16 output (flow/config.mk); a flop's own output, inv_1
xb a 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xi a 0 0 vdd vdd di sky130_fd_sc_hd__inv_1
* 20 fF of wire and one tree input (cmos_ddrmux's a and b, holding) each
cw d 0 20f
cwi di 0 20f
xm d d ck ckb y vdd 0 cmos_ddrmux
xmi di di ck ckb yi vdd 0 cmos_ddrmux
Vck ck 0 0
Vckb ckb 0 {vdd}
.tran 1p 6n
.meas tran buf_rise trig v(d) val={0.2*vdd} rise=1 targ v(d) val={0.8*vdd} rise=1
.meas tran buf_fall trig v(d) val={0.8*vdd} fall=1 targ v(d) val={0.2*vdd} fall=1
.meas tran inv_fall trig v(di) val={0.8*vdd} fall=1 targ v(di) val={0.2*vdd} fall=1
.meas tran inv_rise trig v(di) val={0.2*vdd} rise=1 targ v(di) val={0.8*vdd} rise=1
.end

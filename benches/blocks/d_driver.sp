* d_driver: the stage that drives the tree's d inputs, as the lane bench takes it.
* The logic's flow puts sky130_fd_sc_hd__buf_2 on each d16 output port (flow/config.mk); the
* logic's flops themselves end in inv_1's devices. Each, from an 80 ps input edge, drives 20 fF
* of wire and one tree input (cmos_ddrmux's a and b, holding). Prints their 20-80 % edges.
* benches/blocks/run.sh benches/blocks/d_driver.sp CORNER
.include header.spice
.include KIT/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ROOT/lane/cmos_ddrmux.sp
.option num_threads=1
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} 1n 80p 80p 2n 4n)
xb a 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xi a 0 0 vdd vdd di sky130_fd_sc_hd__inv_1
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

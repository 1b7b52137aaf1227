* tree: the serialiser tree16to2 and its divider chain against the documented bit order
.include $ROOT/lane/tree16to2.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* XSPICE devices make ngspice cut trtol to 1; xtrtol=7 gives it back
.option num_threads=1 xtrtol=7
Vdd vdd 0 {vdd}
* the ideal clock, each phase into the inverter that drives the opposite one; clkinv_16 is the
* kit cell nearest cml2cmos's output inverters (PMOS 14 um, NMOS 6 um) in drive
vck cki 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vckb ckib 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
xcki ckib 0 0 vdd vdd ck1g sky130_fd_sc_hd__clkinv_16
xckib cki 0 0 vdd vdd ck1gb sky130_fd_sc_hd__clkinv_16
* 50 fF of spine on each clock
cspine ck1g 0 50f
cspineb ck1gb 0 50f
* the tree with no initial condition: its dividers start from the operating point
xt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g ck1gb ev od clk250 clk125 vdd 0
+ tree16to2
* ev and od each into a cmos2cml input (10 fF) and 20 fF of wire
cev ev 0 30f
cod od 0 30f
c250 clk250 0 10f
c125 clk125 0 10f
* word source: the words file on a d_state clocked by the tree's own clk250 (the logic's
* launch), 150 ps to the buffers' inputs
aclk [clk250] [clkd] adcb
.model adcb adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
azero zero pd
.model pd d_pulldown(load=1e-15)
awords [zero] clkd zero [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15] words
.model words d_state(clk_delay=150p reset_delay=1p
+ state_file="$ROOT/tests/cases/tree_words.in" reset_state=0)
* each bit into its port buffer
adac [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15]
+ [dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
* the port buffers the logic's flow puts on d16
xq0 dn0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xq1 dn1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xq2 dn2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xq3 dn3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xq4 dn4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xq5 dn5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xq6 dn6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xq7 dn7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xq8 dn8 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xq9 dn9 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xq10 dn10 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
xq11 dn11 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
xq12 dn12 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
xq13 dn13 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
xq14 dn14 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
xq15 dn15 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2
.control
set num_threads=1
* 10 ns of start-up, the five words (20 ns) and two slots; a 20 ps ceiling: at tt the valid
* window came within 1.4 ps of a 5 ps-ceiling run's, for 0.7 of its cost
tran 5p 32n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tree.dat v(ck1g) v(ev) v(od) v(clk250) v(clk125) v(vdd)
.endc
.end

* tree16to2 bench: divider chain and 16:2 tree from an ideal 1 GHz CMOS clock, twelve words
.include header.spice
.include ROOT/lane/cmos_div2.sp
.include ROOT/lane/cmos_ddrmux.sp
.include ROOT/lane/tree16to2.sp
.option num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
* ck1g, ck1gb complementary, 50 ps edges, 50 fF of spine each
vck ck1g 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vckb ck1gb 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
cspine ck1g 0 50f
cspineb ck1gb 0 50f
* no initial condition: the dividers start from the operating point
xt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g ck1gb ev od clk250 clk125 vdd vss
+ tree16to2
* ev, od: a cmos2cml-sized input (10 fF) and 20 fF of wire
cev ev 0 30f
cod od 0 30f
c250 clk250 0 10f
c125 clk125 0 10f
* word source: tests/cases/tree16to2_words.in by a d_state on clk250's rising edge, 150 ps
* clock-to-output and 50 ps edges (the logic's launch)
aclk [clk250] [clkd] adcb
.model adcb adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
azero zero pd
.model pd d_pulldown(load=1e-15)
awords [zero] clkd zero [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15] words
.model words d_state(clk_delay=150p reset_delay=1p state_file="ROOT/tests/cases/tree16to2_words.in"
+ reset_state=0)
adac [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15]
+ [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.tran 2p 66n
.control
set num_threads=1
run
meas tran idd avg i(vdd) from=16n to=64n
let idd_tree_ua = -idd*1e6
print idd_tree_ua
set wr_singlescale
set wr_vecnames
wrdata tree.dat v(ck1g) v(ev) v(od) v(clk250) v(clk125) v(vdd)
* the checker: serial order against d0..d15 of each word, delays, valid window, latency
shell python3 ROOT/benches/blocks/tree16to2_check.py tree.dat ROOT/tests/cases/tree16to2_words.in
.endc
.end

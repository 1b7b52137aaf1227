* tree: the serialiser tree16to2 and its divider chain against the documented bit order
* (design review R15: the short bench that carries the planted fault tree_swap).
*
* An ideal 1 GHz CMOS clock (ck1g, ck1gb complementary, 50 ps edges, 50 fF of spine each)
* drives tree16to2 (lane/tree16to2.sp, a level: included here; signoff supplies its leaves
* cmos_div2 and cmos_ddrmux). The five words of tests/cases/tree_words.in are launched on
* d0..d15 by a d_state clocked on the rising edge of the tree's own clk250 (150 ps
* clock-to-output, 50 ps edges: the logic's launch). ev and od each drive a cmos2cml-sized
* input (10 fF) plus 20 fF of wire. No initial conditions: the dividers start from the
* operating point. 32 ns: 10 ns of start-up (the dividers, then the first launched word
* through the tree), one pass of the five words (20 ns) and two slots to spare. A 20 ps step
* ceiling: at tt the valid window came within 1.4 ps of a 5 ps-ceiling run, for 0.7 of its cost.
* The run writes tree.dat; the post script, benches/blocks/tree16to2_check.py with the table
* and the word file as arguments, prints
*   errors      bits of ev, od, ev, od, ... that differ from d0..d15 of each word, d0 on ev in
*               a slot that starts at a ck1g rising edge (the order tree16to2 documents)
*   bits        bits compared
*   valid_ps    ev/od valid window: 500 ps less the spread of all 20-80 % transition bands
*               against their ck1g edge (valid_mid_ps: the same with mid-supply crossings)
*   latency_ns  clk250 launch edge to the start of the word's d0 slot
* It exits non-zero when the table is missing or a figure cannot be computed.
.include $ROOT/lane/tree16to2.sp
* XSPICE devices make ngspice cut trtol to 1; xtrtol=7 gives it back
.option num_threads=1 xtrtol=7
Vdd vdd 0 {vdd}
vck ck1g 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vckb ck1gb 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
cspine ck1g 0 50f
cspineb ck1gb 0 50f
xt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g ck1gb ev od clk250 clk125 vdd 0
+ tree16to2
cev ev 0 30f
cod od 0 30f
c250 clk250 0 10f
c125 clk125 0 10f
* word source: d_state on clk250 (the logic's launch)
aclk [clk250] [clkd] adcb
.model adcb adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
azero zero pd
.model pd d_pulldown(load=1e-15)
awords [zero] clkd zero [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15] words
.model words d_state(clk_delay=150p reset_delay=1p
+ state_file="$ROOT/tests/cases/tree_words.in" reset_state=0)
adac [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15]
+ [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.control
set num_threads=1
tran 5p 32n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tree.dat v(ck1g) v(ev) v(od) v(clk250) v(clk125) v(vdd)
.endc
.end

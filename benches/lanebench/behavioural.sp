* Behavioural stand-ins for the lane's leaves, with the same names and ports.
* Bench use only: they brought the lane bench, the channel, the PRBS7 source and the checker
* up end to end before the transistor leaves existed, and `benches/lane.py --behavioural`
* still runs them to tell a bench fault from a circuit fault. They are not the product.
* CML outputs: vdd high, 0.4 V per side, 10 ps output pole. CMOS parts: XSPICE digital.

.subckt bias_mirror ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd vss
Rib ibias vss 7k
Rck nb_ck vss 1meg
Rdv nb_div vss 1meg
Rcc nb_c2c vss 1meg
Rtx nb_tx vss 1meg
Rpm nb_prm vss 1meg
Rpp nb_prp vss 1meg
Rdr nb_drv vss 1meg
.ends bias_mirror

.subckt cml_buf a_p a_n y_p y_n nb vdd vss
Bp yi_p vss V = v(vdd) - 0.2 - 0.2*tanh(8*(v(a_p)-v(a_n)))
Bn yi_n vss V = v(vdd) - 0.2 + 0.2*tanh(8*(v(a_p)-v(a_n)))
Rp yi_p y_p 100
Rn yi_n y_n 100
Cp y_p vss 100f
Cn y_n vss 100f
Rnb nb vss 1meg
.ends cml_buf

.subckt idac_dcc y_p y_n code0 code1 code2 code3 code4 code5 code6 nb vdd vss
* positive code raises the duty of the buffered clock: current out of y_n lowers it
Bc c vss V = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) - 64*v(code6))/v(vdd)
Rc c vss 1meg
Bi y_n vss I = 2e-6*v(c)
Rnb nb vss 1meg
.ends idac_dcc

.subckt fbmcml_latch d_p d_n ck_p ck_n q_p q_n nb vdd vss
* state s: follows tanh(d) with a 10 ps pole while ck_p > ck_n, holds otherwise; the 0.01
* offset starts a ring of two (fbdiv2) off its metastable point
Bs vss s I = 1e-3*0.5*(1+tanh(20*(v(ck_p)-v(ck_n))))*(tanh(8*(v(d_p)-v(d_n)) + 0.01) - v(s))
Cs s vss 10f
Rs s vss 100meg
Bp yi_p vss V = v(vdd) - 0.2 + 0.2*v(s)
Bn yi_n vss V = v(vdd) - 0.2 - 0.2*v(s)
Rp yi_p q_p 100
Rn yi_n q_n 100
Cp q_p vss 100f
Cn q_n vss 100f
Rnb nb vss 1meg
.ends fbmcml_latch

.subckt fbmcml_mux2 a_p a_n b_p b_n ck_p ck_n y_p y_n nb vdd vss
Bx x vss V = 0.5*(1+tanh(20*(v(ck_p)-v(ck_n))))*(v(a_p)-v(a_n)) + 0.5*(1-tanh(20*(v(ck_p)-v(ck_n))))*(v(b_p)-v(b_n))
Bp yi_p vss V = v(vdd) - 0.2 + 0.2*tanh(8*v(x))
Bn yi_n vss V = v(vdd) - 0.2 - 0.2*tanh(8*v(x))
Rp yi_p y_p 100
Rn yi_n y_n 100
Cp y_p vss 100f
Cn y_n vss 100f
Rnb nb vss 1meg
.ends fbmcml_mux2

.subckt ck_swap a_p a_n sel y_p y_n nb vdd vss
Bp y_p vss V = v(a_p) + (v(a_n)-v(a_p))*v(sel)/v(vdd)
Bn y_n vss V = v(a_n) + (v(a_p)-v(a_n))*v(sel)/v(vdd)
.ends ck_swap

.subckt cml2cmos a_p a_n y yb nb vdd vss
By yi vss V = v(vdd)*0.5*(1+tanh(20*(v(a_p)-v(a_n))))
Byb ybi vss V = v(vdd)*0.5*(1-tanh(20*(v(a_p)-v(a_n))))
Ry yi y 100
Ryb ybi yb 100
Cy y vss 150f
Cyb yb vss 150f
Rnb nb vss 1meg
.ends cml2cmos

.subckt cmos2cml a y_p y_n nb vdd vss
Bp yi_p vss V = v(vdd) - 0.2 + 0.2*tanh(10*(v(a)/v(vdd) - 0.5))
Bn yi_n vss V = v(vdd) - 0.2 - 0.2*tanh(10*(v(a)/v(vdd) - 0.5))
Rp yi_p y_p 100
Rn yi_n y_n 100
Cp y_p vss 100f
Cn y_n vss 100f
Rnb nb vss 1meg
.ends cmos2cml

.subckt cmos_div2 ck ckb q qb rst vdd vss
.model b_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model b_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model b_tff d_tff(clk_delay=40p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model b_one d_pullup(load=0)
Aone one b_one
Ack [ck] [dck] b_adc
Art [rst] [drst] b_adc
Atff one dck NULL drst dq dqb b_tff
Aout [dq dqb] [q qb] b_dac
.ends cmos_div2

.subckt cmos_ddrmux a b ck ckb y vdd vss
* a and b retimed on the falling edge of ck; b then held by a latch open while ck is high;
* y = a while ck is high, b while low
.model m_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model m_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model m_ff d_dff(clk_delay=40p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model m_lat d_dlatch(data_delay=30p enable_delay=30p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model m_and d_and(rise_delay=10p fall_delay=10p)
.model m_or d_or(rise_delay=10p fall_delay=10p)
.model m_inv d_inverter(rise_delay=1p fall_delay=1p)
Ain [a b ck] [da db dck] m_adc
Ackb dck dckb m_inv
Afa da dckb NULL NULL ar arb m_ff
Afb db dckb NULL NULL br brb m_ff
Alb br dck NULL NULL bl blb m_lat
Aa1 [ar dck] sa m_and
Aa2 [bl dckb] sb m_and
Ao [sa sb] dy m_or
Ay [dy] [y] m_dac
.ends cmos_ddrmux

.subckt predrv a_p a_n y_p y_n idle nb vdd vss units=100
* idle high: both outputs high
Bp yi_p vss V = v(vdd) - (0.3 + 0.3*tanh(8*(v(a_p)-v(a_n))))*(1 - v(idle)/v(vdd))
Bn yi_n vss V = v(vdd) - (0.3 - 0.3*tanh(8*(v(a_p)-v(a_n))))*(1 - v(idle)/v(vdd))
Rp yi_p y_p 100
Rn yi_n y_n 100
Cp y_p vss 150f
Cn y_n vss 150f
Rnb nb vss 1meg
.ends predrv


.subckt drv_out m_p m_n p_p p_n e_p e_n post0 post1 post2 post3 post4 pre0 pre1 pre2 pre3
+ idle txp txn pre_on pidle nb vdd vss
* 80 units of 0.2 mA; post code k takes k units, pre code j takes j units; m_p > m_n pulls
* current from txn, the post and pre pairs the other way; pre_on high at j > 0, pidle = idle or
* j = 0
Bk k vss V = (v(post0) + 2*v(post1) + 4*v(post2) + 8*v(post3) + 16*v(post4))/v(vdd)
Rk k vss 1meg
Bj j vss V = (v(pre0) + 2*v(pre1) + 4*v(pre2) + 8*v(pre3))/v(vdd)
Rj j vss 1meg
Bon pre_on vss V = v(j) > 0.5 ? v(vdd) : 0
Bpi pidle vss V = (v(j) < 0.5 || v(idle) > v(vdd)/2) ? v(vdd) : 0
Bp txp vss I = 0.2e-3*((80-v(k)-v(j))*0.5*(1-tanh(8*(v(m_p)-v(m_n)))) + v(k)*0.5*(1+tanh(8*(v(p_p)-v(p_n)))) + v(j)*0.5*(1+tanh(8*(v(e_p)-v(e_n)))))
Bn txn vss I = 0.2e-3*((80-v(k)-v(j))*0.5*(1+tanh(8*(v(m_p)-v(m_n)))) + v(k)*0.5*(1-tanh(8*(v(p_p)-v(p_n)))) + v(j)*0.5*(1-tanh(8*(v(e_p)-v(e_n)))))
Rnb nb vss 1meg
.ends drv_out

.subckt term_seg pad t0 t1 t2 t3 t4 vdd vss
R pad vdd 50
.ends term_seg

.subckt pad_esd pad vdd vss
C pad vss 200f
.ends pad_esd

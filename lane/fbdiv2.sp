* fbdiv2: divide by 2 (level: two fbmcml_latch in a ring, wire loads only).
* ck at cml_buf's clock level (vdd-0.3 V .. vdd-0.7 V), 2 GHz; q at CML data level
* (vdd high, about 0.44 V per side), 1 GHz, changing after each fall of ck (ck_p < ck_n).
* l1 is transparent while ck_p > ck_n and takes q inverted; l2 is transparent while
* ck_p < ck_n and drives q. Current: 2 x 0.5 mA = 1 mA (fbdiv2_tb.sp: 0.95 mA at tt).
* Tails (fbmcml_latch.sp): fbdiv2_tb.sp reads each latch tail's drain >= 89.8 mV above Vdsat
* over both clock phases at ss_hot, the tightest corner, clocked through cml_buf (158 ss_cold,
* 172 ss with res and cap low, 351 ss 1.89 V -40 C); >= 92 mV clocked by ck_swap as in the lane
* (ck_swap_tb.sp).
.subckt fbdiv2 ck_p ck_n q_p q_n nb vdd vss
xl1 q_n q_p ck_p ck_n m_p m_n nb vdd vss fbmcml_latch
xl2 m_p m_n ck_n ck_p q_p q_n nb vdd vss fbmcml_latch
* wire loads: 5 fF, nets inside the cell group; m_n carries 2 fF more than m_p, the one
* asymmetry of the ring: the operating point is symmetric (q_p = q_n, metastable), and the
* clock's common-mode kick on m through unequal caps gives the differential start (ngspice has
* no noise to do it; on silicon, noise and mismatch do it as well)
CW_m_p m_p vss 5f
CW_m_n m_n vss 7f
CW_q_p q_p vss 5f
CW_q_n q_n vss 5f
.ends fbdiv2

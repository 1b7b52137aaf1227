.subckt fbdiv2 ck_p ck_n q_p q_n nb vdd vss
* Divide by 2 (level: two fbmcml_latch in a ring, wire loads only). ck at cml_buf's clock level
* (vdd-0.3 V .. vdd-0.7 V), 2 GHz; q at CML data level (vdd high, about 0.44 V per side), 1 GHz,
* changing after each fall of ck (ck_p < ck_n). Current: 2 x 0.5 mA = 1 mA.
* l1 is transparent while ck_p > ck_n and takes q inverted; l2 is transparent while ck_p < ck_n
* and drives q. Sizes in fbmcml_latch.sp: fbdiv2_tb.sp reads each latch tail's drain >= 89.8 mV
* above Vdsat at ss_hot, the tightest
xl1 q_n q_p ck_p ck_n m_p m_n nb vdd vss fbmcml_latch
xl2 m_p m_n ck_n ck_p q_p q_n nb vdd vss fbmcml_latch
* wire loads: 5 fF a net inside the cell group, equal on both sides: the ring is symmetric, its
* operating point metastable (q_p = q_n); on silicon noise and mismatch start it, and a bench
* sets its start state (ngspice has no noise)
CW_m_p m_p vss 5f
CW_m_n m_n vss 5f
CW_q_p q_p vss 5f
CW_q_n q_n vss 5f
.ends fbdiv2

* ckbuf_dcc (level): the 2 GHz clock buffer with duty trim: idac_dcc offsets
* the first stage and the second limits, so the offset becomes a duty change.
* Stage 1 (cml_buf) takes the clock; idac_dcc pulls a code-set differential current out of
* stage 1's outputs m_p/m_n, which moves their zero crossing (rising and falling edges move
* in opposite directions); stage 2 (cml_buf) limits, so the offset leaves as a duty change at
* ck_p/ck_n. Positive code: higher duty of ck_p (ck_p above ck_n). Output at cml_buf's clock
* level. Current: 2 x 2.5 mA (cml_buf) + 1.7 mA (idac_dcc).
.subckt ckbuf_dcc ckin_p ckin_n ck_p ck_n code0 code1 code2 code3 code4 code5 code6 nb vdd vss
Xs1 ckin_p ckin_n m_p m_n nb vdd vss cml_buf
Xdac m_p m_n code0 code1 code2 code3 code4 code5 code6 nb vdd vss idac_dcc
Xs2 m_p m_n ck_p ck_n nb vdd vss cml_buf
* wire loads: stage 1 to stage 2 and the DAC, inside the cell group
CW_m_p m_p vss 5f
CW_m_n m_n vss 5f
.ends ckbuf_dcc

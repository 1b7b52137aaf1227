* ckbuf_dcc (level): the 2 GHz clock buffer with duty trim: idac_dcc offsets
* the first stage and the second limits, so the offset becomes a duty change.
* Stage 1 (cml_buf) takes the clock; idac_dcc pulls a code-set differential current out of
* stage 1's outputs m_p/m_n, which moves their zero crossing (rising and falling edges move
* in opposite directions); stage 2 (cml_buf) limits, so the offset leaves as a duty change at
* ck_p/ck_n. Positive code: higher duty of ck_p (ck_p above ck_n). Output at cml_buf's clock
* level. Current: 2 x 3 mA (cml_buf) + idac_dcc; tb_ckbuf_dcc.sp reads 6.96-7.05 mA at tt
* over the codes (7.00 at code 0).
* Tails: the second stage's input sits at the clock level, shifted by the DAC's current, so its
* tail is the lower one: tb_ckbuf_dcc.sp reads it >= 80.0 mV above Vdsat over both phases at
* ss_hot at code +63 (99 at code 0), the tightest corner (119 ss_cold, 190 ss with res and cap
* low, 308 ss 1.89 V -40 C); the first stage >= 363.
.subckt ckbuf_dcc ckin_p ckin_n ck_p ck_n code0 code1 code2 code3 code4 code5 code6 nb vdd vss
Xs1 ckin_p ckin_n m_p m_n nb vdd vss cml_buf
Xdac m_p m_n code0 code1 code2 code3 code4 code5 code6 nb vdd vss idac_dcc
Xs2 m_p m_n ck_p ck_n nb vdd vss cml_buf
* wire loads: stage 1 to stage 2 and the DAC, inside the cell group
CW_m_p m_p vss 5f
CW_m_n m_n vss 5f
.ends ckbuf_dcc

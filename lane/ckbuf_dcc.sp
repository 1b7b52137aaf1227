.subckt ckbuf_dcc ckin_p ckin_n ck_p ck_n code0 code1 code2 code3 code4 code5 code6 nb vdd vss
* The 2 GHz clock buffer with duty trim (level): idac_dcc offsets the first stage and the second
* limits, so the offset becomes a duty change. idac_dcc pulls a code-set differential current
* out of stage 1's outputs m_p/m_n, which moves their zero crossing (rising and falling edges
* move in opposite directions). code0..code6: CMOS, static, two's complement; positive code:
* higher duty of ck_p (ck_p above ck_n). ck_p/ck_n at cml_buf's clock level. Current: 2 x 3 mA
* (cml_buf) + idac_dcc's, about 1.25 mA at tt from its own reference (not from nb).
* stage 1 (cml_buf, sizes there): takes the clock; its tail keeps >= 363 mV above Vdsat at ss_hot
* (tb_ckbuf_dcc.sp)
Xs1 ckin_p ckin_n m_p m_n nb vdd vss cml_buf
* the DAC on stage 1's outputs (range and reference in idac_dcc.sp)
Xdac m_p m_n code0 code1 code2 code3 code4 code5 code6 nb vdd vss idac_dcc
* stage 2 (cml_buf): limits; its input sits at the clock level shifted by the DAC's current, so
* its tail is the lower one: tb_ckbuf_dcc.sp reads it >= 80.0 mV above Vdsat at ss_hot at code
* +63, the tightest
Xs2 m_p m_n ck_p ck_n nb vdd vss cml_buf
* wire loads: stage 1 to stage 2 and the DAC, inside the cell group
CW_m_p m_p vss 5f
CW_m_n m_n vss 5f
.ends ckbuf_dcc

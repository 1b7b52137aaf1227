* cml_dly: fixed CML delay of the capture clock in txfinal (capture phase, way (a)).
* Two resistor-loaded pairs in a row, 0.5 mA each: a -> m (stage 1) -> y (stage 2).
* Input: cml_buf's clock level (ckbuf_dcc's output) or the data level. Output at the CML data
* level, high at vdd and about 0.45 V a side low, into txfinal's cml_buf (which takes either
* level); its W=48 input pair is stage 2's load.
* Why: ev/od reach txfinal 490 ps (ff_cold) to 750 ps (ss_hot) after the ck edge that fbdiv2
* divides, mostly through CMOS (cml2cmos, the 4:2 cell, cmos2cml). With edge_sel = 1 and this
* cell before txfinal's cml_buf, the capture edge (ckm falling) comes about 112 ps later (tt)
* than without it, which centres the ev/od window at every corner with one edge_sel value.
* Each stage's delay is about 0.69 R C of its output node. R (res_high_po) and C (a MIM cap, or
* cml_buf's input) are both larger at the slow corners (res and cap high, and hot), when ev/od
* also come late, so the cell's delay follows the data path (85 ps ff_cold, 135 ps ss_hot)
* instead of widening the spread; the tail current (bias_mirror's nb, nearly constant over the
* corners) only sets the swing.
* Measured (benches/blocks/cml_dly_tb.sp, schematic, ideal clock-level input, txfinal's clock
* load): added delay at ckm 111.5 ps tt, 135.3 ss_hot, 124.9 ss_cold, 84.9 ff_cold; crossed
* corners 115.2 (ff 1.71 V 105 C), 108.4 (ss 1.89 V -40 C), 101.1 (ss, res and cap low), 115.3
* (ff, res and cap high); about 5 ps more than with cml_buf's former W=40 pair (106.5 ps tt);
* rising and falling edges within 0.1 ps of each other (no duty change); ckm's swing a side
* 345-510 mV, at or above cml_buf's alone at every corner; 0.93-0.98 mA.
* Current: 2 x 0.5 mA = 1 mA.
* MOSFETs L=0.15 unless noted; junctions ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt cml_dly a_p a_n y_p y_n nb vdd vss
* stage 1 tail: 0.5 mA = 10 unit devices of the clock and data family (W=10 L=0.5, 50 uA each
* at nb; Vdsat 0.16 V at ss 105 C against 0.32 V for a W=2 unit, which left this tail in triode
* at ss_hot: -5.6 mV); cml_dly_tb.sp reads its drain >= 163 mV above Vdsat over both phases at
* ss_hot and at ss with res and cap low, the tightest corners (193 ss_cold, 347 ss 1.89 V -40 C)
xt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* stage 1 pair: W=6, so the clock level's 0.3-0.4 V a side steers the whole 0.5 mA; under the
* clock level its Vgs leaves the tail's drain at 0.29 V at least (ss_cold; 0.32 V ss_hot); small,
* so it loads ckbuf_dcc's output (which also drives ck_swap) far less than cml_buf's pair
xm1 m_n a_p t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 m_p a_n t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* stage 1 loads: about 900 ohm each (0.45 V a side at 0.5 mA; res_high_po at w=2 measured as
* about 210 ohm of heads plus 139 ohm per um of length). At l=3.6 (710 ohm) the swing at res
* low and 105 C fell to 0.27 V a side after stage 2 and cml_buf no longer switched fully
xr1p vdd m_p vss sky130_fd_pr__res_high_po w=2 l=5.0
xr1n vdd m_n vss sky130_fd_pr__res_high_po w=2 l=5.0
* stage 1 load caps: MIM 5.5 um x 5.5 um (about 63 fF), so that stage 1 carries about the
* delay of stage 2 (which drives cml_buf's input); this cap sets the cell's delay: 1 um more
* a side adds about 13 ps at tt (4.5 um: 92 ps, 5.5 um: 107 ps in all with cml_buf's former
* W=40 pair, 112 ps with its W=48)
xc1p m_p vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1n m_n vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* stage 2: the same tail, pair and loads; input at the data level (the tail's drain 0.46 V or
* more, >= 319 mV above Vdsat at the slow corners)
xt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 y_n m_p t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 y_p m_n t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr2p vdd y_p vss sky130_fd_pr__res_high_po w=2 l=5.0
xr2n vdd y_n vss sky130_fd_pr__res_high_po w=2 l=5.0
.ends cml_dly

.subckt cml_dly a_p a_n y_p y_n nb vdd vss
* Fixed CML delay of txfinal's capture clock: two resistor-loaded pairs of 0.5 mA in a row,
* a -> m (stage 1) -> y (stage 2). Each stage's delay is about 0.69 R C of its output node, so
* the delay grows at the corners where ev/od come late. a: cml_buf's clock level or the data
* level; y: CML data level (high at vdd, about 0.45 V a side low) into txfinal's ckm_buf (in
* txmux), whose gain stage's pair is stage 2's load: cml_dly_tb reads the delay 105.3 ps at tt,
* 128.9 ps at ss_hot with ckm_buf as its load. Current: 2 x 0.5 mA = 1 mA.
* MOSFETs L=0.15 unless noted; junctions ad=as=W*0.29, pd=ps=2*(W+0.29).
* stage 1 tail: 0.5 mA = 10 unit devices of the clock and data family (W=10 L=0.5, 50 uA each
* at nb), wide for a low Vdsat under a clock-level input: cml_dly_tb.sp reads its drain >= 163 mV
* above Vdsat at ss_hot and at ss with res and cap low, the tightest
xt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* stage 1 pair: W=6, so the clock level's 0.3-0.4 V a side steers the whole 0.5 mA and the
* tail's drain stays at 0.29 V or more (ss_cold, the lowest); small, so it loads ckbuf_dcc's
* output (which also drives ck_swap) far less than cml_buf's pair
xm1 m_n a_p t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 m_p a_n t1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* stage 1 loads: about 900 ohm each, 0.45 V a side at 0.5 mA, enough swing after stage 2 for
* ckm_buf's gain stage to switch fully at res low and 105 C
xr1p vdd m_p vss sky130_fd_pr__res_high_po w=2 l=5.0
xr1n vdd m_n vss sky130_fd_pr__res_high_po w=2 l=5.0
* stage 1 load caps: MIM 5.5 um x 5.5 um (about 63 fF), so that stage 1 carries about the
* delay of stage 2 (which drives ckm_buf's input); this cap sets the cell's delay, about 13 ps
* more at tt for each um more a side
xc1p m_p vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc1n m_n vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* stage 2: the same tail, pair and loads; its input at the data level keeps the tail's drain
* >= 319 mV above Vdsat at the slow corners (cml_dly_tb.sp)
xt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 y_n m_p t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 y_p m_n t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr2p vdd y_p vss sky130_fd_pr__res_high_po w=2 l=5.0
xr2n vdd y_n vss sky130_fd_pr__res_high_po w=2 l=5.0
.ends cml_dly

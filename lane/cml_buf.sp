.subckt cml_buf a_p a_n y_p y_n nb vdd vss
* CML clock buffer: one resistor-loaded pair, 3 mA tail. Output at the CML clock level (a shared
* resistor above both loads drops 0.3 V: each side from vdd-0.3 V to vdd-0.7 V, common mode
* vdd-0.5 V), which leaves the stacked clock pairs of the fbMCML latches and muxes their
* drain-source voltage at 1.71 V. Input at either CML level or a bench clock.
* tail: 3 mA = 60 units of the CML family (W=10 L=0.5, 50 uA each at nb), which sets the edge
* with the loads; its drain is the input's high level less the pair's Vgs, lowest under a
* clock-level input: cml_buf_tb reads it 99.8 mV above Vdsat at ss_hot, the tightest
* (tb_ckbuf_dcc's second stage 80.0 mV there)
xmt t nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pair: W=48 so that a clock of 0.3 V a side (ckbuf_dcc's slowed first stage) still switches the
* tail fully, and so that its Vgs leaves the tail headroom under a clock-level input; wider
* loads its driver and slows its own output
xm1 y_n a_p t vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 y_p a_n t vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* level shift: 100 ohm shared by both sides (two w=5.73 legs in parallel, 200 ohm each)
xrs1 vdd x vss sky130_fd_pr__res_high_po w=5.73 l=2.4
xrs2 vdd x vss sky130_fd_pr__res_high_po w=5.73 l=2.4
* loads: 133 ohm each (0.4 V per side at 3 mA); low R for the 35 ps edge into ~170 fF of 7
* latches, 2 muxes and the spine (cml_buf_tb: 31.1 ps at tt, 37.1 ps at ss_hot, budget 40)
xrp x y_p vss sky130_fd_pr__res_high_po w=5.73 l=1.1
xrn x y_n vss sky130_fd_pr__res_high_po w=5.73 l=1.1
.ends cml_buf

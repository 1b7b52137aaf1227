* cml_buf: CML clock buffer, one resistor-loaded pair, 3 mA tail (60 unit tail devices).
* Output at the CML clock level: a shared resistor RS from vdd above both loads drops
* 3 mA x 100 ohm = 0.3 V, so each side swings from vdd-0.3 V (high) to vdd-0.7 V (low),
* 0.4 V per side by design (0.43 V measured at tt into txfinal's load, 0.37-0.49 V at the slow
* and crossed corners), common mode vdd-0.5 V. This leaves the stacked clock pairs of
* fbmcml_latch and fbmcml_mux2 enough drain-source voltage at 1.71 V (ss_cold).
* Input: either CML level (data: vdd..vdd-0.4; clock: vdd-0.3..vdd-0.7) or a bench clock
* (1.25-1.75 V per side).
* Edge: 20-80 % into the clock pins of 7 latches + 2 muxes + 50 fF spine (cml_buf_tb.sp):
* 31.1 ps at tt against 35, 37.1 ps at ss_hot (the slowest corner) against 40.
.subckt cml_buf a_p a_n y_p y_n nb vdd vss
* tail: 3 mA = 60 unit devices of the clock and data family (W=10 L=0.5, 50 uA each at nb);
* sets the edge with the loads. Its drain is the input's high level less the pair's Vgs, lowest
* at each input crossing and lowest with an input at the clock level (ckbuf_dcc's second stage):
* the wide unit's Vdsat (0.16 V at ss 105 C, 0.32 V for a W=2 unit) keeps it in saturation.
* cml_buf_tb.sp reads the tail's drain >= 99.8 mV above Vdsat over both phases at ss_hot with a
* clock-level input (150 ss_cold, 220 ss with res and cap low, 361 ss 1.89 V -40 C; -69 mV with
* the W=2 unit and W=40 pair), 426 mV from the bench clock; tb_ckbuf_dcc.sp's second stage
* 80.0 mV at ss_hot at the DAC's code +63 (99 mV at code 0)
xmt t nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pair: W=48 so that a clock of 0.3 V per side (ckbuf_dcc's output, whose first stage is
* slowed on purpose for the duty range) still switches the tail fully (at W=20 the lane's
* clock reached the mux clock pins at 0.3 V a side and the fbMCML latches lost their data), and
* so that its Vgs leaves the tail headroom under a clock-level input: at W=40 the clock-level
* stage of cml_buf_tb.sp read 82.6 mV at ss_hot (99.8 at W=48), and ckbuf_dcc's second stage
* 50.0 mV at the end codes of the former DAC (12.5 uA steps from nb); wider loads its driver
* (cml_dly, the first stage: cml_dly's delay grew 5 ps) and slows its own output
xm1 y_n a_p t vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 y_p a_n t vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* level shift: 100 ohm shared by both sides (two w=5.73 legs in parallel, 200 ohm each)
xrs1 vdd x vss sky130_fd_pr__res_high_po w=5.73 l=2.4
xrs2 vdd x vss sky130_fd_pr__res_high_po w=5.73 l=2.4
* loads: 133 ohm each (0.4 V per side at 3 mA); low R for the 35 ps edge into ~170 fF
xrp x y_p vss sky130_fd_pr__res_high_po w=5.73 l=1.1
xrn x y_n vss sky130_fd_pr__res_high_po w=5.73 l=1.1
.ends cml_buf

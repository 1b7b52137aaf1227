.subckt ckm_buf a_p a_n y_p y_n nb vdd vss
* txfinal's local clock buffer (in txmux): a gain stage (a -> b, CML data level) and a driver
* (b -> y) that drives the mux clock spine ckm: the clock pins of txfinal's nine fbMCML latches
* (W=7 a side each) and three muxes (W=14), 105 um of gate a side, with the spine's wiring. y at
* the clock level, 0.5 V a side about the common mode vdd-0.5 V (a shared resistor above both
* loads drops 0.25 V: each side from vdd-0.25 V to vdd-0.75 V). Input a: cml_dly's output (CML
* data level, about 0.4 V a side at ss with res low) in txfinal, or a bench clock. cml_buf
* stays as ckbuf_dcc uses it. Current: 4.5 + 7 = 11.5 mA by design.
* Why two stages and 0.5 V: at ss 1.71 V 105 C with res and cap low (res low: every swing
* small), a single pair of cml_buf's kind (4.5 mA, 0.4 V) took cml_dly's slow, small output to
* the pins at 0.31 V a side with 95 ps 20-80 % edges, and the latches that feed the main and
* post muxes leaked through their hold phase (muxmm_x at nominal, schematic: pre / main / post
* 312 / 222 / 108 mV). A gain stage gave 0.36 V and 71 ps (361 / 311 / 308 mV), but over the
* kit's mismatch, txmux extracted, the worst of 50 samples read 205 mV (post; the latches'
* offsets move the leak); the same sample gained 70 mV with the clock at 0.5 V a side. With these
* sizes the schematic's nominal reads 391 / 338 / 342 mV, and with fbmcml_latch's hold pair at
* W=8 muxmm_x reads 270.7 mV worst of 50, txmux extracted (the row mux_vmin_crossed).
*
* gain stage tail: 4.5 mA = 90 units of the CML family (W=10 L=0.5, 50 uA each at nb): with the
* loads below, fast enough into the driver's pair that the edge at the mux pins from a fast
* input stays in its budget: cml_buf_tb reads 37.8 ps 20-80 % at ss_hot, the slowest (35.3
* ss_cold, 32.8 tt; budget 40, 35 at tt). Its input is at the data level: txfinal_tails reads
* its drain 262 mV above Vdsat at ss_hot, the tightest
xgt g nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=90 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gain stage pair: W=36, no wider: it is cml_dly's load
xg1 b_n a_p g vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xg2 b_p a_n g vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
* gain stage loads: a PMOS in triode (gate at vss, W=23) beside a res_high_po leg (w=2.85, about
* 430 ohm), together about 150 ohm, 0.65 V a side at tt. The transistor is as strong at ss
* 105 C with res and cap low as at ss_hot, where the edge budget is tightest, so the gain holds
* where the clock needs it: res_high_po alone, sized for the edge at ss_hot (res high), lost
* its swing at res low (sizing runs, muxmm_x nominal: 352 / 298 / 289 mV against 361 / 311 /
* 308 at equal current). The resistor keeps the PMOS out of saturation: alone it swung b by
* 1.16 V a side at ss_cold and slowed the edge there by 8 ps
xgr1 b_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58
xgr2 b_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58
xgq1 vdd b_p vss sky130_fd_pr__res_high_po w=2.85 l=2.5
xgq2 vdd b_n vss sky130_fd_pr__res_high_po w=2.85 l=2.5
* driver tail: 7 mA = 140 units: with the loads below it sets the edge into the twelve clock
* pairs; its input is at the data level: txfinal_tails reads its drain 225 mV above Vdsat at
* ss_hot, the tightest (cml_buf_tb, from the bench clock: 206 mV)
xmt t nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=140 ad=2.9 as=2.9 pd=20.58 ps=20.58
* driver pair: W=52 (135 uA a um when fully on)
xm1 y_n b_p t vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm2 y_p b_n t vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58
* one resistor unit throughout, w=5.73 l=1.24 (143 ohm at tt: 73 ohm of heads and 57 ohm a um
* of body), so that the level and the swing follow the same corners: level shift 4 units in
* parallel, 36 ohm shared by both sides (0.25 V at 7 mA); loads 2 units a side, 71 ohm (0.5 V)
xrs1 vdd x vss sky130_fd_pr__res_high_po w=5.73 l=1.24
xrs2 vdd x vss sky130_fd_pr__res_high_po w=5.73 l=1.24
xrs3 vdd x vss sky130_fd_pr__res_high_po w=5.73 l=1.24
xrs4 vdd x vss sky130_fd_pr__res_high_po w=5.73 l=1.24
xrp1 x y_p vss sky130_fd_pr__res_high_po w=5.73 l=1.24
xrp2 x y_p vss sky130_fd_pr__res_high_po w=5.73 l=1.24
xrn1 x y_n vss sky130_fd_pr__res_high_po w=5.73 l=1.24
xrn2 x y_n vss sky130_fd_pr__res_high_po w=5.73 l=1.24
.ends ckm_buf

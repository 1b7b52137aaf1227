* fbmcml_latch: feedback-MCML D latch (reference paper, Fig. 7(b)), 0.5 mA tail.
* Transparent (q follows d) while ck_p > ck_n; holds while ck_p < ck_n.
* d at CML data level (vdd high, 0.4 V per side); ck at cml_buf's clock level
* (vdd-0.3 V high, vdd-0.7 V low); q at CML data level (vdd high, about 0.4 V per side).
* Feedback devices MF: a PMOS across each load, drawn at L=0.3 (twice the pair's 0.15)
* so its threshold scatter matters less (paper, section IV). Its gate is at vss: with
* SKY130's PMOS threshold near 1 V and a 0.4 V load drop, a gate tied to either output
* leaves it off, so it serves as the paper's resistive MF in parallel with the load and
* sets the DC gain with it (the bench measures 1.5-2.5).
.subckt fbmcml_latch d_p d_n ck_p ck_n q_p q_n nb vdd vss
* tail: 0.5 mA = 10 unit devices
xmt t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock pair: W=6, low Vgs at 0.5 mA so the tail keeps headroom and the clock's 0.35 V per
* side switches it fully; no larger, it loads cml_buf
xmc1 st ck_p t vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc2 sh ck_n t vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* track pair: W=6 gives gm for a DC gain near 2 with the load below
xmd1 q_n d_p st vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd2 q_p d_n st vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold pair (cross-coupled): W=6, as wide as the track pair: at W=4 the hold loop's gain fell
* below 1 at ss 1.71 V 105 C with res and cap low (a crossed corner): the held output drooped to
* 139 mV and fbdiv2 stalled; at W=6 it holds 286 mV there (benches/blocks/capture.py)
xmh1 q_n q_p sh vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmh2 q_p q_n sh vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* loads: about 1.35 kohm each (head 409 + body 945 ohm at w=0.69)
xrp vdd q_p vss sky130_fd_pr__res_high_po w=0.69 l=1.76
xrn vdd q_n vss sky130_fd_pr__res_high_po w=0.69 l=1.76
* MF: about 2.8 kohm in triode across each load; R || MF = 0.9 kohm gives 0.4 V at 0.45 mA
xmfp q_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmfn q_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends fbmcml_latch

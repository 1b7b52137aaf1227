.subckt fbmcml_latch d_p d_n ck_p ck_n q_p q_n nb vdd vss
* Feedback-MCML D latch (reference paper, Fig. 7(b)), 0.5 mA tail: transparent (q follows d)
* while ck_p > ck_n, holds while ck_p < ck_n. d and q at the CML data level (vdd high, about
* 0.4 V a side); ck at a CML clock level: cml_buf's (vdd-0.3 V high, vdd-0.7 V low; fbdiv2),
* or in txfinal ckm_buf's (vdd-0.25 V high, vdd-0.75 V low), the same common mode.
* tail: 0.5 mA = 10 units of the CML family (W=10 L=0.5, 50 uA each at nb): three devices stack
* on 1.71 V, so the tail keeps headroom only with a low Vdsat; fbmcml_latch_tb reads its drain
* 67.3 mV above Vdsat at ss_hot, the tightest
xmt t nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* clock pair: W=7: the tail node is the clock's crossing level less this pair's Vgs, lowest at
* each clock edge; no wider, it loads txfinal's ckm_buf (9 latches and 3 muxes on ckm, its edge
* budget)
xmc1 st ck_p t vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc2 sh ck_n t vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* track pair: W=6 gives gm for a DC gain near 2 with the load below
xmd1 q_n d_p st vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd2 q_p d_n st vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold pair (cross-coupled): W=8, wider than the track pair: at W=4 the hold loop's gain fell
* below 1 at ss 1.71 V 105 C with res and cap low (a crossed corner): the held output drooped to
* 139 mV and fbdiv2 stalled (W=6 held 286 mV there, benches/blocks/capture.py). In txfinal a
* latch's input changes just after the edge that closes it (the latch before it opening on
* that edge), and at that crossing the clock is slow: at W=6 the latches that feed the main and
* post muxes leaked through their hold, muxmm_x (txmux extracted) reading 236.0 mV worst of 50
* (post, sample 47); at W=8 270.7 mV worst of 50 (main, sample 42). fbmcml_latch_tb reads the
* held output >= 283 mV at the four corners and the slow crossings, DC gain 1.60-1.94
xmh1 q_n q_p sh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmh2 q_p q_n sh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* loads: about 1.35 kohm each (head 409 + body 945 ohm at w=0.69)
xrp vdd q_p vss sky130_fd_pr__res_high_po w=0.69 l=1.76
xrn vdd q_n vss sky130_fd_pr__res_high_po w=0.69 l=1.76
* MF: the paper's feedback device as a PMOS across each load, gate at vss (a gate tied to an
* output stays off), L=0.3 for less threshold scatter; about 2.8 kohm in triode, R || MF =
* 0.9 kohm gives 0.4 V at 0.45 mA and, with the track pair, the DC gain (1.5-2.5)
xmfp q_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmfn q_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends fbmcml_latch

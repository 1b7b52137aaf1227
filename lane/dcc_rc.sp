.subckt dcc_rc ck_p ck_n f_p f_n vdd vss
* Duty detector at the mux clock pins: two matched halves, each a two-pole RC ladder from its
* clock pin to strongarm's input, ck -- R1 -- m -- R2 -- f, C1 at m, C2 at f (to vss). No DC load
* (strongarm's gates), so the resistors' mismatch moves the poles, never the DC levels.
* Levels: ck_p ck_n at cml_buf's clock level (vdd-0.3 V high, vdd-0.7 V low, 2 GHz); f_p - f_n =
* 0.4 V x (2D - 1), 8 mV per 1 % of duty. Capacitors are NMOS in strong inversion (~8.2 fF/um2).
* R1: 22 kohm (res_high_po W=0.69 L=45.5: 409 ohm head + 66.4 squares at 325 ohm/sq); tens of
* kohm so the clock pins barely feel it (0.6 % of cml_buf's swing)
XR1p ck_p m_p vss sky130_fd_pr__res_high_po W=0.69 L=45.5
XR1n ck_n m_n vss sky130_fd_pr__res_high_po W=0.69 L=45.5
* C1: 0.2 pF (NMOS W=5 L=5): the fast pole with R1, ~4 ns alone
XC1p vss m_p vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n vss m_n vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R2: 22 kohm, as R1 (the same unit, matched and at the same corner)
XR2p m_p f_p vss sky130_fd_pr__res_high_po W=0.69 L=45.5
XR2n m_n f_n vss sky130_fd_pr__res_high_po W=0.69 L=45.5
* C2: 1.18 pF (NMOS W=12 L=12): with strongarm's ~0.45 pF the slow pole (~(R1+R2) x C2 total),
* >= 60 ns where it is fastest (dcc_rc_tb: 64.5 ns at ff_cold), and the reservoir that takes
* the comparator's kickback
XC2p vss f_p vss vss sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC2n vss f_n vss vss sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends dcc_rc

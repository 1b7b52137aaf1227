* dcc_rc: duty detector at the mux clock pins (ckm_p/ckm_n, cml_buf's clock level: high
* vdd-0.3 V, low vdd-0.7 V, 2 GHz). Two matched halves, each a two-pole RC ladder from its
* clock pin to strongarm's input:  ck -- R1 -- m -- R2 -- f, C1 at m, C2 at f (to vss).
* f_p - f_n = 0.4 V x (2D - 1): 8 mV per 1 % of duty; the
* filter has no DC load (strongarm's gates), so the resistors' mismatch moves the
* poles, never the DC levels.
*
* Poles (unequal, so a search step settles in 5 slow tau), with strongarm's input as part of C2 (its two gate reservoirs and
* the pair's gate through its swap switches, ~0.45 pF as the bench finds it):
*   R1 = R2 = 22 kohm, C1 = 0.2 pF, C2 = 1.18 pF + ~0.45 pF; from
*   s^2 R1C1 R2C2 + s (R1C1 + R2C2 + R1C2) + 1 = 0, tau_slow ~ 77 ns and tau_fast ~ 2 ns at tt.
*   Fitted on the bench's step: tau_slow 76 / 89 / 84 / 64.5 ns and tau_fast 2.0 / 2.3 / 1.8 /
*   1.8 ns at tt / ss_hot / ss_cold / ff_cold (the fast one 37-47 times faster; R16 asks five).
*   tau_slow is set at tt so that it stays >= 60 ns at ff_cold (res low, -40 C); the slow
*   corners reach 89 ns, so ctrl's wait a DCC step is 5 x 89 = 445 ns or more.
* Ripple: the first pole leaves ~5 mV of the 2 GHz clock at m and the second ~10 uV at f;
* what strongarm sees at cmp_clk's fixed phase is its own kickback, held by C2: 7-8 mV right
* after a decision, under 0.11 mV (0.015 % of duty) at the next (the bench prints it).
* Load on ckm: R1 = 22 kohm from each clock pin into a node held at the clock's mean (+-5 mV):
* +-0.2 V / 22 k = +-9 uA against cml_buf's 3 mA (0.3 %), i.e. 22 kohm beside its 133 ohm load
* (0.6 % of swing), plus ~1.7 fF of the resistor's poly to substrate at the pin end (the kit's
* model puts half of its 0.106 fF/um2 x 0.69 x 47.6 um at each end).
* Capacitors: NMOS capacitors (gate on the node, source, drain and body at vss), in strong
* inversion at 1.0-1.5 V, ~8.2 fF/um2: denser than the kit's MiM (sky130_fd_pr__cap_mim_m3_1,
* 2 fF/um2) and varying less over corners (MiM +-11 %, the cap corners).
.subckt dcc_rc ck_p ck_n f_p f_n vdd vss
* R1: 22 kohm (res_high_po W=0.69 L=45.5: 409 ohm head + 66.4 squares at 325 ohm/sq); tens of
* kohm so the clock pins barely feel it
XR1p ck_p m_p vss sky130_fd_pr__res_high_po W=0.69 L=45.5
XR1n ck_n m_n vss sky130_fd_pr__res_high_po W=0.69 L=45.5
* C1: 0.2 pF (NMOS W=5 L=5): the fast pole with R1, ~4 ns alone
XC1p vss m_p vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n vss m_n vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R2: 22 kohm, as R1 (the same unit, matched and at the same corner)
XR2p m_p f_p vss sky130_fd_pr__res_high_po W=0.69 L=45.5
XR2n m_n f_n vss sky130_fd_pr__res_high_po W=0.69 L=45.5
* C2: 1.18 pF (NMOS W=12 L=12): with strongarm's ~0.45 pF the slow pole (~(R1+R2) x C2
* total), and the reservoir that takes the comparator's kickback (W=10 L=10 gave 61 ns at tt)
XC2p vss f_p vss vss sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC2n vss f_n vss vss sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends dcc_rc

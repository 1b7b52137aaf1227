.subckt term_seg pad t0 t1 t2 t3 t4 vdd vss
* Segmented termination from pad to vdd, 5-bit code t4..t0 (CMOS, static; t0 the LSB). Every leg
* is one unit resistor (res_high_po W=0.69 L=5.8, ~3.26 kohm at tt) in series with its PMOS switch
* (W=8, ~0.42 kohm at tt, source at vdd): ~3.7 kohm a leg, the same unit everywhere so the heads
* scale with the legs (term_rep copies it). 58 legs always on, bit b adds 2^b: 58 to 89 legs.
* base legs: 58 always on (switch gate at vss): the low end of the range, for ff_cold at res low
XRB pad nb vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=58
XPB nb vss vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=58
* bit 0: 1 leg, a step of 1.1-1.7 % of R(pad)
XR0 pad n0 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=1
XP0 n0 g0 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* bit 1: 2 legs
XR1 pad n1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2
XP1 n1 g1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
* bit 2: 4 legs
XR2 pad n2 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4
XP2 n2 g2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* bit 3: 8 legs
XR3 pad n3 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8
XP3 n3 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
* bit 4: 16 legs
XR4 pad n4 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16
XP4 n4 g4 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
* local inverters g = not t (static code; they drive up to 128 um of switch gate)
XIP0 g0 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN0 g0 t0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 g1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 g1 t1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 g2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 g2 t2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 g3 t3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3 g3 t3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4 g4 t4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN4 g4 t4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends term_seg

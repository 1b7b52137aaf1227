.subckt cmos2cml a y_p y_n nb vdd vss
* CMOS data (2 Gb/s, ev or od from tree16to2) to CML at the data level: y_p high (at vdd) while a
* is high, y_n then low, 0.4 V below vdd (0.4 V a side by design). a reaches the pair's gates by
* two matched paths, gp = a through two inverters and gn = not a through an always-on
* transmission gate and one inverter, so the gates cross at the same time. Current: 0.8 mA tail
* plus the inverters' switching.
* MOSFETs L=0.15 unless noted; junctions ad=as=W*0.29, pd=ps=2*(W+0.29).
* p path: two inverters; the first small (it only loads a), the second drives the W=8 gate.
* The gate drivers (second inverter of each path) are skewed, pmos 4 um against nmos 0.75 um:
* a gate rises fast and falls slowly, so the two gates cross high and the pair shares the tail
* through the crossing instead of starving it (equal drivers crossed at ~0.9 V and collapsed it)
xi1p a1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n a1 a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p gp a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n gp a1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* n path: always-on transmission gate (stands in for the first inverter's delay; a plain
* inverter/no-inverter split would skew the gates by one inverter), then an inverter the size of
* the p path's second one
xtgn a2 vdd a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtgp a2 vss a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p gn a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3n gn a2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* pair W=8: with its gate at vdd it carries 0.8 mA at Vgs ~0.75 V, so the tail node stays near
* 1 V between transitions; it dips at each crossing of the gates (to 0.42 V at ss_hot)
xmp y_n gp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn y_p gn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: 16 unit devices of the clock and data family (W=10 L=0.5 each, 50 uA at nb) = 0.8 mA,
* wide for a low Vdsat through each crossing of the gates: cmos2cml.sp reads the drain
* >= 264 mV above Vdsat at ss_hot, the tightest
xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* loads: ~500 ohm each (0.8 mA x 500 ohm = 0.4 V a side), res_high_po W=2.85 L=3.1: ~385 ohm of
* body plus ~115 ohm of heads, the wide unit keeping the heads a small part of the value; each
* output drives an fbMCML latch input (~20 fF) and 20 fF of wire, tau ~ 25 ps
xrp vdd y_p vss sky130_fd_pr__res_high_po w=2.85 l=3.1
xrn vdd y_n vss sky130_fd_pr__res_high_po w=2.85 l=3.1
.ends cmos2cml

.subckt term_rep rext t0 t1 t2 t3 t4 en swap vrep nb vdd vss
* Termination replica: a 1/M copy of term_seg leg by leg (M = 8), against REXT. Ports: rext
* (REXT = M x 50 = 400 ohm off chip, from this pin to vdd); t0..t4 as term_seg; en (rep_en, 1
* during TERM; 0 turns every cascode off and vrep rises to vdd); swap (ctrl's swap, as
* strongarm's: exchanges the two sinks); vrep (the replica's bottom node, ~0.4 V below vdd, to
* strongarm; below v(rext) the replica reads higher than REXT); nb (a bias_mirror line).
* Each leg of term_seg becomes M = 8 unit resistors in series (the heads scale with the body)
* and a switch 1/8 as strong with its source at vdd: every leg carries 1/8 of the pad leg's
* current, so every switch sees the pad's Vgs and Vds and R_rep = 8 x R(pad). The switch is
* W=1.12, not 1: the kit's narrow-width effect leaves eight W=1 switches weaker than one W=8,
* and W=1.12 brings them to 0.98-1.02 of it over the four corners. m= also carries mult=, so
* that the kit's mismatch is that of m independent units.
* base legs: 58 always on (switch gate at vss), as term_seg; switch W=1.12, then 8 unit resistors
XPB sB0 vss vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 m=58 mult=58
XRB0 sB1 sB0 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=58 mult=58
XRB1 sB2 sB1 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=58 mult=58
XRB2 sB3 sB2 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=58 mult=58
XRB3 sB4 sB3 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=58 mult=58
XRB4 sB5 sB4 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=58 mult=58
XRB5 sB6 sB5 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=58 mult=58
XRB6 sB7 sB6 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=58 mult=58
XRB7 vrep sB7 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=58 mult=58
* bit 0: 1 leg; switch W=1.12 with its source at vdd, then 8 unit resistors
XP0 s00 g0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82
XR00 s01 s00 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
XR01 s02 s01 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
XR02 s03 s02 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
XR03 s04 s03 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
XR04 s05 s04 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
XR05 s06 s05 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
XR06 s07 s06 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
XR07 vrep s07 vss sky130_fd_pr__res_high_po w=0.69 l=5.8
* bit 1: 2 legs; switch W=1.12 with its source at vdd, then 8 unit resistors
XP1 s10 g1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 m=2 mult=2
XR10 s11 s10 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
XR11 s12 s11 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
XR12 s13 s12 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
XR13 s14 s13 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
XR14 s15 s14 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
XR15 s16 s15 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
XR16 s17 s16 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
XR17 vrep s17 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
* bit 2: 4 legs; switch W=1.12 with its source at vdd, then 8 unit resistors
XP2 s20 g2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 m=4 mult=4
XR20 s21 s20 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
XR21 s22 s21 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
XR22 s23 s22 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
XR23 s24 s23 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
XR24 s25 s24 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
XR25 s26 s25 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
XR26 s27 s26 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
XR27 vrep s27 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
* bit 3: 8 legs; switch W=1.12 with its source at vdd, then 8 unit resistors
XP3 s30 g3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 m=8 mult=8
XR30 s31 s30 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
XR31 s32 s31 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
XR32 s33 s32 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
XR33 s34 s33 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
XR34 s35 s34 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
XR35 s36 s35 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
XR36 s37 s36 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
XR37 vrep s37 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
* bit 4: 16 legs; switch W=1.12 with its source at vdd, then 8 unit resistors
XP4 s40 g4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 m=16 mult=16
XR40 s41 s40 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
XR41 s42 s41 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
XR42 s43 s42 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
XR43 s44 s43 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
XR44 s45 s44 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
XR45 s46 s45 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
XR46 s47 s46 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
XR47 vrep s47 vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
* local inverters g = not t (static code); minimum size: each drives at most 16 um of switch gate
XIP0 g0 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 g0 t0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 g1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 g1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 g2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 g2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3 g3 t3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 g3 t3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4 g4 t4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 g4 t4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sinks: 20 unit tail devices each (W=2 L=0.5, 50 uA at nb: 1 mA, so the replica drops
* ~8 x 50 ohm x 1 mA = 0.4 V, the pad's drop), side by side; one feeds the replica and the
* other REXT, and swap exchanges them, so TERM's mean of the straight and swapped codes cancels
* their mismatch: term_rep_tb leaves 0.08-0.16 % at 3 sigma. Drains ~0.8 V under the cascodes.
XMs1 d1 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20
XMs2 d2 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20
* selection: ga = en and not swap (sink 1 to the replica, sink 2 to REXT), gb = en and swap
* (sink 1 to REXT, sink 2 to the replica); minimum inverters and NOR2s, static during TERM
XIep enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIen enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIsp swb swap vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIsn swb swap vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ga = NOR(enb, swap): series PMOS W=2 drive two cascode gates (~40 fF)
XNap1 na enb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNap2 ga swap na vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNan1 ga enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNan2 ga swap vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gb = NOR(enb, swb)
XNbp1 nbb enb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNbp2 gb swb nbb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNbn1 gb enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNbn2 gb swb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode switches (gate ga or gb at vdd when on): each sits in saturation with its source near
* 0.8 V, so both sinks see the same Vds whatever the small difference between vrep and rext, and
* nothing is added to the sinks' Vgs (a switch at their sources would drop ~30 mV and cut the
* current ~30 %). W=10 L=0.15: Vov ~0.3 V at 1 mA, leaving ~0.4 V of Vds at ss (vrep ~1.3 V).
* All four off at en = 0.
XMc1a vrep ga d1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc2a rext ga d2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc1b rext gb d1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc2b vrep gb d2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends term_rep

.subckt predrv a_p a_n y_p y_n idle nb vdd vss units=100
* CML predriver between the final mux and drv_out's pair gates; units (tail units of 50 uA, a
* multiple of 10) scales every device by slices of 10 units (0.5 mA). y_p follows a_p.
* Levels: a_p a_n at the CML data level or the shifted clock level; y_p y_n high at vdd - 0.08 V,
* low 0.5 V below it by design. idle (CMOS) high turns the tail off: both outputs rise to vdd.
* level shift: 160 ohm unit (W=5.73 so the head stays small), units/10 in parallel:
* 16 ohm x 5 mA = 0.08 V at units=100, which keeps drv_out's on device out of triode (its drain
* at vdd - 0.6 V)
XRS vdd vs vss sky130_fd_pr__res_high_po w=5.73 l=1.53 m={units/10}
* loads: 1 kohm unit, units/10 in parallel: 100 ohm x 5 mA = 0.5 V swing, which leaves
* drv_out's off device 0.5 V below its on device (< 1 % leakage at DC) while the low level keeps
* this stage's on device out of triode; with ~0.35 pF (drv_out main pair gate + 50 fF wire + own
* drains, est.) tau is about 35 ps
XRP vs y_p vss sky130_fd_pr__res_high_po w=1.41 l=3.14 m={units/10}
XRN vs y_n vss sky130_fd_pr__res_high_po w=1.41 l=3.14 m={units/10}
* input pair: 6 um per 0.5 mA slice (83 uA/um when fully on) so that the 0.4 V input swing
* leaves the off side well below threshold; about 90 fF of gate a side per 100 units (est.)
XMP y_n a_p cs vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={units/10}
XMN y_p a_n cs vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={units/10}
* tail: units unit tail devices of 50 uA, W=4 L=0.5: half the density of the W=2 unit, so a lower
* Vdsat (bias_mirror's nb_prm and nb_prp reference units are W=4 L=0.5 too: the tail is a ratio
* of the same device); drains straight on the pair's common source, nothing else in the current
* path. Least Vds - Vdsat over a transient: 136 mV in the 140-unit stage at ss_hot, the tightest
* (benches/blocks/outstage.sp)
XT cs ng vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={units}
* idle: the tail's gate ng is switched, not its current path: active, ng takes nb through a
* transmission gate (no DC current, so no drop); idle, XGZ pulls ng to vss and the tail is off.
* Leaving idle, the pads reach 99 % of their swing 46 ns after idle falls at ss_cold, the
* slowest (47 ns with the pre tap on; benches/blocks/outstage.sp), set by nb's 100 uA into the
* tail's gate and the switch's resistance. nb_prm sits at 0.88 V at ss_cold, where an NMOS pass
* with its gate at vdd has ~0.1 V of overdrive (W=1: 0.24 Mohm, and the exit took 277 ns
* there): the pass is W=10 with a PMOS W=20 beside it
XGP ng idb nb vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHP ng idle nb vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGZ ng idle vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* idle inverter: static control, minimum-ish sizes, drives the pass device's gate
XIP idb idle vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN idb idle vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends predrv

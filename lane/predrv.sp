* predrv: CML predriver between the final mux and drv_out's pair gates.
* One file for both lane instances through the parameter units (tail units of 50 uA,
* a multiple of 10): main predriver 40 then 140 units (2 + 7 mA: >= 4.5 mA at
* the output pair switches its 0.3 pF of gate within a quarter UI), post predriver 20 then 40 units (1 + 2 mA): lane/outstage.sp. Everything scales by slices of 10 units (0.5 mA).
* Levels: inputs a_p/a_n at the CML data level (high at vdd, 0.4 V per side) or the
* shifted clock level. Outputs: high at vdd - 0.08 V, low 0.5 V below it by design (vs drops
* the whole tail through rs, the loads drop one branch); benches/blocks/outstage.sp reads
* 0.47 V at tt, 0.52 V at ss (res high), 0.42 V at ff_cold (res low). y_p follows a_p.
*   - 0.5 V swing leaves drv_out's off device about 0.5 V below its on device: < 1 %
*     leakage at DC (full switching), while the low level (vdd - 0.58 V) keeps this
*     stage's on device out of triode with its gate at vdd.
*   - the 0.08 V shift keeps drv_out's on device out of triode (drain at vdd - 0.6 V).
* idle (CMOS) high: the tail switch opens, no current flows in rs or the loads, both
*   outputs rise to vdd (both drv_out gates high: electrical idle).
.subckt predrv a_p a_n y_p y_n idle nb vdd vss units=100
* level shift: 160 ohm unit (W=5.73 so the head stays small), units/10 in parallel:
* 16 ohm x 5 mA = 0.08 V at units=100
XRS vdd vs vss sky130_fd_pr__res_high_po w=5.73 l=1.53 m={units/10}
* loads: 1 kohm unit, units/10 in parallel: 100 ohm x 5 mA = 0.5 V swing; with ~0.35 pF
* (drv_out main pair gate + 50 fF wire + own drains, est.) tau is about 35 ps
XRP vs y_p vss sky130_fd_pr__res_high_po w=1.41 l=3.14 m={units/10}
XRN vs y_n vss sky130_fd_pr__res_high_po w=1.41 l=3.14 m={units/10}
* input pair: 6 um per 0.5 mA slice (83 uA/um when fully on) so that the 0.4 V input swing
* leaves the off side well below threshold; about 90 fF of gate a side per 100 units (est.)
XMP y_n a_p cs vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={units/10}
XMN y_p a_n cs vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={units/10}
* idle switch: 10 um per slice keeps its drop near 0.1 V, the tail stays saturated
XSW cs idb ct vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={units/10}
* tail: units unit tail devices of 50 uA at nb (design.md convention)
XT ct nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units}
* idle inverter: static control, minimum-ish sizes, drives the switch gates
XIP idb idle vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN idb idle vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends predrv

# Caimux: 4 Gb/s NRZ current-mode transmitter slice, SKY130, 1.8 V

Caimux is transmitter IP for the ports of a network-switch ASIC that drive a front-panel
retimer. It takes a 32-bit word at 125 MHz and drives a 100 ohm differential pad pair at
4 Gb/s NRZ through about 50 cm of FR4 (14 dB at 2 GHz), and with its three taps through a
long board of 80 cm of the same stripline (22.4 dB at 2 GHz). Feedback MOS current-mode logic
(Tanabe et al., "0.18-um CMOS 10-Gb/s multiplexer/demultiplexer ICs using current mode logic
with tolerance to threshold voltage fluctuation", IEEE JSSC 2001, section IV) runs where the
2 GHz half-rate clock runs: the first divide-by-two and the final 2:1 muxes; every slower stage
is CMOS. The output is a three-tap current-mode driver (16 mA, post-cursor de-emphasis 0 to
10.5 dB ideal, pre-cursor preshoot 0 to 4.1 dB) with segmented res_high_po termination, calibrated against an external
reference through a replica, and a duty-cycle corrector on the 2 GHz clock.

State: every block is a transistor circuit on the schematic with lumped wire loads, except two
drawn blocks, each drawn in Magic, DRC-clean and LVS-matched, and simulated from its extraction
(capacitance only, each device's fingers joined, layout/merge_fingers.py) in every bench that
holds it: txmux (the three final muxes, pre, main and post, and their local clock buffer
ckm_buf; layout/txmux.tcl) and txout (the output stage's drv_out, the termination term_seg and
the ESD diodes with the pad metal on each pad; layout/txout.tcl; each pad's pad, ESD and wiring
held at 200 fF +-10 % on the extraction, row txout_pad_cap); the logic (SystemVerilog, rtl/) trains termination and duty on the statistical
model of the lane at each corner (model/), and the whole transistor lane carries PRBS7 through
the channel at each corner with the codes the logic found. Outside CI, the logic's TERM and DCC
searches also close on the transistor blocks in one run (`make dccloop`; docs/review.md, R16).
The logic is built by the stock OpenROAD flow on sky130hd and checked there (flow/: timing at
the kit's slow and fast Liberty, Magic's DRC, LVS in netgen, antenna). Every CML tail keeps its Vds at
least 50 mV above Vdsat through a transient at the slow and crossed ss corners (docs/design.md,
"Tail headroom at the slow corners"); the tails hold within 5 % of design for a bias source of
1 Mohm or more (row drv_tail); the final mux holds 250 mV at the crossed corner ss 1.71 V 105 C
with res and cap low on the drawn block (row mux_vmin_crossed, the worst of the three muxes).
The model searches the 458 legal (pre, post) presets, ranked by peak distortion and the best
five scanned (docs/design.md, "The model's three taps and preset search"); on the
specification's board the pre tap buys at most 2.3 mV (tt: 149.67 against 147.33 mV for
the best two-tap preset, CI run of 5c7a23c, txmux and txout extracted); on the long board it is what opens the
eye (the model's best two-tap opening there is under 10 mV at every corner), and at equal
opening it adds about 2.6 dB of reach (the reach table below, `make reach`). The whole
transistor lane runs the long board at tt (bench lane_long) at the preset the logic loads.
signoff/pending holds one of the architecture's budgets (idac_dcc's step at the mux clock
pins) and what the plan's second step beyond the release adds and is not built yet: the
locked rows of the launch and its jitter (tx_launch_low, tx_launch_high, tx_edge, tx_dj, tx_rj,
tx_tj), of the supply through its package (supply_ripple) and of energy (energy_target, unmet),
the clock buffer ckbuf_dcc drawn with its configuration's rows and planted fault, the decap leaf,
and a circuit fault that fails a row of the model. docs/datasheet.md is the IP's datasheet, its tables from the CI run named in it.

## Block diagram

```
 word[31:0] @125M --> ctrl_top (rtl/: regs, train, prbs7/31, idle, gear32to16) --> d[15:0] @250M
   (the lane bench drives d[15:0] from a PRBS7 source clocked by the lane's clk250, each bit
   through the kit's buf_2 as the logic's port buffers drive it; ctrl_top
   runs in the rtl bench and on the model)
   --> tree16to2: CMOS DDR 2:1 cells 16:8 @250M, 8:4 @500M, 4:2 @1G --> ev, od @2 Gb/s (CMOS)
   --> txfinal: cmos2cml, fbMCML flip-flops capturing on the falling mux-clock edge,
       od half-cycle latch, two latch ranks more, pre + main + post muxes (fbMCML; pre(t) =
       main(t + UI), post(t) = main(t - UI); the pre mux's tail off at pre 0), cml_dly (fixed
       capture delay, way (a)) + local clock buffer (ckm_buf, 9 latch + 3 mux clock pairs) --> ckm
   --> pre, main, post @4 Gb/s --> outstage: predrv x2 a tap (main 2 + 7 mA, post and pre
       1 + 2 mA each; pre's off at pre 0) --> drv_out (80 x 0.2 mA: post 0-28, pre 0-15,
       pre + post <= 40) --> term_seg P/N (res_high_po, tcode) + pad_esd     [drawn: txout]
   --> channel (14.14 dB at 2 GHz: channel bench) --> far end (200 fF, 50 ohm a side)
 ck2g_p/n (bench, 45/55, 50 ohm a side) --> ckbuf_dcc: cml_buf + idac_dcc (7-bit, dcc_code)
   + cml_buf --> txfinal's clock; --> ck_swap (select tied: edge_sel fixed at 1) --> fbdiv2 (fbMCML /2) --> cml2cmos
   --> ck1g --> tree16to2's CMOS dividers: 500M, clk250, clk125
 calibration: term_rep (1/8 replica of term_seg) vs REXT 400 ohm --> strongarm --> term_hi
              dcc_rc on ckm --> strongarm --> dcc_hi;  swap, cmp_clk, rep_en from ctrl_top
 ibias 100 uA --> bias_mirror --> nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv
```

Blocks are one a file under lane/ (leaves listed in signoff/caimux.toml; levels ckbuf_dcc,
fbdiv2, tree16to2, txfinal, outstage and caimux_lane are included by the benches). docs/design.md
holds the conventions (ports, bias, levels, clock phases, calibration, wire loads); docs/review.md
the design review's findings and the runs that answer them; docs/failures.md each design
failure; docs/crossed.md the blocks' benches at the crossed corners.

## Results

The tables below are from the CI run of commit 5c7a23c (2026-12-21, a clean clone with an empty
HOME; CI wall time 4709 s): caimux SIGNOFF PASS (41 of 41 rows, 8 of 8 planted faults caught),
txmux SIGNOFF PASS and txout SIGNOFF PASS (DRC 0, LVS match, its three rows at four corners, its
planted fault caught), with txmux and txout extracted in every bench that holds them. Each
output-stage row before txout was drawn (the CI run of commit 962fe6a, schematic with a lumped
123 fF pad) and after is in docs/review.md (R38, R40, R42).

<!-- results: generated by tools/results.py from the runs named below -->

Runs: CI run of commit 5c7a23c.

| row | limit | value | corner | source | bits | state |
|---|---|---|---|---|---|---|
| prbs7_errors_tt | <= 0 errors | 0 errors | tt | schematic, wire loads; txmux and txout extracted | 200 | met |
| prbs7_errors | <= 0 errors | 0 errors | tt | schematic, wire loads; txmux and txout extracted | 200 | met |
| prbs7_errors | <= 0 errors | 0 errors | ss_hot | schematic, wire loads; txmux and txout extracted | 200 | met |
| prbs7_errors | <= 0 errors | 0 errors | ss_cold | schematic, wire loads; txmux and txout extracted | 200 | met |
| prbs7_errors | <= 0 errors | 0 errors | ff_cold | schematic, wire loads; txmux and txout extracted | 200 | met |
| prbs7_bits | >= 127 bits | 200 bits | tt | schematic, wire loads; txmux and txout extracted | 200 | met |
| prbs7_bits | >= 127 bits | 200 bits | ss_hot | schematic, wire loads; txmux and txout extracted | 200 | met |
| prbs7_bits | >= 127 bits | 200 bits | ss_cold | schematic, wire loads; txmux and txout extracted | 200 | met |
| prbs7_bits | >= 127 bits | 200 bits | ff_cold | schematic, wire loads; txmux and txout extracted | 200 | met |
| eye_height_slow | >= 70 mV | 171.6 mV | ss_hot | schematic, wire loads; txmux and txout extracted | 200 | met |
| eye_height_slow | >= 70 mV | 176.9 mV | ss_cold | schematic, wire loads; txmux and txout extracted | 200 | met |
| eye_width_slow | >= 0.45 UI | 0.89 UI | ss_hot | schematic, wire loads; txmux and txout extracted | 200 | met |
| eye_width_slow | >= 0.45 UI | 0.89 UI | ss_cold | schematic, wire loads; txmux and txout extracted | 200 | met |
| model_agreement | <= 20 % | 1.046 % | tt | model against the schematic lane; txmux and txout extracted | 200 | met |
| model_agreement | <= 20 % | 2.07 % | ss_hot | model against the schematic lane; txmux and txout extracted | 200 | met |
| model_agreement | <= 20 % | 1.116 % | ss_cold | model against the schematic lane; txmux and txout extracted | 200 | met |
| model_agreement | <= 20 % | 0.1837 % | ff_cold | model against the schematic lane; txmux and txout extracted | 200 | met |
| zout_low | >= 45 ohm | 49.17, 49.46 ohm | tt | schematic; txout extracted | - | met |
| zout_low | >= 45 ohm | 49.27, 49.76 ohm | ss_hot | schematic; txout extracted | - | met |
| zout_low | >= 45 ohm | 49.86, 49.82 ohm | ss_cold | schematic; txout extracted | - | met |
| zout_low | >= 45 ohm | 48.94, 49.2 ohm | ff_cold | schematic; txout extracted | - | met |
| zout_high | <= 55 ohm | 49.17, 49.46 ohm | tt | schematic; txout extracted | - | met |
| zout_high | <= 55 ohm | 49.27, 49.76 ohm | ss_hot | schematic; txout extracted | - | met |
| zout_high | <= 55 ohm | 49.86, 49.82 ohm | ss_cold | schematic; txout extracted | - | met |
| zout_high | <= 55 ohm | 48.94, 49.2 ohm | ff_cold | schematic; txout extracted | - | met |
| return_loss | >= 10 dB | 15.65 dB | tt | schematic, wire loads; txout extracted | - | met |
| return_loss | >= 10 dB | 16.27 dB | ss_hot | schematic, wire loads; txout extracted | - | met |
| return_loss | >= 10 dB | 16.05 dB | ss_cold | schematic, wire loads; txout extracted | - | met |
| return_loss | >= 10 dB | 15.06 dB | ff_cold | schematic, wire loads; txout extracted | - | met |
| deemph_range | >= 9 dB | 10.33, 10.33 dB | tt | schematic; txout extracted | - | met |
| deemph_range | >= 9 dB | 10.33, 10.32 dB | ss_hot | schematic; txout extracted | - | met |
| deemph_range | >= 9 dB | 10.31, 10.31 dB | ss_cold | schematic; txout extracted | - | met |
| deemph_range | >= 9 dB | 10.32, 10.32 dB | ff_cold | schematic; txout extracted | - | met |
| deemph_zero | <= 0.1 dB | -0.008519, -0.008625 dB | tt | schematic; txout extracted | - | met |
| deemph_zero | <= 0.1 dB | 0.03654, 0.036 dB | ss_hot | schematic; txout extracted | - | met |
| deemph_zero | <= 0.1 dB | 0.00664, 0.006327 dB | ss_cold | schematic; txout extracted | - | met |
| deemph_zero | <= 0.1 dB | -0.03019, -0.03025 dB | ff_cold | schematic; txout extracted | - | met |
| deemph_step | <= 1.0 dB | 0.666, 0.6662 dB | tt | schematic; txout extracted | - | met |
| deemph_step | <= 1.0 dB | 0.6466, 0.6462 dB | ss_hot | schematic; txout extracted | - | met |
| deemph_step | <= 1.0 dB | 0.6664, 0.6662 dB | ss_cold | schematic; txout extracted | - | met |
| deemph_step | <= 1.0 dB | 0.6766, 0.6767 dB | ff_cold | schematic; txout extracted | - | met |
| deemph_monotonic | >= 0.1 dB | 0.2085, 0.2085 dB | tt | schematic; txout extracted | - | met |
| deemph_monotonic | >= 0.1 dB | 0.2213, 0.2214 dB | ss_hot | schematic; txout extracted | - | met |
| deemph_monotonic | >= 0.1 dB | 0.2142, 0.2143 dB | ss_cold | schematic; txout extracted | - | met |
| deemph_monotonic | >= 0.1 dB | 0.1993, 0.1993 dB | ff_cold | schematic; txout extracted | - | met |
| idle_diff | <= 20 mV | 0 mV | tt | schematic; txout extracted | - | met |
| idle_diff | <= 20 mV | 0 mV | ss_hot | schematic; txout extracted | - | met |
| idle_diff | <= 20 mV | 0 mV | ss_cold | schematic; txout extracted | - | met |
| idle_diff | <= 20 mV | 0 mV | ff_cold | schematic; txout extracted | - | met |
| idle_cm | <= 100 mV | 4.118, 4.18 mV | tt | schematic; txout extracted | - | met |
| idle_cm | <= 100 mV | 7.31, 7.458 mV | ss_hot | schematic; txout extracted | - | met |
| idle_cm | <= 100 mV | 4.704, 4.778 mV | ss_cold | schematic; txout extracted | - | met |
| idle_cm | <= 100 mV | 2.84, 2.881 mV | ff_cold | schematic; txout extracted | - | met |
| dcc_error | <= 1.5 % | 0.1883 % | tt duty_in=45 | schematic; txmux extracted | - | met |
| dcc_error | <= 1.5 % | 0.287 % | tt duty_in=55 | schematic; txmux extracted | - | met |
| dcc_error | <= 1.5 % | 0.2063 % | ss_hot duty_in=45 | schematic; txmux extracted | - | met |
| dcc_error | <= 1.5 % | 0.685 % | ss_hot duty_in=55 | schematic; txmux extracted | - | met |
| dcc_error | <= 1.5 % | 0.0625 % | ss_cold duty_in=45 | schematic; txmux extracted | - | met |
| dcc_error | <= 1.5 % | 0.127 % | ss_cold duty_in=55 | schematic; txmux extracted | - | met |
| dcc_error | <= 1.5 % | 0.041 % | ff_cold duty_in=45 | schematic; txmux extracted | - | met |
| dcc_error | <= 1.5 % | 0.1652 % | ff_cold duty_in=55 | schematic; txmux extracted | - | met |
| mux_vmin | >= 250 mV | 413.9 mV | ss_hot sample 47 (worst of 50) | schematic; txmux extracted | - | met |
| mux_vmin | >= 250 mV | 396.1 mV | ss_cold sample 47 (worst of 50) | schematic; txmux extracted | - | met |
| model_vopen | >= 50 mV | 149.7 mV | tt | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| model_vopen | >= 50 mV | 147.3 mV | ss_hot | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| model_vopen | >= 50 mV | 146.3 mV | ss_cold | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| model_vopen | >= 50 mV | 153.6 mV | ff_cold | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| channel_loss | >= 13.9, <= 14.5 dB | 14.14 dB | tt | ladder vs scikit-rf network | - | met |
| channel_pulse | <= 5 % | 0.5675 % | tt | ladder vs scikit-rf network | - | met |
| rtl_failures | <= 0 failures | 0 failures | tt | RTL on Icarus, loop plant | - | met |
| rtl_tests | >= 8 tests | 27 tests | tt | RTL on Icarus, loop plant | - | met |
| flow_setup | >= 0 ns | 0.1995 ns | tt | OpenROAD flow, sky130hd, routed | - | met |
| flow_hold | >= 0 ns | 0.0487 ns | tt | OpenROAD flow, sky130hd, routed | - | met |
| flow_drc | <= 0 errors | 0 errors | tt | OpenROAD flow, sky130hd, routed | - | met |
| flow_lvs | <= 0 errors | 0 errors | tt | OpenROAD flow, sky130hd, routed | - | met |
| flow_antenna | <= 0 violations | 0 violations | tt | OpenROAD flow, sky130hd, routed | - | met |
| energy | <= 35 pJ/bit | 29.21 pJ/bit | tt | schematic, wire loads; txmux and txout extracted | 200 | met (stretch row) |
| training_time | <= 20 us | 7.944 us | tt | model (schematic blocks, channel network); txmux and txout extracted | - | met (stretch row) |
| preshoot_range | >= 3.5 dB | 4.019, 4.019 dB | tt | schematic; txout extracted | - | met |
| preshoot_range | >= 3.5 dB | 4.018, 4.018 dB | ss_hot | schematic; txout extracted | - | met |
| preshoot_range | >= 3.5 dB | 4.004, 4.004 dB | ss_cold | schematic; txout extracted | - | met |
| preshoot_range | >= 3.5 dB | 4.012, 4.012 dB | ff_cold | schematic; txout extracted | - | met |
| preshoot_zero | <= 0.1 dB | 0.001312, 0.00133 dB | tt | schematic; txout extracted | - | met |
| preshoot_zero | <= 0.1 dB | 0.0006815, 0.0006898 dB | ss_hot | schematic; txout extracted | - | met |
| preshoot_zero | <= 0.1 dB | 0.001476, 0.001499 dB | ss_cold | schematic; txout extracted | - | met |
| preshoot_zero | <= 0.1 dB | 0.002644, 0.002663 dB | ff_cold | schematic; txout extracted | - | met |
| preshoot_step | <= 1.0 dB | 0.3229, 0.323 dB | tt | schematic; txout extracted | - | met |
| preshoot_step | <= 1.0 dB | 0.3139, 0.3137 dB | ss_hot | schematic; txout extracted | - | met |
| preshoot_step | <= 1.0 dB | 0.3255, 0.3254 dB | ss_cold | schematic; txout extracted | - | met |
| preshoot_step | <= 1.0 dB | 0.329, 0.3291 dB | ff_cold | schematic; txout extracted | - | met |
| preshoot_monotonic | >= 0.1 dB | 0.2301, 0.2302 dB | tt | schematic; txout extracted | - | met |
| preshoot_monotonic | >= 0.1 dB | 0.2351, 0.2351 dB | ss_hot | schematic; txout extracted | - | met |
| preshoot_monotonic | >= 0.1 dB | 0.2274, 0.2274 dB | ss_cold | schematic; txout extracted | - | met |
| preshoot_monotonic | >= 0.1 dB | 0.2234, 0.2234 dB | ff_cold | schematic; txout extracted | - | met |
| channel_long_loss | >= 22.1, <= 22.7 dB | 22.3 dB | tt | ladder vs scikit-rf network | - | met |
| channel_long_pulse | <= 5 % | 0.6207 % | tt | ladder vs scikit-rf network | - | met |
| model_vopen_long | >= 30 mV | 48.11 mV | tt | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| model_vopen_long | >= 30 mV | 47.03 mV | ss_hot | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| model_vopen_long | >= 30 mV | 47.88 mV | ss_cold | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| model_vopen_long | >= 30 mV | 49.78 mV | ff_cold | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| prbs7_errors_long | <= 0 errors | 0 errors | tt | schematic, wire loads; txmux and txout extracted | 200 | met |
| prbs7_bits_long | >= 127 bits | 200 bits | tt | schematic, wire loads; txmux and txout extracted | 200 | met |
| model_agreement_long | <= 20 % | 0.9653 % | tt | model against the schematic lane; txmux and txout extracted | 200 | met |

The lane bench's own figures a corner (design review R2, R3, R8-R11), and the long board's lane (bench lane_long) where it ran, same run:

| corner | errors | bits | polarity | eye_height_mv | eye_width_ui | energy_pj_bit | capture_setup_ps | capture_hold_ps | f_ck1g_mhz | f_clk125_mhz | predrv_edge_ps | model_prbs7_eye_mv | model_error_pct | iterations_per_point | cpu_s_per_bit | cpu_model_s | tcode | dcc_code | pre | post | edge_sel |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 200 | 1 | 181.042 | 0.89 | 29.211 | 260.118 | 207.041 | 1000.01 | 124.996 | 61.7812 | 182.936 | 1.04636 | 3.70821 | 1.8584 | 403.761 | 16 | 31 | 1 | 25 | 1 |
| ss_hot | 0 | 200 | 1 | 171.623 | 0.89 | 26.9133 | 131.713 | 328.085 | 1000.02 | 124.994 | 69.047 | 175.175 | 2.06959 | 3.54755 | 1.76466 | 400.883 | 28 | 32 | 1 | 26 | 1 |
| ss_cold | 0 | 200 | 1 | 176.864 | 0.89 | 26.5363 | 146.146 | 320.659 | 1000.02 | 124.992 | 57.8617 | 178.838 | 1.11643 | 3.68639 | 1.90177 | 432.355 | 23 | 38 | 1 | 25 | 1 |
| ff_cold | 0 | 200 | 1 | 186.743 | 0.89 | 31.8861 | 344.599 | 132.534 | 1000.01 | 124.997 | 49.4155 | 187.086 | 0.183695 | 3.90708 | 2.35671 | 669.733 | 5 | 35 | 1 | 25 | 1 |
| tt, long board (lane_long) | 0 | 200 | 1 | 71.1168 | 0.85 | 29.2304 | 260.116 | 207.039 | 999.994 | 125.007 | 61.9837 | 71.8033 | 0.965277 | 3.71586 | 1.58102 | 373.33 | 16 | 31 | 6 | 28 | 1 |

The logic, ctrl_top, through the stock OpenROAD flow on sky130hd (bench flow, flow/run.sh, same run): 1883 standard cells (fill, tap and decap cells aside), 18548 um2 of cells in a 201.0 x 201.0 um die (47.8 % of the core); setup slack 0.200 / 2.533 ns and hold slack 0.241 / 0.049 ns at the kit's slow / fast Liberty (ss 100 C 1.60 V, ff -40 C 1.95 V) with 5 % derates and the flow's OpenRCX parasitics; DRC (Magic, drc(full)), LVS (netgen) and antenna in the table above.

The drawn block txmux alone (signoff run signoff/txmux.toml, same CI run; the rows on its extracted layout, bench muxout):

| row | limit | tt | ss_hot | ss_cold | ff_cold | netlist |
|---|---|---|---|---|---|---|
| txmux_vmin | >= 250 mV | 411.7 | 444 | 437.1 | 365.5 | layout |
| txmux_ckm_skew | >= -1, <= 1 ps | -0.061 | -0.038 | -0.0655 | -0.0575 | layout |

txmux area 12620.8 um2, wiring capacitance 1265.5 fF (signoff's txmux.area_um2 and txmux.wiring_fF, Magic's extraction of build/layout/txmux.gds).

The drawn block txout alone (signoff run signoff/txout.toml, same CI run; the rows on its extracted layout, bench padz):

| row | limit | tt | ss_hot | ss_cold | ff_cold | netlist |
|---|---|---|---|---|---|---|
| txout_zout_low | >= 45 ohm | 49.17, 49.46 | 49.27, 49.76 | 49.86, 49.82 | 48.94, 49.2 | layout |
| txout_zout_high | <= 55 ohm | 49.17, 49.46 | 49.27, 49.76 | 49.86, 49.82 | 48.94, 49.2 | layout |
| txout_pad_cap | >= 180, <= 220 fF | 199.6, 199.7 | 193.8, 194.4 | 187.9, 190.2 | 212.4, 212.5 | layout |

txout area 42571.2 um2, wiring capacitance 3785.0 fF (signoff's txout.area_um2 and txout.wiring_fF, Magic's extraction of build/layout/txout.gds).

The padz bench's readings a corner on the extraction (spec/padz/CORNER/command.log, same run): each pad's R after the logic's termination code (trained at the corner against the replica and REXT), and its capacitance at the output common mode (pad metal, ESD diodes and wiring: the extracted pad node less drv_out's and term_seg's devices; the row's figure) and with that pad's side sinking the main current and not.

| reading | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tcode trained at the corner | 16 | 28 | 23 | 5 |
| R(txp), sinking / not (ohm) | 49.17 / 49.46 | 49.27 / 49.76 | 49.86 / 49.82 | 48.94 / 49.2 |
| R(txn), sinking / not (ohm) | 49.17 / 49.46 | 49.27 / 49.76 | 49.86 / 49.82 | 48.94 / 49.2 |
| C(txp) / C(txn) at the common mode, idle (fF) | 199.6 / 199.7 | 193.8 / 194.4 | 187.9 / 190.2 | 212.4 / 212.5 |
| C(txp), sinking / not (fF) | 189.6 / 205.3 | 179.3 / 201 | 172.3 / 195.2 | 207.3 / 215.4 |
| C(txn), sinking / not (fF) | 190.8 / 205.2 | 181.5 / 200.9 | 178 / 195.2 | 208.3 / 215.4 |

<!-- end of results -->

Plots: docs/channel_loss.png (channel bench, `python3 benches/channel.py --plot`: each board's
ngspice ladder against its scikit-rf network, 50 and 80 cm). From the CI run of commit 5c7a23c
above, copied from its run folders (txmux and txout from their extractions): docs/model_scan_tt.png, _ss_hot, _ss_cold, _ff_cold (the
model bench's vertical opening at 1e-12 and the BER at the mid threshold against phase, at the
best preset and the logic's codes, on the specification's board) and docs/model_scan_long.png
(the same on the long board at ss_hot, its lowest corner, preset (6, 28));
docs/eye_ss_hot_extracted.png and docs/eye_ss_cold.png (the lane bench's far-end eyes at ss_hot
and ss_cold, 200 bits of PRBS7, the logic's codes and preset);
docs/eye_long_tt.png (lane_long's far-end eye through the 80 cm board at tt, 200 bits, preset
(6, 28)); docs/training_trace_tt.png (the logic's training on the model's plant at tt: tcode,
dcc_code and dcc_rc's output against time, from the model bench). docs/mf_study.png: fbdiv2's
highest working clock against an offset on one track device with MF as built, a plain load of
equal drop and the load alone, tt and ss_hot (`make mf-study`, schematic). docs/ctrl_top_layout.png (the
logic as the flow bench routed it in the CI run of commit 6d14a0e (the logic is unchanged since), drawn from that run's GDS by `make flow-plot`'s script,
layout/plot.py). docs/dccloop_tt_d45.png: the DCC
search closed on transistors at tt from a 45 % clock (`make dccloop`, schematic; drawn by
`python3 benches/blocks/dccloop.py --corner tt --duty-in 45 --plot FILE` from that run).
docs/txmux_layout.png: the drawn block txmux as build/layout/txmux.gds holds it (84.9 x 53.8 um
inside its guard ring; `make layout-plot`, layout/plot.py, KLayout's Python); the floorplan is in
docs/design.md.

Reach (`make reach`, the model at tt with txmux extracted, outside CI; the reach run of the issue
"The long board"): at its best three-tap presets the model opens 149.4 mV at 50 cm (14.2 dB at
2 GHz), 89.7 mV at 65 cm (18.3 dB), 73.3 mV at 70 cm (19.7 dB) and 48.4 mV at 80 cm (22.4 dB);
two taps open 149.4, 75.3, 50.8 and 7.5 mV. At equal opening the pre tap adds about 2.6 dB of
reach (two taps reach 48.4 mV at about 70.6 cm, by linear interpolation between 70 and 80 cm).
From 65 cm up post sits at 28, the top of its register.

## What the benches print

- lane (benches/lane.py): first the model bench's script at the corner (block runs, the logic
  trained on that plant, the statistical eye), which gives tcode, dcc_code, the best preset
  (pre, post) and edge_sel (fixed at 1); then the whole transistor lane in register mode with those
  codes, 200 PRBS7 bits compared after 16.5 ns of start-up in the sequence's own polarity (an
  inverted output counts as errors; the lane prints its polarity): errors, bits, eye height
  and width at the far-end pad, energy per bit from the lane's supply, the capture margin at
  txfinal's flip-flops, the divided clocks from power-up, the main predriver's 20-80 % edge at
  the output pair, ngspice's time points, Newton iterations and CPU seconds, and the model's
  PRBS7 eye beside the lane's (model_error_pct). Its transient runs on KLU with every bistable
  (the tree's dividers, txfinal's holding latches) set by .ic.
- lane_long (benches/lane.py --board long, tt): the same through the 80 cm long board
  (channel/ladder_long.sp) after 30 ns of start-up, the logic trained on the model with the
  long board and its best three-tap preset loaded.
- model (benches/model.py): the vertical opening at 1e-12 (2 ps RMS random jitter, 1 mV RMS
  noise, the duty residual at the logic's code; every earlier bit the pulse's window holds and
  four pre-cursors) at every two-tap preset and at the five best of the 458 legal (pre, post)
  ranked by peak distortion, the best preset and the best two-tap one, the same on the long
  board (vopen_long_mv, pre_long, post_long, the best two-tap opening), the codes, the training
  time, the plots model_scan.png, model_pulse.png and model_presets.png in its run folder.
  `make model-check` (outside CI) runs the stage directly at three presets against the model's
  combination and the full statistical scan of the 458 against the search.
- deemph, preshoot, idle, tail (benches/outstage/atcode.py: decks on lane/outstage.sp at the logic's
  termination code, trained on the corner's termination plant as rl and termcal are, each at
  both ends of the bias source's stated range, 1 and 100 Mohm; tail prints drv_out's tail
  current for the project's row drv_tail; preshoot runs pre codes 0-15 with the post tap off;
  idle and rl also run the preset (post 25, pre 15)), termcal (also the code trained at -40 C run at
  105 C and the reverse, readings for the datasheet), muxmm
  (50 fixed-seed mismatch samples at the slow corners, txmux clocked through cml_dly as txfinal
  clocks it, the worst of the three muxes), tree (the serialiser tree against its documented bit order, its clock and words
  through kit inverters), rtl (the logic on Icarus through cocotb against the loops' plant: 27
  scenarios, PRE's clamp and PRESET among them, the training-cycle counter held to the bench's own count of clk125 edges), channel (both boards' ladders against their scikit-rf networks),
  and the calibration benches named in signoff/caimux.toml.
- flow (flow/run.sh): ctrl_top through the stock OpenROAD flow, then its setup and hold slack
  (worst over the slow and fast Liberty, and each), Magic's DRC errors, netgen's LVS mismatches,
  antenna violations, cells and area (docs/design.md, "Logic's build").
- divstart_x (benches/blocks/divstart.py at ss, 1.71 V, 105 C with res and cap low, a crossed
  corner the bench sets itself): the lane's divider chain from both initial states, for the
  project's row div_start_crossed (fbdiv2 once stalled there; docs/failures.md).
- muxmm_x (benches/muxmm_x.py): benches/muxmm.sp with txmux from its extraction and the kit's
  mismatch at signoff's 50 seeds, the header set to ss, 1.71 V, 105 C with res and cap low, for
  the project's row mux_vmin_crossed.
- Block benches (benches/blocks/run.sh DECK CORNER, by hand): each CML block's bench prints its
  tails' headroom through a transient (docs/design.md, "Tail headroom at the slow corners");
  ckpath_ends.sp runs the clock path to clk125 at dcc_code's end codes.

## Commands

This project needs `signoff`, the project's sign-off tool, ngspice with the SKY130 kit under
PDK_ROOT, Magic, netgen, Icarus Verilog, Yosys, and OpenROAD with its stock flow at FLOW_HOME
(KLayout's Python, $PYTHON_EXE, for the layout plots only). Only a run whose last line is **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending),
which `make test` prints.

- `make lane` sets up the Python packages, draws txmux and txout (`make layout`, which also
  extracts them through `signoff extract` and joins their fingers), and runs the whole
  transistor lane at tt: the block runs and the logic's training on the model at the corner,
  then 200 bits of PRBS7 through the channel with the logic's codes and both drawn blocks from
  their extraction, printing its figures and writing the far-end eye to build/lane/eye_tt.png
  (`make lane CORNER=ss_hot` for another corner). It prints each phase as it starts (the block
  runs, the training, the preset search, the transient with the span it covers) and each
  phase's CPU seconds when it ends, on stderr.
- `make test` draws both blocks (`make layout`: Magic runs layout/txmux.tcl and
  layout/txout.tcl into build/layout/), runs `signoff run signoff/caimux.toml` (every bench at
  every corner, the logic's OpenROAD flow and its checks, and the planted faults) and, beside it
  with two jobs at a time each, `signoff run signoff/txmux.toml` and `signoff run
  signoff/txout.toml` (each drawn block alone: DRC, LVS, extraction, its rows at every corner,
  its planted fault), the project's Python tests (tests/), then prints signoff/pending.
  .ci/run calls it. Magic is needed besides the tools above.

Other targets: `make layout` (the drawn blocks alone), `make layout-plot`
(docs/txmux_layout.png and docs/txout_layout.png from their GDS, with KLayout's Python: `make
layout-plot PYTHON_EXE=$PYTHON_EXE`), `make flow` (the
logic through the OpenROAD flow and its checks, in build/flow; 8 threads) and
`make flow-plot` (docs/ctrl_top_layout.png from its GDS), `make rtl`
(lint, synthesis check and the logic's bench), `make model` (the model
at one corner), `make capture`, `make divstart` and `make crossed` (design runs outside CI at the
four corners and the crossed ones, results in docs/), `make dccloop CORNER=tt DUTY=45` (the
logic's TERM and DCC searches closed on the transistor blocks in one run, 2.2-2.8 CPU hours;
results in docs/review.md), `make reach` (the model at tt on boards of 50, 65, 70 and 80 cm: the
datasheet's reach table, about 8 CPU minutes), `make mf-study` (what the feedback device buys:
fbdiv2's highest working clock against an offset, three load variants, docs/mf_study.png),
`make ladder` (channel/ladder.sp and channel/ladder_long.sp from their parameter files),
`make channel` (the channel bench and docs/channel_loss.png). Block benches
(design aids, not sign-off) run one at a time: `benches/blocks/run.sh benches/blocks/DECK.sp
CORNER`.

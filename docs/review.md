# Design review: the findings and the runs that answer them

The first table names, for each finding of the design review of the plan (Design review of
the plan, R1 to R9), the run that shows its fix holds, or the part it comes with. The second
holds the cases of the second review of the plan (Cases from a second review of the plan, 1 to
4), each in a line of our own, with what became of it. "Lane bench" is `signoff run
signoff/caimux.toml` (bench `lane`, benches/lane.py) at the corner named; its figures are in the
README's table with the run that made them.

## First review (R1-R9)

| finding | what it asks | answered by | state |
|---|---|---|---|
| R1 duty loop sensed its own trim node | idac_dcc offsets a first CML stage, a second limits; dcc_rc taps the mux clock pins (ckm) | ckbuf_dcc is built so; dcc_rc sits on ckm in caimux_lane (lane/dcc_rc.sp); the dcc bench measures the duty at ckm by threshold crossings at the logic's code and prints the duty at the sense point beside it: duty error 0.05-0.38 % from 45 % and 55 % at the four corners (CI run of commit 53e81a2) | answered |
| R2 capture phase had no budget | capture ev/od on one edge with fbMCML flip-flops, od then half-cycle latched; margin >= 60 ps a corner | lane bench: capture_setup_ps, capture_hold_ps, capture_margin_ps at every corner | answered by the lane bench (figures in the README) |
| R3 fbdiv2 had no bias port | nb on fbdiv2, cml2cmos and cmos2cml from bias_mirror | lane bench: f_ck1g_mhz, f_ck500_mhz, f_clk250_mhz, f_clk125_mhz from power-up | answered by the lane bench |
| R4 replica did not copy the switches' bias | term_rep as a 1/M copy leg by leg | term_rep (lane/term_rep.sp, M = 8): replica against R(pad) within -0.23 / -0.14 / +0.25 / -0.05 % over all 32 codes at tt / ss_hot / ss_cold / ff_cold (benches/blocks/term_rep_tb.sp, schematic); zout after calibration: the termcal bench | answered: zout after calibration 48.97-49.82 ohm, both output states, four corners (termcal bench, CI run of commit 53e81a2) |
| R5 6-bit duty code | dcc_code 7 bits two's complement; ends saturate | idac_dcc is 7-bit (lane/idac_dcc.sp); the dcc bench prints the code the logic found and the codes left to each end: 31 or more at every corner from 45 % and 55 % (CI run of commit 53e81a2); at ss_hot the end codes stop the clock at ckm (listed: budget.idac_dcc_ends) | answered |
| R6 swapped decisions gave a dead band | straight-and-swapped trip codes, mean kept; two-pole dcc_rc | strongarm offset over 50 mismatch samples at tt: 1.33 mV sigma straight, 0.126 mV sigma for the straight-and-swapped mean (benches/blocks/strongarm_offset.py); rtl bench: offset at +3 and -3 sigma, DCC trips 22 / 31 and -27 / -36, mean = the ideal code; the closed run on transistors (`make dccloop`, see R16): straight and swapped trip codes equal (23 / 23, -24 / -24, 19 / 19, -33 / -33) | answered |
| R7 codes at their ends | post 0-28 saturating; tcode/dcc_code saturate; end code sets the error bit | rtl bench: post = 31 reads back 28; REXT unreachable above and below ends TERM at code 0 / 31 with its error bit, no time-out; the planted term_wrap fails 2 scenarios; deemph bench sweeps 0-28 | answered (rtl and deemph benches) |
| R8 lane runs would carry the training | register mode: codes loaded, no TERM/DCC in the lane run | lane bench: register mode with the codes the logic found on the model at that corner, prints cpu_s and cpu_s_per_bit | answered by the lane bench |
| R9 main predriver could not switch the pair | main predriver >= 4.5 mA, post 2 mA | lane bench: predrv_edge_ps at the output pair's gates; deemph bench: largest step 0.60-0.67 dB at the four corners (main predriver now 7 mA) | answered |

## Second review (cases 1-4)

| case | in our words | state |
|---|---|---|
| 1 | Capturing ev/od on the rising ck edge changes the main mux's input in the very half-period that selects it, so only one edge_sel value could ever be clean | fixed: txfinal always captures on the falling edge of its mux clock, and edge_sel instead swaps the 2 GHz clock into fbdiv2 (leaf ck_swap), which moves the divided clocks and ev/od by 250 ps against the fixed capture edge (docs/design.md, "Clock phases and edge_sel"); the lane bench prints the capture margin at each corner |
| 2 | No one edge_sel value covers the corners and nothing on chip picks it | answered by way (a) of the architecture: a fixed CML delay (cml_dly) before txfinal's clock buffer centres the capture edge, and edge_sel = 1 (the logic's reset value) holds setup and hold >= 96 ps at the four corners and the four crossed corners (benches/blocks/capture.py, schematic; docs/design.md, "Clock phases and edge_sel"). Before it, the lane runs of the first issue read a capture margin with edge_sel 0 / 1 of 68.6 / 151.7 ps at tt, 194.2 / 20.4 ps at ss_cold, 10.1 / 211.8 ps at ff_cold and 0.1 ps at ss_hot with 1. The lane bench prints the margin at the logic's setting |
| 3 | The duty loop's signs and code format were undefined | signs stated (docs/design.md and lane/idac_dcc.sp: two's complement, a positive code raises the duty at the muxes; dcc_hi = 1 with swap = 0 means duty above 50 %); the logic's DCC search runs on the plant made from the transistor clock path's runs at each corner (model and dcc benches), its code is checked on transistors (dcc bench: duty error 0.05-0.38 % from 45 % and 55 %, four corners, `signoff sim ... dcc`), and the planted dcc_sign (DAC sign inverted) fails dcc_error; and the search closed on the transistor clock path, term_rep, dcc_rc and both strongarms in one run (`make dccloop`) ends within one code of the static search at tt (45 and 55 %), ss_hot (45 %) and ff_cold (55 %): figures in R16's row below |
| 4 | TERM does not cancel the comparator offset the plan allows | answered: TERM runs straight and swapped (swap also exchanges term_rep's two sinks) and keeps the mean; termcal inserts +-4 mV (the strongarm's 3 sigma over 50 samples at tt) in the plant: the trips move by one code and the mean stays within one LSB at the four corners; zout after calibration 48.97-49.82 ohm (termcal bench, schematic) |

## Review of the first lane and of the plan (R10-R20)

Figures are schematic runs; each names its run. "signoff sim" is `signoff sim
signoff/caimux.toml BENCH --corner C` (one bench, one corner); the README's table holds the CI
run's figures.

| finding | what it asks | answered by | state |
|---|---|---|---|
| R10 lane cost | choose xtrtol and the ceiling by a convergence run; find why a point takes ~10 iterations; <= 2.5 CPU s a bit at tt | the pad diodes' 600 uohm internal resistance cost the iterations (12.5 a point, 3.3 with the kit's ESD diode subcircuits); xtrtol 7 and a 10 ps ceiling held the eye within 0.44 %, capture within 0.7 ps and every far-end crossing within 0.76 ps of the as-built setting (docs/failures.md, benches/lanebench/converge.py); the lane prints tran_points, tran_iterations, iterations_per_point: in the CI run of commit 53e81a2, 3.51-3.95 a point and 1.25-1.66 CPU s a bit (1.28 at tt), four lanes and the other benches side by side on 8 cores | answered |
| R11 codes from knowing the corner | codes from the logic trained on the model; edge_sel from a fixed centring | benches/lanebench/codes.toml is gone: the lane bench runs the model's block runs, trains the logic (rtl/ on Icarus) on that plant, takes tcode, dcc_code, the best preset post and edge_sel from it and prints them | answered |
| R12 fbdiv2's start rested on a dropped .ic | .ic on nets that exist; dividers start from both states | the lane's .ic names the nets c1g_p/c1g_n of the lane and fails on any dropped condition; benches/blocks/divstart.py: 1 GHz, 500, 250 and 125 MHz from both initial states at tt, ss_hot, ss_cold, ff_cold, no initial-condition warning | answered (crossed corners: docs/crossed.md) |
| R13 fixed kit path | take the kit from PDK_ROOT, fail without it | benches/blocks/header.py reads $PDK_ROOT and stops with a message when it is unset or holds no sky130A | answered |
| R14 'met' for rows the specification judges extracted | say 'met on the schematic; extracted muxes pending' | until the muxes were drawn, tools/results.py wrote that state for prbs7_errors, eye_height_slow, eye_width_slow; since txmux is drawn (issue "The drawn block"), every bench that holds it simulates its extraction, the table's source column says 'txmux extracted' where the run's values.csv reads netlist = layout, and a run on the schematic still reads 'met on the schematic only' | answered |
| R15 tree fault reran the whole lane | a short tree bench carries tree_swap | bench tree (benches/tree.sp, ~30 CPU s a corner, 84 bits of five coded words) and the project row tree_order; tree_swap reads 4 errors at every corner and is caught (signoff run of a scratch configuration with the tree bench) | answered |
| R16 duty search decides before dcc_rc settles | unequal poles, slow >= 60 ns, fast >= 5x faster; wait >= 5 slow tau; a short wait fails the rtl bench | dcc_rc: slow tau 76 / 89 / 84 / 65 ns, fast 2.0 / 2.3 / 1.8 / 1.8 ns (tt / ss_hot / ss_cold / ff_cold, benches/blocks/dcc_rc_tb.sp); the logic waits 64 cycles (512 ns) a step; rtl bench: a 10-cycle wait ends 5 codes off (a scenario that asserts it goes wrong); the closed run on transistors (`make dccloop`, benches/blocks/dccloop.py: ctrl_top in ngspice's d_cosim on Icarus with the transistor clock path, term_rep, dcc_rc and both strongarms in one transient, schematic; runs of 2026-12-20 in build/dccloop/): dcc_code 23 / -24 at tt from 45 / 55 %, 19 at ss_hot from 45 %, -33 at ff_cold from 55 %, against the static search's 23 / -24 / 19 / -32 on that corner's plant (within one code, as R16 asks); duty at ckm after training 49.87 / 49.87 / 49.91 / 49.77 %; training done at 8.0 / 8.0 / 9.8 / 9.8 us; 2.2-2.8 CPU hours a run (docs/dccloop_tt_d45.png). Not run closed: ss_cold, and the other input duty at ss_hot and ff_cold | answered |
| R17 a half-period phase check cannot choose | way (a) or an early/late check; register mode loads edge_sel | way (a): cml_dly centres the capture edge; edge_sel = 1 at every corner (the logic's reset value); capture bench setup / hold >= 96 ps at the four corners and the four crossings (docs/design.md); register mode loads edge_sel (rtl bench) | answered; the lane prints the margin at the logic's setting |
| R18 changing edge_sel while the logic runs | own bias, or no change at run time | way (a): edge_sel never changes while the logic runs (it is loaded at PRESET or in register mode) | answered by the choice of way (a) |
| R19 CI does not fit its time | measure block runs; each bench builds only what it needs | the model's tables from one run each (termination tables 6.4 s, clock 58 s, stage 9.5 s, two trainings 3.1 s at tt); termcal and rl take only the termination table and TERM, dcc only the clock table and DCC; the CI run of commit 53e81a2 on a clean clone took 1245 s of wall time (spec 612 s, faults 621 s): lane 8.0-10.1 CPU min a corner (model 2.0-2.2 of it), model 2.0-2.3, dcc 0.9-1.2 a run (8 runs), termcal 0.35-0.6 | answered |
| R20 mux_no_feedback cannot fail mux_vmin | drop it | dropped; the muxmm bench confirms: without its feedback devices the mux reads 539.6 / 623.8 mV (ss_hot / ss_cold, nominal) against 403.8 / 480.0 with them | answered |

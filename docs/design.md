# Caimux design conventions

The rules every block file under lane/ keeps, so that blocks written side by side fit the
lane. The blocks, their ports and budgets are those of the architecture (Caimux lane:
architecture and budgets, sections "Block diagram" and "Blocks"); where this page differs from
it, the reason is given here.

## Files and netlists

- One block a file, `lane/NAME.sp`, holding `.subckt NAME ports... vdd vss` and nothing else
  (no .include, no models, no sources). The supplies are always the last two ports, `vdd vss`.
- Leaves (transistors only) are listed in signoff/caimux.toml, which puts them in
  $SIGNOFF_NETLIST. Levels (ckbuf_dcc, fbdiv2, tree16to2, txfinal, caimux_lane) instantiate
  leaves and lumped wire loads only, and are `.include`d by the benches; a level never
  .includes a leaf.
- Devices: `sky130_fd_pr__nfet_01v8`, `__pfet_01v8`, `__nfet_01v8_lvt` (only where a bench
  shows that speed or headroom needs it, with that reason beside the device), resistors
  `sky130_fd_pr__res_high_po` (W, L in um), ESD diodes `sky130_fd_pr__diode_pw2nd_05v5`,
  `__diode_pd2nw_05v5`. Every MOSFET carries its junctions: `ad={W*0.29} as={W*0.29}
  pd={2*(W+0.29)} ps={2*(W+0.29)}` for nf=1 (the kit's models default them to zero). NMOS
  bodies at vss, PMOS bodies at vdd unless the comment says why not.
- Beside every device, a short comment with the reason for its size.
- Buses are spelled out with the index last and no brackets: `d0 ... d15`, `code0 ... code6`
  (code6 the sign bit), `post0 ... post4`, `t0 ... t4`.

## Bias

- The bench sources 100 uA into `ibias` of bias_mirror, through its own source impedance
  (the lane bench: 1 Mohm; the block bench of bias_mirror: 100 kohm, the harder case). bias_mirror turns it into one output a consumer: `nb_ck` (ckbuf_dcc), `nb_div`
  (fbdiv2), `nb_c2c` (cml2cmos), `nb_tx` (txfinal, shared by its leaves), `nb_prm` (main
  predriver), `nb_prp` (post predriver), `nb_drv` (drv_out).
- Each `nb` is a voltage: the gate of two **unit tail devices** inside bias_mirror that carry
  100 uA, their drains held near 0.5 V by a cascode so that they sit at the tails' own
  drain-source voltage (a plain diode at 0.95 V left every tail about 5 % low). A unit tail
  device is `sky130_fd_pr__nfet_01v8 W=2 L=0.5` and carries 50 uA at `nb`. A tail of current I
  is I/50 uA unit devices (m=...), L=0.5 always, so that every tail is a ratio of the same
  device.
- A block bench stands in for bias_mirror with 100 uA into two unit devices (diode).

## Signal levels

- CMOS nets swing rail to rail.
- CML **data** level: high at vdd, low 0.4 V below (0.4 V per side design, 0.8 V peak-to-peak
  differential), from resistor loads of res_high_po to vdd.
- CML **clock** level: cml_buf's, high at vdd - 0.30 V and low at vdd - 0.68 V (a shared
  100 ohm resistor above the loads); the clock pins of fbmcml_latch and fbmcml_mux2
  are designed for it. The stacked clock pair of a latch or mux sits below the data pair, so a
  clock at the data level leaves it no drain-source voltage at 1.71 V; cml_buf therefore drives
  a level shifted down (its file states the level). Every single-pair input (cml_buf, cml2cmos,
  predrv) takes either level.
- Feedback MCML (the reference paper, section IV): a small feedback transistor, drawn longer
  than the pair (L=0.3 against the pair's 0.15), sits across each load, in parallel with it,
  lowering DC gain and widening bandwidth; it is used in the fbMCML cells only (fbmcml_latch,
  fbmcml_mux2 and so fbdiv2), the cells where the 2 GHz clock runs. In SKY130 a feedback
  device with its gate on an output never conducts at a 0.4 V load drop (|Vtp| is near 1 V:
  a diode-connected PMOS passed 43 pA at tt), so the feedback device is a PMOS in triode with
  its gate at vss: the resistive feedback element of the paper's gain equations.

## Clock phases and edge_sel

- txfinal captures ev and od on the falling edge of ck (fbMCML flip-flops), delays od by a
  latch transparent while ck is high, and its main mux passes ev while ck is high and od while
  low; the post mux passes the previous od while ck is high and ev while low (one latch more on
  each post input), so post(t) = main(t - UI). With capture on the falling edge, every mux input
  is stable through the half-period that selects it.
- Capture phase, way (a) of the architecture: the capture clock passes a fixed CML delay
  (leaf cml_dly, two 0.5 mA stages, about 107 ps at tt, 82 ps at ff_cold, 129 ps at ss_hot)
  before txfinal's local cml_buf, and edge_sel = 1 (fixed in the logic) is the one setting
  at every corner: the ev/od path's delay moves 249 ps over the four corners (cml2cmos 111 ps of
  it, cmos2cml 65, the 4:2 cell 50), and the delay, which slows with the same corners, leaves
  207 ps of that against a ~466 ps valid window. Capture bench (benches/blocks/capture.py,
  schematic, bench clock 50 %, dcc_code 0): setup / hold 256.5 / 209.7 ps at tt, 128.2 / 332.8
  at ss_hot, 138.6 / 324.8 at ss_cold, 344.0 / 133.2 at ff_cold, and 96.0 / 365.7 ps at the
  worst crossed corner (ss 1.71 V 105 C, res and cap low). edge_sel is fixed at 1 in the logic
  (ctrl_top ties its output to 1; CTRL's bit reads 1 and ignores writes) and caimux_lane ties
  ck_swap's select high, so nothing changes it while the logic runs: ck_swap shares nb_div
  with fbdiv2, and a switch would droop fbdiv2's bias and could glitch the divided clocks the
  logic runs on.
- edge_sel does not move the capture edge (capturing on the rising edge would change ev while
  the main mux selects it): it swaps the 2 GHz clock into fbdiv2 (leaf `ck_swap`), which moves
  the whole divided clock, the tree and ev/od by 250 ps against the fixed capture edge.
  ck_swap is a CML polarity selector (two pairs on shared loads, sel enabling one tail; port
  nb from nb_div): PMOS pass switches at the clock level had no gate drive at 1.71 V.

## Output path

- The output stage is one level, lane/outstage.sp, that caimux_lane, the row benches (deemph,
  idle, rl, the zout table) and the model all instantiate, so there is one netlist of it.
- The final muxes (1 mA) drive two tapered predriver stages a tap: main 40 then 140 units
  (2 + 7 mA), post 20 then 40 units (1 + 2 mA), so that each mux sees a small input and the
  two taps see matched delays at drv_out's gates (post = main one UI later). The main
  predriver's last stage went from 100 to 140 units, and drv_out's 49 fixed units lost their
  series switch, to bring de-emphasis code 0 under 0.1 dB (docs/failures.md).
- Pads: pad_esd uses the kit's ESD diode subcircuits (sky130_fd_pr__diode_pw2nd_05v5_esd,
  __pd2nw_05v5_esd, 50 um2 of junction each); the plain junction models carry a 600 uohm series
  resistance that cost the lane four times its Newton iterations.

## Calibration

- Termination: term_rep is a 1/8 copy of term_seg leg by leg (8 units in series a leg, switches
  W=1.12 for term_seg's W=8, the narrow-width effect measured), with two 1 mA sinks of unit
  tail devices on nb_drv, one through the replica (vrep) and one through REXT = 400 ohm from the
  rext pin to vdd. strongarm compares rext (inp) with vrep (inn): term_hi = 1 with swap = 0
  means the replica reads higher than REXT and tcode must rise. swap exchanges the comparator's
  inputs and term_rep's two sinks, so the logic's straight-and-swapped mean cancels both the
  comparator's offset and the sinks' mismatch. rep_en gates the sinks (off after TERM).
- Duty: dcc_rc (two matched halves, 22 kohm / 0.2 pF then 22 kohm / 1.18 pF: slow tau 65-89 ns,
  fast 1.8-2.3 ns over the corners, 8.0 mV per 1 % of duty) sits on the mux clock pins ckm;
  strongarm compares its outputs: dcc_hi = 1 with swap = 0 means the duty of ckm is above 50 %.
- strongarm: NMOS input pair (the inputs sit at 1.2-1.5 V: a PMOS pair would not turn on), swap
  transmission gates in front, an SR latch that holds q until the next rising cmp_clk. In
  register mode cmp_clk and rep_en stay low and the calibration blocks draw nothing.
- The closed run (`make dccloop CORNER=.. DUTY=..`, benches/blocks/dccloop.py): ctrl_top as
  built runs in ngspice's d_cosim on Icarus (benches/blocks/dccloop_top.sv makes its clocks,
  reset and the go write) and trains on the transistor clock path, term_rep with REXT, dcc_rc
  and both strongarms in one transient, from the operating point (no initial condition). Its
  codes are compared with the logic's static search on the plant of the same corner (design
  review R16: within one code); figures in docs/review.md, R16.

## Logic (rtl/)

ctrl_top (rtl/ctrl_top.sv) is the lane's logic: regs (register bank), train (sequencer), prbs
(word source), gear32to16 (word to line), sync2 (synchronisers); prbs_check is the rtl bench's
checker and not part of ctrl_top. Each file opens with one sentence; the rules are here.

- Clocks: clk125 and clk250 come from the lane's divider chain, one source at a fixed phase:
  every rising clk125 edge comes with (a divider delay after) a rising clk250 edge. The
  register bus, the sequencer and the word run on clk125, d16 on clk250.
- Resets: rst_n is asynchronous and sets every flop at once; its release passes a two-flop
  synchroniser (sync2) into each clock domain. term_hi and dcc_hi, asynchronous StrongARM
  decisions, pass sync2 into clk125.
- Every output is a flop output, or a constant (edge_sel): nothing runs combinationally from an
  input port to an output port. `make -C rtl synth` fails on any such path (Yosys: the input
  ports' fan-out through combinational cells must reach no output port) and on any latch; the
  rtl bench's outputs_registered changes every input between clock edges and fails when an
  output follows. rst_n reaches the outputs through the flops' asynchronous reset only.
- Signs (swap = 0), as in Calibration above: term_hi = 1 when the replica's resistance is above
  REXT's (tcode must rise: more legs); dcc_hi = 1 when the duty at the mux clock pins is above
  50 % (dcc_code must fall; a positive code raises the duty). swap = 1 exchanges each
  StrongARM's inputs and the sequencer inverts the decision. cmp_clk clocks both StrongARMs,
  one rising edge a comparison.
- edge_sel is fixed at 1: the output is tied to 1 and CTRL's bit 5 reads 1 and ignores writes,
  in training and in register mode (see Clock phases and edge_sel). The port stays, so that
  the model and the benches that read the setting from the logic still get 1.

### Registers (regs.sv)

addr[3:0], 16-bit data. A write takes effect at the rising clk125 edge with we high. rdata is
registered: it is the register at addr as it stood just before a rising clk125 edge, held from
that edge to the next, so a read returns on the clk125 edge after addr (one read an edge,
back to back), and a read of a register on the edge that writes it returns the old value (the
new one an edge later). rdata is 0 in reset. Unlisted addresses read 0 and ignore writes;
unlisted bits read 0.

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] | 0 | go: write 1 to start training (a one-cycle strobe, reads 0); ignored while TERM or DCC runs |
| | | | [1] | 0 | reg_mode: tcode, dcc_code and post follow TCODE, DCODE and POST; no training |
| | | | [2] | 1 | idle: electrical idle (below) |
| | | | [4:3] | 0 | src: 0 mission word, 1 PRBS7, 2 PRBS31, 3 mission word |
| | | | [5] | 1 | edge_sel: reads 1, writes ignored (fixed capture phase) |
| 0x1 | TCODE | rw | [4:0] | 16 | termination code for register mode |
| 0x2 | DCODE | rw | [6:0] | 0 | duty code for register mode, two's complement |
| 0x3 | POST | rw | [4:0] | 0 | de-emphasis code; a write above 28 (to 0xFFFF) stores 28: drv_out has 28 post units |
| 0x4 | WAIT | rw | [7:0] | 64 | DCC wait W: the comparison comes W+1 clk125 cycles after the code, >= 5 slow tau of dcc_rc: 64 gives 520 ns, 5 tau of a slow tau up to 104 ns (dcc_rc's: 65-89 ns over the corners) |
| | | | [11:8] | 6 | TERM wait, the same way (the replica settles in ns); 6 keeps cmp_clk at or below 12.5 MHz, strongarm's rate |
| 0x5 | TMO | rw | [7:0] | 255 | phase time-out, in units of 16 clk125 cycles (0: time-out in the phase's first cycle) |
| 0x6 | SEEDL | rw | [15:0] | 0xFFFF | PRBS seed bits 15:0 (PRBS7 uses bits 6:0) |
| 0x7 | SEEDH | rw | [14:0] | 0x7FFF | PRBS seed bits 30:16 (PRBS31 uses bits 30:0) |
| 0x8 | STATUS | ro | [0] | | train_done |
| | | | [1] [2] | | train_err[0]: TERM ended in error; train_err[1]: DCC ended in error |
| | | | [5:3] | | sequencer state: 0 RESET, 1 TERM, 2 DCC, 3 PRESET, 4 DONE, 5 REG |
| | | | [6] [7] | | TERM ended at an end code / by time-out |
| | | | [8] [9] | | DCC ended at an end code / by time-out |
| 0x9 | CODES | ro | [4:0] [14:8] | | tcode and dcc_code as driven |
| 0xA | TTRIP | ro | [4:0] [12:8] | | TERM trip code, straight run and swapped run |
| 0xB | DTRIP | ro | [6:0] [14:8] | | DCC trip code, straight run and swapped run (two's complement) |
| 0xC | TCYC | ro | [15:0] | | training cycles (below); saturates at 0xFFFF |

### Sequencer (train.sv)

RESET --go--> TERM --> DCC --> PRESET --> DONE --go--> TERM ...; reg_mode = 1 goes to REG from
any state.
- A step: the code is applied, the step waits WAIT+1 cycles, cmp_clk is high for one cycle (the
  StrongARMs decide on its rising edge), and the decision is read three cycles after that
  edge, once through the synchroniser: WAIT + 4 cycles of clk125.
- TERM (rep_en on): tcode starts at 16; the first decision gives the direction (term_hi = 1:
  raise tcode), then tcode moves one code a step until the decision flips. A run's trip code is
  the code on the low-resistance side of the flip. The run is made with swap = 0 and again
  with swap = 1; tcode = the mean of the two trip codes, a half code rounded down (towards the
  flip), so the comparator's offset and the sinks' mismatch cancel. rep_en is off after TERM.
- DCC: a 7-step binary search of dcc_code (-64..63, searched as offset binary u = code + 64),
  straight and swapped, the mean kept (a half code rounds up, towards the flip). dcc_hi = 1
  clears the trial bit; a run's result is the highest code judged at or below 50 %. WAIT's
  reset value lets the comparator see the settled detector.
- Ends and time-outs: codes saturate and never wrap. A TERM run that reaches code 0 or 31 with
  no flip, a DCC run whose seven decisions agree (-64 or 63), or a phase longer than TMO x 16
  cycles sets that phase's error bit, keeps the last code and goes on to the next phase without
  the phase's remaining run. A wrapping tcode would never flip and only the time-out would stop
  it, so the rtl bench's unreachable REXT must end TERM at its end code.
- PRESET loads post from POST and raises train_done.
- REG: tcode, dcc_code and post follow their registers; swap, rep_en and cmp_clk stay low;
  train_done is 1. Leaving REG returns to RESET with the codes kept: training starts at the next
  go.
- TCYC counts the cycles in TERM, DCC and PRESET: the write of go lands on one clk125 edge, the
  sequencer takes go on the next, and TCYC counts each edge after that up to the one that
  raises train_done, so it reads one less than the clk125 edges after the write's edge up to
  train_done's. The rtl bench counts those edges itself and holds TCYC within 2 of its count in
  every scenario that trains; training_us = TCYC x 8 ns.

### Data path and idle (ctrl_top.sv, prbs.sv, gear32to16.sv)

- CTRL.src picks the mission word, PRBS7 or PRBS31. A change of src reseeds the PRBS and the new
  source goes out from the next word.
- prbs: PRBS7 b[n] = b[n-6] ^ b[n-7], PRBS31 b[n] = b[n-28] ^ b[n-31], 32 bits a clk125 cycle;
  word[i] = b[n+i], bit 0 to the line first. Seed bit 0 is the oldest bit of the history that
  starts the sequence (the lane bench's convention): PRBS7 b[-7..-1] = seed[0..6], PRBS31
  b[-31..-1] = seed[0..30]. A seed with its used bits all zero would lock the sequence at zero
  and is replaced by all ones. The first word after a load is b[0..31].
- gear32to16: the tree sends d16[0] first (tree16to2: d0, d1, ..., d15), so d16 = word[15:0] on
  the clk250 edge after the word is taken, then word[31:16] on the next (the next clk125 edge).
  The clk125 side toggles tog with each word; the clk250 side sends the low half when tog differs
  from its copy of it one clk250 cycle old, the high half when they agree, so the order holds
  from whatever cycles the two resets are released in. The clk125 to clk250 crossing is a
  half-period (4 ns) path; hold holds on the coincident edge since clk125 is divided from clk250
  and comes later.
- Idle (CTRL.idle, set at reset): the idle output tells the analog side (predriver tails off,
  common mode held) and the data path holds its last state: every bit repeats the last bit
  sent, and the PRBS stops where it was and resumes from there.
- prbs_check (the rtl bench's): self-synchronising, each bit predicted from the 31 received
  before it, d[0] first; it counts once 32 bits are in, and a single wrong bit counts 3 times
  (itself and the two taps that read it).

## Logic's build (flow/)

ctrl_top goes through the stock OpenROAD flow ($FLOW_HOME, platform sky130hd) by flow/run.sh
(`make flow`, and the signoff bench `flow` in CI): flow/config.mk sets the design, its
SystemVerilog (rtl/ without the bench's prbs_check, read by Yosys's read_slang), the SDC and
the corners; flow/report.tcl, flow/magic_drc.tcl, flow/magic_ext.tcl and flow/lvs.tcl check
the result; flow/figures.py prints the bench's figures and fails on a missing or unparsed
report.

- Corners: CORNERS = slow fast, the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty (both
  outside the lane's 1.71-1.89 V, so pessimistic); the flow repairs setup and hold at both, with
  5 % derates early and late (in the SDC) and 50 ps of setup and hold margin
  (SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN). Synthesis maps to the typical Liberty.
- Clocks (flow/ctrl_top.sdc): clk250 4 ns and clk125 8 ns on their ports, related; clk125's
  source latency is the divider's clk250-to-clk125 delay as the tree bench prints it
  (clk125_dly, 123.3 ps at ff_cold to 223.1 ps at ss_hot; tree bench at the four corners in the
  CI run of commit 6d14a0e, schematic, 32 ns each). 50 ps of clock uncertainty. The clock ports are
  driven as cmos_div2's output buffers drive them (inv_4's strength).
- Ports: the word and the register bus (in) and rdata (out) have half a clk125 period each
  outside, counted from the mean arrival of the built clk125 tree at ctrl_top's registers (the
  switch's logic runs on the same clk125), by signoff's sdc.tcl (`at_mean_arrival`); the SDC is
  read again after the tree is built (flow/post_cts.tcl: the flow's own repair after the tree is
  replaced by one that first reads the SDC again). d16 is timed against clk250 at the port,
  which is the edge tree16to2's first stage takes it on: 200 ps of setup (cmos_ddrmux at ss) and
  60 ps before the edge for hold, so ctrl_top's clock-tree delay is spent from d16's budget.
  rst_n, term_hi and dcc_hi are asynchronous (cut at their synchronisers' first flop); the
  codes, controls, train_done and train_err are quasi-static and cut; cmp_clk is the
  comparators' clock, whose decisions come back through sync2.
- Port buffers: buf_2 on every port (BUFFER_PORTS_ARGS; the flow's default picks
  clkdlybuf4s50_1). The routed netlist drives all 16 d16 bits through buf_2, and the lane and
  tree benches drive the tree's d inputs through that cell.
- Cells: the kit's list of cells whose layout fails its own DRC
  (libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells) is never placed (docs/failures.md:
  a2111oi_0 failed Magic's licon.8a twice in the first build).
- Checks: DRC is the kit's full deck in Magic (drc(full)) on the flow's GDS; LVS is netgen
  (sky130A setup) between Magic's extraction of that GDS (devices and connectivity, no
  parasitics) and the flow's netlist with its supplies, the cells from the kit's SPICE;
  antenna is OpenROAD's check_antennas on the final routing (violating pins). Timing is
  OpenSTA on the final database with the flow's OpenRCX parasitics (one extraction, at both
  corners). The flow's own `make lvs` is not used (it fails as installed).
- Result (flow bench, CI run of commit 6d14a0e, routed layout): 1,734 standard cells (fill,
  tap and decap aside), 17,700 um2 of cells in a 198.4 x 198.4 um die (46.8 % of the core);
  setup slack 0.251 ns at slow (addr, half a clk125 period after the edge, through the
  read's address decode into rdata's flops; the clk125-to-clk250 crossing in gear32to16, tog
  through the half-select into d16's flops, has 0.301 ns) and 2.565 ns at fast; hold slack
  0.253 / 0.060 ns (the fast corner's worst: a register write from wdata); Magic DRC 0, netgen
  circuits match uniquely, 0 antenna violations. The stock flow took 343 s of the bench's wall
  time on 2 cores, its checks 34 s.

## ngspice runs

- Every script that starts ngspice puts the kit's spinit in its run folder as .spiceinit
  (ngbehavior=hsa, as signoff's deck runs take it; benches/blocks/header.py spiceinit) and fails
  when the log lacks the compatibility mode.
- The lane runs with xtrtol = 7 and a 10 ps step ceiling (the convergence run in
  docs/failures.md).

## Wire loads

Until a level is drawn, each net between leaves in a level file carries a lumped capacitor to
vss as its wire load, named `CW_<net>`: 5 fF for a net inside a cell group, 20 fF for a net
between blocks, 50 fF for the clock spine and the predriver-to-driver nets. The drawn block
txmux (below) brings its own wiring from its extraction; txfinal keeps 25 fF a side of clock
spine from txmux out to its seven latches (50 fF stood for the whole spine before).

## The drawn block txmux

txmux (lane/txmux.sp) is txfinal's local clock buffer (cml_buf) and its two final fbMCML muxes,
main and post: the one block the specification asks drawn. layout/txmux.tcl draws it in Magic
(`make layout`, build/layout/txmux.gds, never committed; docs/txmux_layout.png by
`make layout-plot`). signoff/caimux.toml gives the lane, muxmm, model and dcc benches its
extraction (capacitance only); signoff/txmux.toml judges the block alone (bench muxout).

Floorplan, 84.6 x 42.4 um inside its guard ring (signoff's txmux.area_um2 counts the implants
around it):
- Three columns, main mux | cml_buf | post mux, each mux the mirror of the other about the
  buffer's axis, so ckm_p and ckm_n run the same length to both muxes and to both sides of each
  clock pair. The buffer's drains run out on metal2 to a gap on each side; in each gap ckm_p and
  ckm_n go down side by side on metal3 to that mux's clock-pair buses.
- Each column stacks from the vss rail up: tail row(s), the switching pair(s), the loads, and in
  the muxes the feedback PMOS (MF) in one n-well under the vdd rail. Tails and loads sit next to
  their pairs; the outputs leave at the top edge towards the predrivers, ck_p/ck_n come in at
  the bottom on the axis, ckm leaves at the bottom of the left gap towards the latches, the
  data inputs at the muxes' outer edges.
- Matching: every pair is two units a side in ABBA order between dummies (the clock pairs
  4 fingers of 3 um, the data pairs 4 of 2.5 um, the buffer's pair 8 of 5 um); the dummies'
  gate, source and drain sit on one metal1 plate at vss (vdd for the PMOS). Each tail row has
  dummies at its ends. Each load pair is one generator cell of two res_high_po bodies.
- Wiring: device terminals are the generator's metal1 stripes, every horizontal bus metal2,
  every vertical run metal3.
- Rails on metal2, 3 um wide: the block's 5 mA (3 mA buffer, 1 mA a mux) is 1.7 mA/um at most
  against 2.8 mA/um for metal2 (average, 90 C, the kit's tech LEF). Runs that carry DC (tails,
  sources, loads, supplies) are 0.8 um of metal3 with two via2 cuts side by side (four on a
  rail or a resistor head): the buffer's two vss runs carry 1.5 mA each (1.9 mA/um against
  6.8 for metal3; four cuts at the rail), every other run 0.75 mA or less, under 0.48 mA a
  cut. Source and drain stripes
  take two via1 cuts where their buses leave room (the buffer's pair: 0.375 mA average a drain
  stripe against 0.29 mA a cut); the data pairs, with 0.125 mA a stripe, one. These limits are
  the kit's at 90 C; ss_hot runs at 105 C.
- Taps: a ptap guard ring (vss) round the block, a tap band down each gap and one across the
  buffer between its pair and its loads, so that every n-diffusion is within 15 um of a tap
  (LU.2); an ntap band in each MF n-well to vdd.
- Balance is a row of its own (txmux_ckm_skew in signoff/txmux.toml): ckm_p's against ckm_n's
  mid-level crossing at the mux clock pins, within 1 ps; docs/failures.md says why (the
  block's vmin barely moves with the spine's capacitance).

## Corners and runs

tt (1.80 V, 27 C), ss_hot (1.71 V, 105 C, res and cap high), ss_cold (1.71 V, -40 C, res and cap
high), ff_cold (1.89 V, -40 C, res and cap low). `benches/blocks/run.sh DECK CORNER` runs a block
bench (one ngspice thread, its own folder under build/blocks/); the lane benches run under
signoff (`signoff sim signoff/caimux.toml BENCH --corner tt`).

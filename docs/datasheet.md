# Caimux datasheet: 4 Gb/s NRZ current-mode transmitter slice, SKY130, 1.8 V

## What it is

Caimux is one transmit lane for the ports of a network-switch ASIC that drive a retimer by the
front-panel cages. It takes a 32-bit word at 125 MHz and sends it at 4 Gb/s NRZ on a 100 ohm
differential pad pair, through the switch package and about 50 cm of FR4 stripline (14 dB of
loss at 2 GHz specified, 200 fF of pad and ESD at each end) into a receiver of 50 ohm a side.
It runs from one 1.8 V supply (+-5 %) from -40 to 105 C. The half-rate clock, 2 GHz, comes in
from outside; where it runs (the first divide-by-two, the retiming latches before the final
muxes and the two final 2:1 muxes) the circuits are feedback MOS current-mode logic (feedback
MCML: a small feedback PMOS, drawn longer than the pair, across each load trades DC gain for
bandwidth and tolerates threshold mismatch); every slower stage is CMOS. The output
is a two-tap current-mode driver (16 mA tail, post-cursor de-emphasis in 29 codes) with
segmented res_high_po termination calibrated against an external resistor, and the 2 GHz clock
has a duty-cycle corrector.

The IP is two macros: **caimux_lane** (lane/caimux_lane.sp, transistors: clock buffer with duty
trim, dividers, 16:2 CMOS tree, final muxes, output stage, calibration comparators) and
**ctrl_top** (rtl/ctrl_top.sv, synthesisable SystemVerilog on the lane's 125 and 250 MHz clocks:
registers, training sequencer, PRBS7/31, electrical idle, 32:16 gearbox). Of the lane, the block
txmux (the two final muxes and their local clock buffer) is drawn in Magic and simulated from
its extraction; the other blocks are schematics with lumped wire loads (docs/design.md, "Wire
loads"). ctrl_top is built by the stock OpenROAD flow on sky130hd.

```
 word[31:0] @125M --> ctrl_top --d16[15:0] @250M--> caimux_lane: tree16to2 (16:2 CMOS)
   --> txfinal (cmos2cml, fbMCML flip-flops, main and post muxes: txmux) --> predrivers
   --> drv_out (80 x 0.2 mA, post 0-28) + term_seg (tcode) + pad_esd --> txp, txn
 ck2g_p/n 2 GHz --> ckbuf_dcc (dcc_code) --> txfinal; --> ck_swap (select tied) --> fbdiv2 (/2)
   --> tree's dividers --> clk250, clk125 (to ctrl_top)
 term_rep vs REXT --> strongarm --> term_hi;  dcc_rc at the mux clock --> strongarm --> dcc_hi
```

## Pins

### caimux_lane (lane/caimux_lane.sp)

Codes are spelled out bit by bit in the netlist, LSB first (tcode0..tcode4).

| pin | dir | clock / domain | level | function |
|---|---|---|---|---|
| ck2g_p, ck2g_n | in | 2 GHz | CML, differential | half-rate clock into ckbuf_dcc; the benches drive it at 45 % or 55 % duty, vdd - 0.55 V to vdd - 0.05 V a side through 50 ohm a side |
| ibias | in | DC | analog current | 100 uA into bias_mirror, which biases every tail. The source's output impedance: 1 Mohm or more (the pin sits at 0.64-0.71 V, so 1 Mohm takes 0.7 % of the current). Over 1-100 Mohm drv_out's tail stays within 15.2-16.8 mA at the four corners (row drv_tail, tail bench; the figures in the tables below) |
| d0..d15 | in | clk250 | CMOS 1.8 V | the word from ctrl_top's d16, d0 sent first; the tree takes it on the clk250 rising edge after the one that launched it |
| clk250, clk125 | out | divided from ck2g | CMOS 1.8 V | the logic's clocks from the lane's divider chain (fbdiv2 halves 2 GHz to 1 GHz; CMOS halvings give 500, 250 and 125 MHz), one source at a fixed phase; the dividers start from any state and have no reset |
| tcode0..4 | in | static | CMOS 1.8 V | termination code 0-31: a higher code adds legs and lowers R(pad) |
| dcc_code0..6 | in | static | CMOS 1.8 V | duty code -64..63, two's complement; positive raises the duty at the muxes |
| post0..4 | in | static | CMOS 1.8 V | post-cursor units 0-28 of the 80 (de-emphasis) |
| idle | in | static | CMOS 1.8 V | electrical idle (Modes) |
| swap | in | clk125 | CMOS 1.8 V | exchanges both comparators' inputs and term_rep's two sinks |
| rep_en | in | clk125 | CMOS 1.8 V | turns term_rep's sinks on (TERM only) |
| cmp_clk | in | clk125 | CMOS 1.8 V | clocks both StrongARM comparators: one rising edge, one decision |
| term_hi | out | held from one cmp_clk rise to the next | CMOS 1.8 V | termination decision: 1 (swap 0) when the replica reads above REXT (tcode must rise) |
| dcc_hi | out | held from one cmp_clk rise to the next | CMOS 1.8 V | duty decision: 1 (swap 0) when the duty at the mux clock pins is above 50 % |
| rext | analog | - | - | REXT, 400 ohm (8 x 50 ohm) from this pin to vdd, off chip; term_rep is a 1/8 copy of term_seg |
| txp, txn | out | 4 Gb/s | CML, 100 ohm differential | the pads: 16 mA steered between them, 50 ohm a side to vdd after calibration, 200 fF of pad and ESD each; a 1 in the word drives txp above txn; design swing 0.4 V a side at the near end, matched |
| vdd, vss | supply | - | 1.8 V +-5 % | one supply for the lane |

caimux_lane has no edge_sel pin: ck_swap's select is tied high inside it (edge_sel = 1), the one
capture phase with margin at every corner (docs/design.md, "Clock phases and edge_sel").

### ctrl_top (rtl/ctrl_top.sv)

Every output is a flop output, or a constant (edge_sel): nothing runs combinationally from an
input to an output. All ports are CMOS at the standard cells' supply (sky130_fd_sc_hd).

| port | dir | clock / domain | function |
|---|---|---|---|
| clk125 | in | - | word, register bus and sequencer clock: the lane's clk125 |
| clk250 | in | - | d16's clock: the lane's clk250 |
| rst_n | in | asynchronous | active low; sets every flop at once, released through two flops into each clock domain |
| word[31:0] | in | clk125 | mission word, taken at each rising clk125 edge; bit 0 goes to the line first |
| addr[3:0], wdata[15:0], we | in | clk125 | register bus: a write takes effect at the rising clk125 edge with we high |
| rdata[15:0] | out | clk125 | registered read: the register at addr returns on the clk125 edge after addr (Registers) |
| term_hi, dcc_hi | in | asynchronous | the lane's comparator decisions, through two-flop synchronisers |
| d16[15:0] | out | clk250 | to the lane's d0..d15: word[15:0] on the clk250 edge after the word is taken, word[31:16] on the next |
| tcode[4:0], dcc_code[6:0], post[4:0], pre[3:0] | out | clk125, static while used | codes to the lane |
| idle | out | clk125 | CTRL.idle to the lane |
| swap, rep_en, cmp_clk | out | clk125 | calibration controls to the lane (low outside training) |
| edge_sel | out | constant | tied to 1; the lane has no pin for it (ck_swap's select is tied inside) |
| train_done | out | clk125 | 1 once PRESET has loaded post and pre, and in register mode |
| train_err[1:0] | out | clk125 | [0] TERM ended in error, [1] DCC ended in error (Training) |

Interface timing, as the flow builds and times ctrl_top (flow/ctrl_top.sdc; slack in the logic's
build table below): the word and the register bus must be valid from 4 ns after a rising clk125
edge (as it reaches ctrl_top's registers: the mean arrival of its clock tree) until the next,
and rdata is valid within 4 ns of that edge; clk125 follows clk250 by the divider's delay
(123-224 ps; tree bench, schematic, CI run of commit 6d14a0e); d16 settles at least 200 ps before the next clk250 edge at the lane's
tree and changes no earlier than 60 ps before it; rst_n, term_hi and dcc_hi are asynchronous;
the codes and controls are static while the lane uses them. Every port but the two clocks has a
buf_2 port buffer (the clocks enter the clock tree).

## Modes

CTRL (address 0x0) holds the mode. One write sets go, reg_mode, idle and src together, so a
write that starts training writes the other fields as they are to stay (0x0005: go, idle kept).

| mode | set by | what the lane does |
|---|---|---|
| electrical idle | CTRL.idle = 1 (its reset value) | the predrivers' tails switch off and both gates of each drv_out pair go high: each pad carries 8 mA, the differential output is zero and the common mode stays where it is when active (rows idle_diff, idle_cm). The logic holds the line at the last bit sent and a running PRBS stops where it is, to resume from there. Leaving idle, the predrivers' tail gates recharge from bias_mirror: the pads reach 99 % of their active swing 24-45 ns after idle falls (45 ns at ss_cold; benches/blocks/outstage.sp, schematic), so data sent in the first 45 ns after idle is not to be relied on |
| mission | CTRL.src = 0 or 3, idle = 0 | word[31:0] every clk125 cycle, bit 0 first |
| PRBS7 | CTRL.src = 1 | b[n] = b[n-6] xor b[n-7], 32 bits a clk125 cycle; seed SEEDL[6:0], seed bit 0 the oldest bit of the starting history |
| PRBS31 | CTRL.src = 2 | b[n] = b[n-28] xor b[n-31]; seed {SEEDH[14:0], SEEDL}; a seed whose used bits are all zero is replaced by all ones; a change of src reseeds, and the new source goes out from the next word |
| training | CTRL.go = 1 (a strobe) | TERM, DCC, PRESET (Training); ignored while TERM or DCC runs |
| register mode | CTRL.reg_mode = 1 | tcode, dcc_code, post and pre follow TCODE, DCODE, POST and PRE, with no training; swap, rep_en and cmp_clk stay low, so the calibration blocks draw nothing; train_done reads 1. Leaving it keeps the codes; training starts at the next go |

Bring-up as the logic's bench runs it: release rst_n (the lane idles); write POST and PRE with
the preset (the model's best for the specified channel is in its corner tables below; PRE 0
first when the new POST would exceed 40 less the PRE now stored: a write is clamped against the
other tap as it stands), WAIT and TMO
if not at their reset values; write CTRL = 0x0005; wait for train_done (STATUS[0]); read
train_err (STATUS[2:1]) and the codes (CODES); write CTRL with idle = 0 and the source.

## Registers (rtl/regs.sv)

addr[3:0], 16-bit data, on clk125. rdata is registered: it is the register at addr as it stood
just before a rising clk125 edge, held from that edge to the next, so a read returns on the
clk125 edge after addr (one read an edge, back to back); a read on the edge that writes the
register returns the old value. rdata is 0 in reset. Unlisted addresses read 0 and ignore
writes; unlisted bits read 0.

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] | 0 | go: write 1 to start training (a one-cycle strobe, reads 0) |
| | | | [1] | 0 | reg_mode: register mode |
| | | | [2] | 1 | idle: electrical idle |
| | | | [4:3] | 0 | src: 0 mission word, 1 PRBS7, 2 PRBS31, 3 mission word |
| | | | [5] | 1 | edge_sel: fixed; reads 1, writes ignored |
| 0x1 | TCODE | rw | [4:0] | 16 | termination code for register mode |
| 0x2 | DCODE | rw | [6:0] | 0 | duty code for register mode, two's complement |
| 0x3 | POST | rw | [4:0] | 0 | post-cursor code; a write stores min(wdata, 28, 40 - PRE): above 28 (to 0xFFFF) 28, and pre + post never above 40 |
| 0x4 | WAIT | rw | [7:0] | 64 | DCC wait W: the comparison comes W + 1 cycles after the code is applied |
| | | | [11:8] | 6 | TERM wait, the same way |
| 0x5 | TMO | rw | [7:0] | 255 | phase time-out in units of 16 clk125 cycles (0: time-out in the phase's first cycle) |
| 0x6 | SEEDL | rw | [15:0] | 0xFFFF | PRBS seed bits 15:0 (PRBS7 uses bits 6:0) |
| 0x7 | SEEDH | rw | [14:0] | 0x7FFF | PRBS seed bits 30:16 |
| 0x8 | STATUS | ro | [0] | 0 | train_done |
| | | | [2:1] | 0 | train_err: [1] TERM ended in error, [2] DCC ended in error |
| | | | [5:3] | 0 | sequencer state: 0 RESET, 1 TERM, 2 DCC, 3 PRESET, 4 DONE, 5 REG |
| | | | [6] [7] | 0 | TERM ended at an end code / by time-out |
| | | | [8] [9] | 0 | DCC ended at an end code / by time-out |
| 0x9 | CODES | ro | [4:0] [14:8] | 16, 0 | tcode and dcc_code as driven |
| 0xA | TTRIP | ro | [4:0] [12:8] | 0 | TERM trip code of the straight run and of the swapped run |
| 0xB | DTRIP | ro | [6:0] [14:8] | 0 | DCC trip code of the straight run and of the swapped run (two's complement) |
| 0xC | TCYC | ro | [15:0] | 0 | training cycles (Training); saturates at 0xFFFF |
| 0xD | PRE | rw | [3:0] | 0 | pre-cursor code; a write stores min(wdata, 15, 40 - POST): above 15 (to 0xFFFF) 15, and pre + post never above 40 (main keeps at least 40 of drv_out's 80 units) |

## Training (rtl/train.sv)

RESET --go--> TERM --> DCC --> PRESET --> DONE --go--> TERM ...; reg_mode = 1 goes to REG from
any state. Each comparison is a step: the code is applied, the step waits WAIT + 1 cycles,
cmp_clk is high for one cycle (the comparators decide on its rising edge) and the decision is
read through the synchroniser three cycles later: a step is WAIT + 4 clk125 cycles. Each search
runs with swap = 0 and again with swap = 1 (the decision inverted) and keeps the mean of the two
trip codes, so the comparator's offset (and in TERM the replica sinks' mismatch) cancels.

| phase | compares | search | step at reset values | error bit (train_err) |
|---|---|---|---|---|
| TERM | term_rep at tcode (rep_en on) against REXT | from tcode 16, one code a step in the direction of the first decision until the decision flips; trip = the code on the low-resistance side; mean rounded down | 6 + 4 = 10 cycles (80 ns); cmp_clk at most 12.5 MHz | [0]: tcode reached 0 or 31 with no flip (STATUS[6]), or time-out (STATUS[7]) |
| DCC | dcc_rc's two outputs at the mux clock pins (the duty the muxes see) | binary, 7 steps over dcc_code -64..63; a run's result is the highest code judged at or below 50 %; mean rounded up | 64 + 4 = 68 cycles (544 ns): 520 ns of wait, at least 5 slow time constants of dcc_rc; the phase is 14 steps, 952 cycles | [1]: seven decisions alike, the end code -64 or 63 kept (STATUS[8]), or time-out (STATUS[9]) |
| PRESET | - | post <- POST, pre <- PRE, train_done <- 1 | 1 cycle | - |

- Time-outs: each phase ends after TMO x 16 clk125 cycles (4080 cycles, 32.64 us, at the reset
  value). A phase that ends at an end code or by time-out sets its error bit, keeps its last
  code and goes on to the next phase; rep_en is off after TERM. Codes saturate at their ends and
  never wrap. train_done rises after PRESET whether or not an error bit is set: read train_err.
- TCYC counts the clk125 cycles spent in TERM, DCC and PRESET, from the cycle after the one that
  took go to the one that raises train_done: training time = TCYC x 8 ns. The logic's bench
  holds TCYC within 2 of its own count of clk125 edges in every scenario that trains.
- At ss_hot, dcc_code's end codes stop the clock at the mux clock pins, and with it the
  dividers the logic runs on (signoff/pending, budget.idac_dcc_ends): a DCC run that walks to an
  end code can stop the sequencer. The codes the logic found in the model at every corner stay 31
  or more from either end (the model's corner tables below).

## How the tables were made

One CI run (`make test`: signoff/caimux.toml and signoff/txmux.toml) gives every figure below;
tools/datasheet.py writes them from its run folders. Each bench that needs a code runs the logic
(ctrl_top on Icarus) on the model's plant of its corner first and takes the code it found: the
lane runs in register mode with tcode, dcc_code and post from that training; deemph, idle, rl
and termcal run at the logic's tcode. The lane bench sends PRBS7 from a source that stands in for
ctrl_top's d16 flops (each bit through the kit's sky130_fd_sc_hd__inv_1, clocked by the lane's
own clk250), with the 2 GHz clock at 45 % duty through 50 ohm a side and ibias through 1 Mohm,
through the channel's ladder into 200 fF and 50 ohm a side at the far end. Source "txmux
extracted": the bench simulated the drawn block from its Magic extraction (capacitance only).

<!-- datasheet tables: generated by tools/datasheet.py from the run named below -->

Generated by tools/datasheet.py from the CI run of commit dc00939: signoff/caimux.toml's verdict PASS (every row passed; planted faults 8 of 8 caught). Every figure below is that run's.

### Corners

| corner | process | vdd (V) | temperature (C) | res | cap |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | typical |
| ss_hot | ss | 1.71 | 105 | high | high |
| ss_cold | ss | 1.71 | -40 | high | high |
| ff_cold | ff | 1.89 | -40 | low | low |

Corners (signoff/caimux.limits.toml): 1.8 V +-5 %, -40 to 105 C. The slow corner is taken hot and cold: hot is the slowest for bandwidth, cold has the highest thresholds and so the least MCML headroom. res_high_po has a positive temperature coefficient, so res high at 105 C and res low at -40 C are its two extremes.

### Electrical characteristics (the specification's rows, signoff/caimux.limits.toml)

| parameter | row | limit | tt | ss_hot | ss_cold | ff_cold | source | PRBS7 bits | state |
|---|---|---|---|---|---|---|---|---|---|
| PRBS7 errors at the far-end pad, 4 Gb/s, typical | prbs7_errors_tt | <= 0 errors | 0 | - | - | - | schematic, wire loads; txmux extracted | 200 | met |
| PRBS7 errors at the far-end pad, 4 Gb/s, every corner, final muxes extracted | prbs7_errors | <= 0 errors | 0 | 0 | 0 | 0 | schematic, wire loads; txmux extracted | 200 | met |
| PRBS7 bits compared at the far-end pad | prbs7_bits | >= 127 bits | 200 | 200 | 200 | 200 | schematic, wire loads; txmux extracted | 200 | met |
| far-end differential eye height at the best preset, slow corners | eye_height_slow | >= 70 mV | - | 171.8 | 174.9 | - | schematic, wire loads; txmux extracted | 200 | met |
| far-end differential eye width at the best preset, slow corners | eye_width_slow | >= 0.45 UI | - | 0.88 | 0.88 | - | schematic, wire loads; txmux extracted | 200 | met |
| statistical model's eye height against the transistor lane's, same pattern and preset | model_agreement | <= 20 % | 4.458 | 4.379 | 2.232 | 2.769 | model against the schematic lane; txmux extracted | 200 | met |
| single-ended output impedance after calibration, each pad and data state | zout_low | >= 45 ohm | 49.18, 49.46 | 49.29, 49.76 | 49.86, 49.82 | 48.95, 49.2 | schematic | - | met |
| single-ended output impedance after calibration, each pad and data state | zout_high | <= 55 ohm | 49.18, 49.46 | 49.29, 49.76 | 49.86, 49.82 | 48.95, 49.2 | schematic | - | met |
| differential return loss, 100 MHz to 2 GHz, pad included, schematic with wire loads | return_loss | >= 10 dB | 16.3 | 16.62 | 16.49 | 16.04 | schematic, wire loads | - | met |
| largest post-cursor de-emphasis | deemph_range | >= 9 dB | 10.35, 10.35 | 10.33, 10.33 | 10.35, 10.35 | 10.34, 10.34 | schematic | - | met |
| de-emphasis of the lowest post-cursor code (post tap off) | deemph_zero | <= 0.1 dB | 0.008735, 0.008651 | 0.04943, 0.04892 | 0.01506, 0.01476 | -0.00727, -0.007333 | schematic | - | met |
| largest step between neighbouring post-cursor codes | deemph_step | <= 1.0 dB | 0.6663, 0.6665 | 0.6467, 0.6463 | 0.6675, 0.6672 | 0.6773, 0.6774 | schematic | - | met |
| smallest step between neighbouring post-cursor codes: every code raises the de-emphasis | deemph_monotonic | >= 0.1 dB | 0.2139, 0.2139 | 0.2232, 0.2233 | 0.2201, 0.2202 | 0.2102, 0.2103 | schematic | - | met |
| differential output in electrical idle | idle_diff | <= 20 mV | 0 | 0 | 0 | 0 | schematic | - | met |
| output common-mode shift between active and electrical idle | idle_cm | <= 100 mV | 4.118, 4.18 | 7.31, 7.458 | 4.704, 4.778 | 2.84, 2.881 | schematic | - | met |
| 2 GHz clock duty-cycle error at the final muxes after correction, from 45 % and 55 % inputs | dcc_error | <= 1.5 % | 0.0027 (duty_in=45); 0.1234 (duty_in=55) | 0.2773 (duty_in=45); 0.4825 (duty_in=55) | 0.0442 (duty_in=45); 0.2143 (duty_in=55) | 0.0696 (duty_in=45); 0.0125 (duty_in=55) | schematic; txmux extracted | - | met |
| final-mux minimum differential output over the fixed-seed mismatch run, before any trim | mux_vmin | >= 250 mV | - | 357.2 (sample 47, worst of 50) | 370 (sample 47, worst of 50) | - | schematic; txmux extracted | - | met |
| model vertical opening at BER 1e-12 and 0.5 UI (2 ps RMS RJ, measured duty residual, 1 mV RMS noise) | model_vopen | >= 50 mV | 149.3 | 145.2 | 145.7 | 154.1 | model (schematic blocks, channel network); txmux extracted | - | met |
| channel differential insertion loss at 2 GHz, pads excluded | channel_loss | >= 13.9, <= 14.5 dB | 14.14 | - | - | - | ladder vs scikit-rf network | - | met |
| SPICE ladder's pulse response against the FFT of its scikit-rf S21, largest error over the pulse peak | channel_pulse | <= 5 % | 0.5675 | - | - | - | ladder vs scikit-rf network | - | met |
| failed checks in the SystemVerilog bench | rtl_failures | <= 0 failures | 0 | - | - | - | RTL on Icarus, loop plant | - | met |
| scenarios run by the SystemVerilog bench | rtl_tests | >= 8 tests | 23 | - | - | - | RTL on Icarus, loop plant | - | met |
| worst setup slack of the placed and routed logic over the flow's slow and fast corners | flow_setup | >= 0 ns | 0.2515 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| worst hold slack of the placed and routed logic over the flow's slow and fast corners | flow_hold | >= 0 ns | 0.0598 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| DRC errors in the logic's GDS | flow_drc | <= 0 errors | 0 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| LVS mismatches of the logic's GDS against its netlist | flow_lvs | <= 0 errors | 0 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| antenna violations in the logic's routing | flow_antenna | <= 0 violations | 0 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| lane energy per bit, transistors, PRBS7 at the best preset | energy | <= 35 pJ/bit | 23.15 | - | - | - | schematic, wire loads; txmux extracted | 200 | met (stretch) |
| training time (termination, duty-cycle loop, preset) in the model | training_time | <= 20 us | 7.944 | - | - | - | model (schematic blocks, channel network); txmux extracted | - | met (stretch) |

A value in brackets names the setting or mismatch sample it was read at; two values at a corner are the bench's two readings there (zout: each pad and data state). '-' in a corner's column: the row is not taken at that corner. A row whose bench runs once (channel, rtl, flow) or sets its own corner (div_start_crossed) stands under tt, as the limits file writes it. PRBS7 bits: the bits the transistor lane compared at each corner; '-' where the row's bench is not the lane.

### The project's own rows (signoff/caimux.toml)

| parameter | row | limit | tt | ss_hot | ss_cold | ff_cold | source | PRBS7 bits | state |
|---|---|---|---|---|---|---|---|---|---|
| drv_out's tail current (16 mA design, within 5 %), at both ends of the bias source's impedance range (1 Mohm and 100 Mohm) | drv_tail | >= 15.2, <= 16.8 mA | 16.09, 16.18 | 15.61, 15.7 | 15.47, 15.57 | 16.57, 16.67 | schematic | - | met |
| final-mux minimum differential output over the fixed-seed mismatch run at ss, 1.71 V, 105 C with res and cap low (a crossed corner), extracted txmux, before any trim | mux_vmin_crossed | >= 250 mV | - | 261 (sample 42, worst of 50) | - | - | schematic; txmux extracted | - | met |
| serialiser tree: bits out of the documented d0-first order (1 GHz clock and words through kit inverters, five known words) | tree_order | <= 0 errors | 0 | 0 | 0 | 0 | schematic | - | met |
| serialiser tree: ev/od valid window, 500 ps less the spread of the 20-80 % transition bands | tree_valid | >= 350 ps | 411.5 | 363.1 | 397 | 430.1 | schematic | - | met (stretch) |
| fbdiv2 at ss 1.71 V 105 C with res and cap low: error of its 1 GHz output against 1 GHz, worse of the two initial states | div_start_crossed | <= 0.5 % | 0.001 | - | - | - | schematic | - | met |

### Termination across temperature

termcal at each corner's process, supply and res/cap (schematic, the logic trained on the termination plant): R(pad) in ohm, the pad sinking the main current and the one not. Readings, not rows: zout_low and zout_high judge the code trained and run at the corner's own temperature.

| reading | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| code trained at the corner | 16 | 28 | 23 | 5 |
| R(pad) at it | 49.18 / 49.46 | 49.29 / 49.76 | 49.86 / 49.82 | 48.95 / 49.2 |
| code trained at -40 C / at 105 C | 14 / 18 | 23 / 28 | 23 / 28 | 5 / 8 |
| R(pad) at 105 C, code trained at -40 C | 51.84 / 52.54 | 52.26 / 52.83 | 52.26 / 52.83 | 49.08 / 50.83 |
| R(pad) at -40 C, code trained at 105 C | 47.03 / 47.07 | 46.97 / 46.91 | 46.97 / 46.91 | 46.76 / 46.97 |

### The model's corner tables

| corner | vertical opening at 1e-12, 0.5 UI (mV) | horizontal opening at 1e-12 (UI) | best post | tcode | dcc_code | edge_sel | duty at the mux clock pins (%) | duty residual (%) | training (us) | train_err | R(pad) at tcode (ohm) | PRBS7 eye, noise-free (mV) | lane ran at tcode, dcc_code, post | source |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 149.3 | 0.7 | 26 | 16 | 31 | 1 | 50.03 | +0.03 | 7.944 | 0 | 49.40 | 182.6 | 16, 31, 26 | model (schematic blocks, channel network); txmux extracted |
| ss_hot | 145.2 | 0.72 | 26 | 28 | 32 | 1 | 49.94 | -0.06 | 9.704 | 0 | 49.59 | 179.3 | 28, 32, 26 | model (schematic blocks, channel network); txmux extracted |
| ss_cold | 145.7 | 0.72 | 26 | 23 | 37 | 1 | 49.87 | -0.13 | 8.904 | 0 | 49.74 | 178.8 | 23, 37, 26 | model (schematic blocks, channel network); txmux extracted |
| ff_cold | 154.1 | 0.7 | 26 | 5 | 35 | 1 | 49.92 | -0.08 | 9.704 | 0 | 49.14 | 187.5 | 5, 35, 26 | model (schematic blocks, channel network); txmux extracted |

The duty is the model's at the logic's dcc_code from the 45 % bench clock; the residual is its distance from 50 %, which the opening takes as the even and odd UI's widths. The opening takes 2 ps RMS random jitter and 1 mV RMS noise.

Vertical opening at 1e-12 and 0.5 UI against the post-cursor code, at the logic's tcode and dcc_code (mV; the best preset in bold; below zero the eye is closed):

| post | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | -96.3 | -93.1 | -90.3 | -98.8 |
| 1 | -86.8 | -83.8 | -81.1 | -88.9 |
| 2 | -77.0 | -74.3 | -71.6 | -78.9 |
| 3 | -67.4 | -65.0 | -62.2 | -69.0 |
| 4 | -57.7 | -55.5 | -52.8 | -59.1 |
| 5 | -48.0 | -46.1 | -43.4 | -49.0 |
| 6 | -38.5 | -36.8 | -34.0 | -39.1 |
| 7 | -28.6 | -27.2 | -24.5 | -29.0 |
| 8 | -18.9 | -17.8 | -15.1 | -19.0 |
| 9 | -9.3 | -8.4 | -5.8 | -9.1 |
| 10 | 0.5 | 1.1 | 3.8 | 1.0 |
| 11 | 10.3 | 10.6 | 13.2 | 11.0 |
| 12 | 20.0 | 20.1 | 22.7 | 21.1 |
| 13 | 29.8 | 29.6 | 32.2 | 31.1 |
| 14 | 39.5 | 39.0 | 41.6 | 41.2 |
| 15 | 49.2 | 48.5 | 51.1 | 51.2 |
| 16 | 59.1 | 58.0 | 60.6 | 61.3 |
| 17 | 68.9 | 67.6 | 70.1 | 71.4 |
| 18 | 78.6 | 77.0 | 79.5 | 81.3 |
| 19 | 88.3 | 86.5 | 88.8 | 91.3 |
| 20 | 97.9 | 95.8 | 98.2 | 101.1 |
| 21 | 107.5 | 105.2 | 107.3 | 111.0 |
| 22 | 116.5 | 113.9 | 116.6 | 120.6 |
| 23 | 126.1 | 123.3 | 125.5 | 130.4 |
| 24 | 135.1 | 132.1 | 134.7 | 139.8 |
| 25 | 144.6 | 141.4 | 142.8 | 149.5 |
| 26 | **149.3** | **145.2** | **145.7** | **154.1** |
| 27 | 146.6 | 144.1 | 143.7 | 150.5 |
| 28 | 140.3 | 138.0 | 138.0 | 143.9 |

### Energy and training time

| quantity | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| energy per bit, PRBS7 at the best preset | <= 35 pJ/bit at tt (stretch) | 23.15 | 21.31 | 21.03 | 25.25 | schematic, wire loads; txmux extracted, 200 bits |
| lane supply current (mA) | - | 51.44 | 49.84 | 49.2 | 53.45 | schematic, wire loads; txmux extracted |
| training time, TERM + DCC + PRESET | <= 20 us at tt (stretch) | 7.944 | 9.704 | 8.904 | 9.704 | model (schematic blocks, channel network); txmux extracted: the logic on Icarus |

### The drawn block txmux

signoff/txmux.toml's verdict: PASS.

| check | status | reading |
|---|---|---|
| drc | pass | no violation |
| lvs | pass | 29 devices and 19 ports match |
| pex | pass | 570.6 fF and 0 resistors of wiring in build/signoff/txmux/netlists/txmux.spice |

The drawn block txmux alone (signoff run signoff/txmux.toml, same CI run; the rows on its extracted layout, bench muxout):

| row | limit | tt | ss_hot | ss_cold | ff_cold | netlist |
|---|---|---|---|---|---|---|
| txmux_vmin | >= 250 mV | 388.2 | 408.4 | 429.8 | 349.7 | layout |
| txmux_ckm_skew | >= -1, <= 1 ps | -0.228 | -0.19 | -0.252 | -0.2525 | layout |

txmux area 4560.7 um2, wiring capacitance 570.6 fF (signoff's txmux.area_um2 and txmux.wiring_fF, Magic's extraction of build/layout/txmux.gds).

### The logic's build (ctrl_top, sky130hd)

The stock OpenROAD flow on sky130hd, timed after routing at the kit's slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V) Liberty, both outside the lane's 1.71-1.89 V.

| quantity | value | unit | limit | row |
|---|---|---|---|---|
| worst setup slack, slow and fast corners | 0.2515 | ns | >= 0 | flow_setup |
| worst hold slack, slow and fast corners | 0.0598 | ns | >= 0 | flow_hold |
| DRC errors | 0 | errors | <= 0 | flow_drc |
| LVS mismatches | 0 | errors | <= 0 | flow_lvs |
| antenna violations | 0 | violations | <= 0 | flow_antenna |
| standard cells | 1734 | cells | - | - |
| cell area | 17699.5 | um2 | - | - |
| die area | 39366.5 | um2 | - | - |
| utilisation (cell area over core area) | 46.8 | % | - | - |
| setup slack, slow corner | 0.2515 | ns | - | - |
| setup slack, fast corner | 2.5649 | ns | - | - |
| hold slack, slow corner | 0.2532 | ns | - | - |
| hold slack, fast corner | 0.0598 | ns | - | - |
| die width | 198.41 | um | - | - |
| die height | 198.41 | um | - | - |

From caimux/spec/flow/tt/command.log (the flow bench's own report lines).

<!-- end of datasheet tables -->

## Reach: the model at tt on boards of 50 to 80 cm

Not from the CI run above and not a row: this table is from the reach run of this issue
(`make reach` at tt, which runs benches/blocks/reach.py; outside CI), made on the issue's
working tree with the model and the script that commit 7dde03a holds. Source: the model
(schematic blocks, txmux extracted) on the same stripline and package at four lengths: 50 cm
(channel/params.toml), 80 cm (channel/params_long.toml), and 65 and 70 cm (params.toml with only
the board's length changed, written into the run's own folder). One set of block runs at tt
serves every length, at the logic's codes there (tcode 16, dcc_code 31). The opening is at BER
1e-12 and 0.5 UI with 2 ps RMS random jitter, 1 mV RMS noise and the duty residual at the
logic's dcc_code; it is statistical, so no bits were simulated. Loss: the board's network at
2 GHz, pads excluded. Three taps: the best preset of the model's search (every legal (pre, post)
ranked by its peak-distortion opening, the best five and every two-tap preset scanned
statistically). Two taps: the best of the scanned presets with the pre-cursor tap off (pre 0).

| board | loss at 2 GHz (dB) | two taps: best (pre, post) | opening (mV) | three taps: best (pre, post) | opening (mV) |
|---|---|---|---|---|---|
| 50 cm | 14.20 | (0, 26) | 149.4 | (0, 26) | 149.4 |
| 65 cm | 18.30 | (0, 28) | 75.3 | (3, 28) | 89.7 |
| 70 cm | 19.67 | (0, 28) | 50.8 | (4, 28) | 73.3 |
| 80 cm | 22.41 | (0, 28) | 7.5 | (6, 28) | 48.4 |

At equal opening the pre-cursor tap adds about 2.6 dB of reach (design review R43). Three taps
open 48.4 mV at 80 cm (22.41 dB). Two taps open as much at about 70.6 cm (19.83 dB), by linear
interpolation between the 70 and 80 cm rows. That is 2.58 dB, or about 9 cm of this stripline.
From 65 cm up the best preset sits at post 28, the top of the post register, for two taps and
for three, so the post range is what bounds the two-tap reach.

## Plots

| plot | what | from |
|---|---|---|
| [channel_loss.png](channel_loss.png) | the channel's differential insertion loss: ngspice ladder against the scikit-rf network | channel bench, `python3 benches/channel.py --plot` |
| [eye_ss_hot_extracted.png](eye_ss_hot_extracted.png) | far-end eye at ss_hot, 200 bits of PRBS7, the logic's codes, post 27; txmux extracted | lane bench, CI run of commit 6d14a0e |
| [eye_ss_cold.png](eye_ss_cold.png) | far-end eye at ss_cold, 200 bits of PRBS7, the logic's codes, post 26; txmux extracted | lane bench, CI run of commit 6d14a0e |
| [model_scan_tt.png](model_scan_tt.png), [ss_hot](model_scan_ss_hot.png), [ss_cold](model_scan_ss_cold.png), [ff_cold](model_scan_ff_cold.png) | bathtub: the model's vertical opening at 1e-12 and the BER at the mid threshold against sampling phase, at the best preset and the logic's codes | model bench, CI run of commit 6d14a0e |
| [training_trace_tt.png](training_trace_tt.png) | the logic's training at tt: tcode, dcc_code and dcc_rc's output against time | model bench (ctrl_top on Icarus on the model's plant), CI run of commit 6d14a0e |
| [txmux_layout.png](txmux_layout.png) | the drawn block txmux, 84.6 x 42.4 um inside its guard ring | build/layout/txmux.gds, `make layout-plot` |
| [ctrl_top_layout.png](ctrl_top_layout.png) | the logic, ctrl_top, placed and routed, 198.4 x 198.4 um | the flow bench's GDS, CI run of commit 6d14a0e (`make flow-plot`'s script, layout/plot.py) |

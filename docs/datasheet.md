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
registers, training sequencer, PRBS7/31, electrical idle, 32:16 gearbox). Of the lane, two blocks are
drawn in Magic and simulated from their extraction (capacitance only): txmux (the three final
muxes and their local clock buffer) and txout (the output stage's driver drv_out, the
termination and the ESD diodes with the pad metal on each pad); the other blocks are schematics
with lumped wire loads (docs/design.md, "Wire loads"). ctrl_top is built by the stock OpenROAD flow on sky130hd.

```
 word[31:0] @125M --> ctrl_top --d16[15:0] @250M--> caimux_lane: tree16to2 (16:2 CMOS)
   --> txfinal (cmos2cml, fbMCML flip-flops, main and post muxes: txmux) --> predrivers
   --> drv_out (80 x 0.2 mA, post 0-28, pre 0-15) + term_seg (tcode) + pad_esd: txout --> txp, txn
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
| txp, txn | out | 4 Gb/s | CML, 100 ohm differential | the pads: 16 mA steered between them, 50 ohm a side to vdd after calibration, 200 fF +-10 % of pad, ESD and wiring each on the extraction at the output common mode (row txout_pad_cap); a 1 in the word drives txp above txn; design swing 0.4 V a side at the near end, matched |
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
other tap as it stands), WAIT and TMO if not at their reset values; write CTRL = 0x0005
(repeat it after the die temperature moves: Training); wait for train_done (STATUS[0]); read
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
- dcc_code holds the duty-cycle row (dcc_error) only near the die temperature at which it was
  trained. A code trained at -40 C and held while the die reaches 105 C misses the row at the
  fast corner. Training (go) is therefore repeated after the die temperature moves.
- No dcc_code stops the clock the logic runs on: the clock path's block bench
  (benches/blocks/ckpath_ends.sp, schematic, run by hand; design review R36) read ckm and clk125
  running at codes -64 and +63 from 45 % and 55 % clocks at tt, ss_hot, ss_cold and ff_cold, so
  a DCC run that walks to an end code keeps the sequencer's clocks and ends with its error bit.

## How the tables were made

One CI run (`make test`: signoff/caimux.toml and signoff/txmux.toml) gives every figure in the
generated tables below (the reach table after them is from `make reach`, outside CI);
tools/datasheet.py writes them from its run folders. Each bench that needs a code runs the logic
(ctrl_top on Icarus) on the model's plant of its corner first and takes the code it found: the
lane runs in register mode with tcode, dcc_code, pre and post from that training; deemph,
preshoot, idle, tail, rl and termcal run at the logic's tcode. The long board's lane (bench
lane_long, at tt) runs the same way through the long board's ladder (channel/ladder_long.sp),
after the logic's training on the model with the long board, at the three-tap preset found
there. The channel bench runs once, each board's ladder against its network. The lane bench
sends PRBS7 from a source that stands in for ctrl_top's d16 flops (each bit through the logic's
port buffer, the kit's sky130_fd_sc_hd__buf_2, clocked by the lane's own clk250), with the 2 GHz clock at 45 % duty through 50 ohm a side and ibias through 1 Mohm,
through the channel's ladder into 200 fF and 50 ohm a side at the far end. Source "txmux
extracted", "txout extracted": the bench simulated that drawn block from its Magic extraction
(capacitance only, each device's fingers joined).

<!-- datasheet tables: generated by tools/datasheet.py from the run named below -->

Generated by tools/datasheet.py from the CI run of commit 5c7a23c: signoff/caimux.toml's verdict PASS (every row passed; planted faults 8 of 8 caught). Every figure below is that run's.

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
| PRBS7 errors at the far-end pad, 4 Gb/s, typical | prbs7_errors_tt | <= 0 errors | 0 | - | - | - | schematic, wire loads; txmux and txout extracted | 200 | met |
| PRBS7 errors at the far-end pad, 4 Gb/s, every corner, final muxes extracted | prbs7_errors | <= 0 errors | 0 | 0 | 0 | 0 | schematic, wire loads; txmux and txout extracted | 200 | met |
| PRBS7 bits compared at the far-end pad | prbs7_bits | >= 127 bits | 200 | 200 | 200 | 200 | schematic, wire loads; txmux and txout extracted | 200 | met |
| far-end differential eye height at the best preset, slow corners | eye_height_slow | >= 70 mV | - | 171.6 | 176.9 | - | schematic, wire loads; txmux and txout extracted | 200 | met |
| far-end differential eye width at the best preset, slow corners | eye_width_slow | >= 0.45 UI | - | 0.89 | 0.89 | - | schematic, wire loads; txmux and txout extracted | 200 | met |
| statistical model's eye height against the transistor lane's, same pattern and preset | model_agreement | <= 20 % | 1.046 | 2.07 | 1.116 | 0.1837 | model against the schematic lane; txmux and txout extracted | 200 | met |
| single-ended output impedance after calibration, each pad and data state | zout_low | >= 45 ohm | 49.17, 49.46 | 49.27, 49.76 | 49.86, 49.82 | 48.94, 49.2 | schematic; txout extracted | - | met |
| single-ended output impedance after calibration, each pad and data state | zout_high | <= 55 ohm | 49.17, 49.46 | 49.27, 49.76 | 49.86, 49.82 | 48.94, 49.2 | schematic; txout extracted | - | met |
| differential return loss, 100 MHz to 2 GHz, pad included, schematic with wire loads | return_loss | >= 10 dB | 15.65 | 16.27 | 16.05 | 15.06 | schematic, wire loads; txout extracted | - | met |
| largest post-cursor de-emphasis | deemph_range | >= 9 dB | 10.33, 10.33 | 10.33, 10.32 | 10.31, 10.31 | 10.32, 10.32 | schematic; txout extracted | - | met |
| de-emphasis of the lowest post-cursor code (post tap off) | deemph_zero | <= 0.1 dB | -0.008519, -0.008625 | 0.03654, 0.036 | 0.00664, 0.006327 | -0.03019, -0.03025 | schematic; txout extracted | - | met |
| largest step between neighbouring post-cursor codes | deemph_step | <= 1.0 dB | 0.666, 0.6662 | 0.6466, 0.6462 | 0.6664, 0.6662 | 0.6766, 0.6767 | schematic; txout extracted | - | met |
| smallest step between neighbouring post-cursor codes: every code raises the de-emphasis | deemph_monotonic | >= 0.1 dB | 0.2085, 0.2085 | 0.2213, 0.2214 | 0.2142, 0.2143 | 0.1993, 0.1993 | schematic; txout extracted | - | met |
| differential output in electrical idle | idle_diff | <= 20 mV | 0 | 0 | 0 | 0 | schematic; txout extracted | - | met |
| output common-mode shift between active and electrical idle | idle_cm | <= 100 mV | 4.118, 4.18 | 7.31, 7.458 | 4.704, 4.778 | 2.84, 2.881 | schematic; txout extracted | - | met |
| 2 GHz clock duty-cycle error at the final muxes after correction, from 45 % and 55 % inputs | dcc_error | <= 1.5 % | 0.1883 (duty_in=45); 0.287 (duty_in=55) | 0.2063 (duty_in=45); 0.685 (duty_in=55) | 0.0625 (duty_in=45); 0.127 (duty_in=55) | 0.041 (duty_in=45); 0.1652 (duty_in=55) | schematic; txmux extracted | - | met |
| final-mux minimum differential output over the fixed-seed mismatch run, before any trim | mux_vmin | >= 250 mV | - | 413.9 (sample 47, worst of 50) | 396.1 (sample 47, worst of 50) | - | schematic; txmux extracted | - | met |
| model vertical opening at BER 1e-12 and 0.5 UI (2 ps RMS RJ, measured duty residual, 1 mV RMS noise) | model_vopen | >= 50 mV | 149.7 | 147.3 | 146.3 | 153.6 | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| channel differential insertion loss at 2 GHz, pads excluded | channel_loss | >= 13.9, <= 14.5 dB | 14.14 | - | - | - | ladder vs scikit-rf network | - | met |
| SPICE ladder's pulse response against the FFT of its scikit-rf S21, largest error over the pulse peak | channel_pulse | <= 5 % | 0.5675 | - | - | - | ladder vs scikit-rf network | - | met |
| failed checks in the SystemVerilog bench | rtl_failures | <= 0 failures | 0 | - | - | - | RTL on Icarus, loop plant | - | met |
| scenarios run by the SystemVerilog bench | rtl_tests | >= 8 tests | 27 | - | - | - | RTL on Icarus, loop plant | - | met |
| worst setup slack of the placed and routed logic over the flow's slow and fast corners | flow_setup | >= 0 ns | 0.1995 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| worst hold slack of the placed and routed logic over the flow's slow and fast corners | flow_hold | >= 0 ns | 0.0487 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| DRC errors in the logic's GDS | flow_drc | <= 0 errors | 0 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| LVS mismatches of the logic's GDS against its netlist | flow_lvs | <= 0 errors | 0 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| antenna violations in the logic's routing | flow_antenna | <= 0 violations | 0 | - | - | - | OpenROAD flow, sky130hd, routed | - | met |
| lane energy per bit, transistors, PRBS7 at the best preset | energy | <= 35 pJ/bit | 29.21 | - | - | - | schematic, wire loads; txmux and txout extracted | 200 | met (stretch) |
| training time (termination, duty-cycle loop, preset) in the model | training_time | <= 20 us | 7.944 | - | - | - | model (schematic blocks, channel network); txmux and txout extracted | - | met (stretch) |
| largest pre-cursor preshoot (post tap off) | preshoot_range | >= 3.5 dB | 4.019, 4.019 | 4.018, 4.018 | 4.004, 4.004 | 4.012, 4.012 | schematic; txout extracted | - | met |
| preshoot of the lowest pre-cursor code (pre tap off) | preshoot_zero | <= 0.1 dB | 0.001312, 0.00133 | 0.0006815, 0.0006898 | 0.001476, 0.001499 | 0.002644, 0.002663 | schematic; txout extracted | - | met |
| largest step between neighbouring pre-cursor codes | preshoot_step | <= 1.0 dB | 0.3229, 0.323 | 0.3139, 0.3137 | 0.3255, 0.3254 | 0.329, 0.3291 | schematic; txout extracted | - | met |
| smallest step between neighbouring pre-cursor codes: every code raises the preshoot | preshoot_monotonic | >= 0.1 dB | 0.2301, 0.2302 | 0.2351, 0.2351 | 0.2274, 0.2274 | 0.2234, 0.2234 | schematic; txout extracted | - | met |
| long board's differential insertion loss at 2 GHz, pads excluded | channel_long_loss | >= 22.1, <= 22.7 dB | 22.3 | - | - | - | ladder vs scikit-rf network | - | met |
| long board's SPICE ladder pulse against the FFT of its scikit-rf S21, largest error over the pulse peak | channel_long_pulse | <= 5 % | 0.6207 | - | - | - | ladder vs scikit-rf network | - | met |
| model vertical opening at BER 1e-12 and 0.5 UI on the long board at the best three-tap preset (2 ps RMS RJ, measured duty residual, 1 mV RMS noise) | model_vopen_long | >= 30 mV | 48.11 | 47.03 | 47.88 | 49.78 | model (schematic blocks, channel network); txmux and txout extracted | - | met |
| PRBS7 errors at the far-end pad of the long board, 4 Gb/s, on transistors, final muxes extracted, at the preset the logic loads | prbs7_errors_long | <= 0 errors | 0 | - | - | - | schematic, wire loads; txmux and txout extracted | 200 | met |
| PRBS7 bits compared at the far-end pad of the long board | prbs7_bits_long | >= 127 bits | 200 | - | - | - | schematic, wire loads; txmux and txout extracted | 200 | met |
| statistical model's eye height against the transistor lane's on the long board, same pattern and three-tap preset | model_agreement_long | <= 20 % | 0.9653 | - | - | - | model against the schematic lane; txmux and txout extracted | 200 | met |

A value in brackets names the setting or mismatch sample it was read at; two values at a corner are the bench's two readings there (zout: each pad and data state). '-' in a corner's column: the row is not taken at that corner. A row whose bench runs once (channel, rtl, flow) or sets its own corner (div_start_crossed) stands under tt, as the limits file writes it. PRBS7 bits: the bits the transistor lane compared at each corner (the long board's rows: the bits its own lane run, lane_long, compared); '-' where the row's bench is not a lane.

### The project's own rows (signoff/caimux.toml)

| parameter | row | limit | tt | ss_hot | ss_cold | ff_cold | source | PRBS7 bits | state |
|---|---|---|---|---|---|---|---|---|---|
| drv_out's tail current (16 mA design, within 5 %), at both ends of the bias source's impedance range (1 Mohm and 100 Mohm) | drv_tail | >= 15.2, <= 16.8 mA | 16.09, 16.18 | 15.61, 15.7 | 15.47, 15.57 | 16.57, 16.67 | schematic; txout extracted | - | met |
| final-mux minimum differential output over the fixed-seed mismatch run at ss, 1.71 V, 105 C with res and cap low (a crossed corner), extracted txmux, before any trim | mux_vmin_crossed | >= 250 mV | - | 278.9 (sample 42, worst of 50) | - | - | schematic; txmux extracted | - | met |
| serialiser tree: bits out of the documented d0-first order (1 GHz clock and words through kit inverters, five known words) | tree_order | <= 0 errors | 0 | 0 | 0 | 0 | schematic | - | met |
| serialiser tree: ev/od valid window, 500 ps less the spread of the 20-80 % transition bands | tree_valid | >= 350 ps | 411.5 | 363.1 | 397 | 430.1 | schematic | - | met (stretch) |
| fbdiv2 at ss 1.71 V 105 C with res and cap low: error of its 1 GHz output against 1 GHz, worse of the two initial states | div_start_crossed | <= 0.5 % | 0 | - | - | - | schematic | - | met |

### Return loss on the drawn output stage

The locked row return_loss (>= 10 dB) as the rl bench read it on txout's extraction, at the logic's termination code: the lowest differential return loss over the row's band and the presets the bench runs, and the frequency it is lowest at.

| reading | row | limit | tt | ss_hot | ss_cold | ff_cold | source | state |
|---|---|---|---|---|---|---|---|---|
| differential return loss, worst (dB) | return_loss | >= 10 dB | 15.65 | 16.27 | 16.05 | 15.06 | schematic, wire loads; txout extracted | met |
| frequency of the worst return loss (GHz) | - | - | 2 | 2 | 2 | 2 | schematic, wire loads; txout extracted | - |
| termination code (the logic's, trained at the corner) | - | - | 16 | 28 | 23 | 5 | schematic, wire loads; txout extracted | - |

### Termination across temperature

termcal at each corner's process, supply and res/cap (schematic, the logic trained on the termination plant): R(pad) in ohm, the pad sinking the main current and the one not. Readings, not rows: zout_low and zout_high judge the code trained and run at the corner's own temperature.

| reading | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| code trained at the corner | 16 | 28 | 23 | 5 |
| R(pad) at it | 49.17 / 49.46 | 49.27 / 49.76 | 49.86 / 49.82 | 48.94 / 49.2 |
| code trained at -40 C / at 105 C | 14 / 18 | 23 / 28 | 23 / 28 | 5 / 8 |
| R(pad) at 105 C, code trained at -40 C | 51.74 / 52.54 | 52.23 / 52.83 | 52.23 / 52.83 | 48.9 / 50.83 |
| R(pad) at -40 C, code trained at 105 C | 47.03 / 47.07 | 46.97 / 46.91 | 46.97 / 46.91 | 46.75 / 46.97 |

### The channels

The channel bench's one run: the generated ngspice RLGC ladder of each board (AC from 10 MHz to 6 GHz, and one 250 ps pulse) against the scikit-rf network of its parameter file, pads excluded. Loss at 2 GHz: -20 log10 |SDD21|. Pulse error: the largest difference between the ladder's pulse and the FFT of the network's S21, in % of the FFT pulse's peak. Delay: the pulse's peak against the source pulse's centre.

| board | length (cm) | loss at 2 GHz, ladder; network (dB) | pulse error (%) | pulse peak, ladder (mV) | delay (ns) | rows | source |
|---|---|---|---|---|---|---|---|
| specification's board (channel/params.toml) | 50 | 14.14; 14.2 | 0.5675 | 200.5 | 3.662 | channel_loss, channel_pulse | ladder vs scikit-rf network |
| long board (channel/params_long.toml) | 80 | 22.3; 22.41 | 0.6207 | 116.5 | 5.796 | channel_long_loss, channel_long_pulse | ladder vs scikit-rf network |

From caimux/spec/channel/tt/command.log.

### The model's corner tables

| corner | vertical opening at 1e-12, 0.5 UI (mV) | horizontal opening at 1e-12 (UI) | best preset (pre, post) | best two-tap (post): opening (mV) | tcode | dcc_code | edge_sel | duty at the mux clock pins (%) | duty residual (%) | training (us) | train_err | R(pad) at tcode (ohm) | PRBS7 eye, noise-free (mV) | lane ran at tcode, dcc_code, pre, post | source |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 149.7 | 0.7 | (1, 25) | (26) 147.3 | 16 | 31 | 1 | 49.98 | -0.02 | 7.944 | 0 | 49.36 | 182.9 | 16, 31, 1, 25 | model (schematic blocks, channel network); txmux and txout extracted |
| ss_hot | 147.3 | 0.72 | (1, 26) | (26) 145.3 | 28 | 32 | 1 | 49.92 | -0.08 | 9.704 | 0 | 49.56 | 175.2 | 28, 32, 1, 26 | model (schematic blocks, channel network); txmux and txout extracted |
| ss_cold | 146.3 | 0.7 | (1, 25) | (26) 145.2 | 23 | 38 | 1 | 49.97 | -0.03 | 8.904 | 0 | 49.68 | 178.8 | 23, 38, 1, 25 | model (schematic blocks, channel network); txmux and txout extracted |
| ff_cold | 153.6 | 0.7 | (1, 25) | (26) 152.7 | 5 | 35 | 1 | 49.89 | -0.11 | 9.704 | 0 | 49.09 | 187.1 | 5, 35, 1, 25 | model (schematic blocks, channel network); txmux and txout extracted |

The duty is the model's at the logic's dcc_code from the 45 % bench clock; the residual is its distance from 50 %, which the opening takes as the even and odd UI's widths. The opening takes 2 ps RMS random jitter and 1 mV RMS noise.

Vertical opening at 1e-12 and 0.5 UI against the post-cursor code with the pre-cursor tap off (pre 0), at the logic's tcode and dcc_code (mV; the best two-tap preset in bold; below zero the eye is closed):

| post | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | -97.0 | -93.0 | -90.0 | -100.7 |
| 1 | -87.4 | -83.9 | -80.8 | -90.9 |
| 2 | -77.8 | -74.4 | -71.4 | -80.9 |
| 3 | -68.2 | -65.2 | -62.2 | -71.0 |
| 4 | -58.6 | -55.8 | -52.8 | -61.2 |
| 5 | -49.0 | -46.5 | -43.5 | -51.1 |
| 6 | -39.5 | -37.1 | -34.2 | -41.3 |
| 7 | -29.7 | -27.7 | -24.8 | -31.3 |
| 8 | -20.1 | -18.4 | -15.5 | -21.3 |
| 9 | -10.4 | -8.9 | -6.0 | -11.5 |
| 10 | -0.7 | 0.4 | 3.3 | -1.3 |
| 11 | 9.0 | 9.9 | 12.7 | 8.7 |
| 12 | 18.6 | 19.3 | 22.1 | 18.7 |
| 13 | 28.4 | 28.8 | 31.5 | 28.7 |
| 14 | 38.0 | 38.3 | 40.8 | 38.7 |
| 15 | 47.8 | 47.6 | 50.3 | 48.7 |
| 16 | 57.5 | 57.2 | 59.7 | 58.8 |
| 17 | 67.2 | 66.7 | 69.2 | 68.7 |
| 18 | 77.1 | 76.1 | 78.5 | 78.8 |
| 19 | 86.5 | 85.4 | 87.9 | 88.8 |
| 20 | 96.2 | 94.5 | 97.0 | 98.6 |
| 21 | 105.5 | 103.9 | 105.6 | 108.3 |
| 22 | 115.1 | 112.9 | 114.9 | 118.1 |
| 23 | 125.2 | 122.2 | 123.6 | 128.5 |
| 24 | 133.8 | 131.1 | 132.8 | 137.4 |
| 25 | 142.8 | 140.3 | 140.4 | 146.1 |
| 26 | **147.3** | **145.3** | **145.2** | **152.7** |
| 27 | 145.4 | 143.0 | 142.6 | 148.8 |
| 28 | 139.0 | 137.4 | 136.9 | 142.8 |

### The long board (80 cm)

The model on the long board (channel/params_long.toml's network) at each corner: the opening at 1e-12 and 0.5 UI with the same 2 ps RMS random jitter, 1 mV RMS noise and duty residual at the logic's dcc_code as on the specification's board, at the long board's best three-tap preset and at its best two-tap one (pre 0); the logic's tcode and dcc_code are the corner's.

| corner | vertical opening at 1e-12, 0.5 UI (mV) | best preset (pre, post) | best two-tap (post): opening (mV) | PRBS7 eye, noise-free (mV) | horizontal opening at 1e-12 (UI) | tcode, dcc_code | source |
|---|---|---|---|---|---|---|---|
| tt | 48.11 | (6, 28) | (28) 6.438 | 71.8 | 0.6 | 16, 31 | model (schematic blocks, channel network); txmux and txout extracted |
| ss_hot | 47.03 | (6, 28) | (28) 5.564 | 71.07 | 0.6 | 28, 32 | model (schematic blocks, channel network); txmux and txout extracted |
| ss_cold | 47.88 | (6, 28) | (28) 8.62 | 70.27 | 0.6 | 23, 38 | model (schematic blocks, channel network); txmux and txout extracted |
| ff_cold | 49.78 | (6, 28) | (28) 6.969 | 73.03 | 0.6 | 5, 35 | model (schematic blocks, channel network); txmux and txout extracted |

The whole transistor lane through the long board's ladder (channel/ladder_long.sp), bench lane_long: the logic trained on the model with the long board, then PRBS7 in the sequence's own polarity at the logic's codes, pre included (rows prbs7_errors_long, prbs7_bits_long, model_agreement_long):

| corner | lane ran at tcode, dcc_code, pre, post | eye height (mV) | eye width (UI) | errors | bits | polarity | model's PRBS7 eye, noise-free (mV) | model_error_pct (%) | source |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16, 31, 6, 28 | 71.12 | 0.85 | 0 | 200 | 1 | 71.8 | 0.9653 | schematic, wire loads; txmux and txout extracted |

model_error_pct: the difference between the model's noise-free PRBS7 eye height at the lane's preset and the lane's eye height, in % of the lane's.

### Energy and training time

| quantity | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| energy per bit, PRBS7 at the best preset | <= 35 pJ/bit at tt (stretch) | 29.21 | 26.91 | 26.54 | 31.89 | schematic, wire loads; txmux and txout extracted, 200 bits |
| lane supply current (mA) | - | 64.91 | 62.95 | 62.07 | 67.48 | schematic, wire loads; txmux and txout extracted |
| training time, TERM + DCC + PRESET | <= 20 us at tt (stretch) | 7.944 | 9.704 | 8.904 | 9.704 | model (schematic blocks, channel network); txmux and txout extracted: the logic on Icarus |

### The drawn block txmux

signoff/txmux.toml's verdict: PASS.

| check | status | reading |
|---|---|---|
| drc | pass | no violation |
| lvs | pass | 51 devices and 26 ports match |
| pex | pass | 1266 fF and 0 resistors of wiring in build/signoff/txmux/netlists/txmux.spice |
| faults | pass | txmux_spine_long: caught by spec:txmux_ckm_skew: 4.7675 ps (at least -1, at most 1) at ss_hot; 4 values from 3.295 to 4.7675, 4 outside |

The drawn block txmux alone (signoff run signoff/txmux.toml, same CI run; the rows on its extracted layout, bench muxout):

| row | limit | tt | ss_hot | ss_cold | ff_cold | netlist |
|---|---|---|---|---|---|---|
| txmux_vmin | >= 250 mV | 411.7 | 444 | 437.1 | 365.5 | layout |
| txmux_ckm_skew | >= -1, <= 1 ps | -0.061 | -0.038 | -0.0655 | -0.0575 | layout |

txmux area 12620.8 um2, wiring capacitance 1265.5 fF (signoff's txmux.area_um2 and txmux.wiring_fF, Magic's extraction of build/layout/txmux.gds).

### The drawn block txout

signoff/txout.toml's verdict: PASS.

| check | status | reading |
|---|---|---|
| drc | pass | no violation |
| lvs | pass | 161 devices and 28 ports match |
| pex | pass | 3785 fF and 4 resistors of wiring in build/signoff/txout/netlists/txout.spice |
| faults | pass | txout_bit4_open: caught by spec:txout_zout_high: 63.0644 ohm (at most 55) at tt; 14 values from 48.941 to 63.064, 6 outside |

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

### The logic's build (ctrl_top, sky130hd)

The stock OpenROAD flow on sky130hd, timed after routing at the kit's slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V) Liberty, both outside the lane's 1.71-1.89 V.

| quantity | value | unit | limit | row |
|---|---|---|---|---|
| worst setup slack, slow and fast corners | 0.1995 | ns | >= 0 | flow_setup |
| worst hold slack, slow and fast corners | 0.0487 | ns | >= 0 | flow_hold |
| DRC errors | 0 | errors | <= 0 | flow_drc |
| LVS mismatches | 0 | errors | <= 0 | flow_lvs |
| antenna violations | 0 | violations | <= 0 | flow_antenna |
| standard cells | 1883 | cells | - | - |
| cell area | 18547.8 | um2 | - | - |
| die area | 40386.9 | um2 | - | - |
| utilisation (cell area over core area) | 47.8 | % | - | - |
| setup slack, slow corner | 0.1995 | ns | - | - |
| setup slack, fast corner | 2.5330 | ns | - | - |
| hold slack, slow corner | 0.2415 | ns | - | - |
| hold slack, fast corner | 0.0487 | ns | - | - |
| die width | 200.97 | um | - | - |
| die height | 200.97 | um | - | - |

From caimux/spec/flow/tt/command.log (the flow bench's own report lines).

<!-- end of datasheet tables -->

## The drawn output stage txout (hand-written)

txout is drv_out, the termination term_seg and the ESD diodes with the pad metal on each pad,
drawn in Magic (layout/txout.tcl, docs/txout_layout.png): 362.0 x 117.6 um, 42,571 um2; DRC 0
(Magic's full rules and the kit's KLayout deck), LVS match against lane/txout.sp, 1,070 devices
extracted (275 with fingers joined) and 1,526 capacitors. Its rows, its padz readings a corner and
its return loss on the extraction are in the generated tables above ("The drawn block txout",
"Return loss on the drawn output stage"; CI run of commit 5c7a23c, bench padz: AC and DC runs,
no bits simulated).

Rows: txout_zout_low and txout_zout_high (45-55 ohm, locked) and the project's txout_pad_cap
(180-220 fF: the specification's 200 fF of pad and ESD within 10 %). The pad's figure is the
extracted block's pad admittance at 1 GHz with the stage idle (8 mA a side, each pad at the output
common mode, 1.31-1.48 V over the corners) less drv_out's and term_seg's devices as the schematic
draws them. In the data states each pad reads 172-215 fF about it (the padz table above).

The planted fault (bit 4's sixteen legs opened from txp, layout and the copy's schematic alike),
in the same CI run's fault run: txp read 62.24 / 63.06 ohm (sinking / not) at tt, 60.11 / 61.13
at ss_hot and 62.06 / 62.11 at ss_cold, txn 48.94-49.86 ohm; at ff_cold nothing moved, as its
code 5 leaves bit 4 off.

Return loss before the block was drawn, on the schematic with a lumped 123 fF pad (CI run of
commit 962fe6a), against the extraction above (CI run of commit 5c7a23c), least at 2 GHz at
every corner in both:

| corner | schematic (dB) | extracted (dB) |
|---|---|---|
| tt | 15.91 | 15.65 |
| ss_hot | 16.20 | 16.27 |
| ss_cold | 16.09 | 16.05 |
| ff_cold | 15.68 | 15.06 |

Not in the extraction (capacitance only), estimated from the kit's sheet and via resistances: the
pad to drv_out's strap 0.89 ohm, the pad to the legs 0.24 ohm, a leg's wiring 16-19 ohm against
its 3.7 kohm, the legs' vdd return about 1.0 ohm: zout after calibration about 1.5 ohm above the
figures above. With Magic's resistance extraction of drv_out alone at tt (a scratch run, DC) the
tails gave 14.72 mA against the schematic's 15.50: an upper bound on the source wiring's loss,
which the drv_tail row (schematic DC, 15.2-16.8 mA) does not see. No ESD rating is claimed: the
diodes are 49.6 + 12 um2, what the 200 fF leaves after the wiring.

## Reach: the model at tt on boards of 50 to 80 cm

Not from the CI run above and not a row: this table is from the reach run of this issue
(`make reach` at tt, which runs benches/blocks/reach.py; outside CI), made on the issue's
working tree with the model and the script that commit 7dde03a holds, before txout was drawn.
Source: the model (schematic blocks, txmux extracted, the output stage on the schematic) on the same stripline and package at four lengths: 50 cm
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
| [channel_loss.png](channel_loss.png) | both boards' differential insertion loss: each ngspice ladder against its scikit-rf network, 50 and 80 cm | channel bench, `python3 benches/channel.py --plot` |
| [eye_ss_hot_extracted.png](eye_ss_hot_extracted.png) | far-end eye at ss_hot, 200 bits of PRBS7, the logic's codes and preset; txmux and txout extracted | lane bench, CI run of commit 5c7a23c |
| [eye_ss_cold.png](eye_ss_cold.png) | far-end eye at ss_cold, 200 bits of PRBS7, the logic's codes and preset; txmux and txout extracted | lane bench, CI run of commit 5c7a23c |
| [eye_long_tt.png](eye_long_tt.png) | far-end eye through the 80 cm long board at tt, 200 bits of PRBS7, preset (6, 28); txmux and txout extracted | lane_long bench, CI run of commit 5c7a23c |
| [model_scan_tt.png](model_scan_tt.png), [ss_hot](model_scan_ss_hot.png), [ss_cold](model_scan_ss_cold.png), [ff_cold](model_scan_ff_cold.png) | bathtub: the model's vertical opening at 1e-12 and the BER at the mid threshold against sampling phase, at the best preset and the logic's codes | model bench, CI run of commit 5c7a23c |
| [model_scan_long.png](model_scan_long.png) | the same on the long board at ss_hot (its lowest corner), preset (6, 28) | model bench, CI run of commit 5c7a23c |
| [training_trace_tt.png](training_trace_tt.png) | the logic's training at tt: tcode, dcc_code and dcc_rc's output against time | model bench (ctrl_top on Icarus on the model's plant), CI run of commit 5c7a23c |
| [mf_study.png](mf_study.png) | fbdiv2's highest working clock against an offset on one track device: MF as built, a plain load of equal drop, the load alone; tt and ss_hot | `make mf-study` (schematic), the run of the issue "The long board" |
| [txmux_layout.png](txmux_layout.png) | the drawn block txmux, 142.6 x 88.1 um with its ring | build/layout/txmux.gds, `make layout-plot` |
| [txout_layout.png](txout_layout.png) | the drawn block txout, 362.0 x 117.6 um: the two pads at the ends, each pad's ESD diodes and termination legs, drv_out in the middle | build/layout/txout.gds, `make layout-plot` |
| [ctrl_top_layout.png](ctrl_top_layout.png) | the logic, ctrl_top, placed and routed | the flow bench's GDS, CI run of commit 6d14a0e (`make flow-plot`'s script, layout/plot.py) |
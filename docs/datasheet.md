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
| ibias | in | DC | analog current | 100 uA reference into bias_mirror, which biases every tail; the benches feed it through 1 Mohm (the tails follow the source's impedance: signoff/pending, budget.bias_source) |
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
| tcode[4:0], dcc_code[6:0], post[4:0] | out | clk125, static while used | codes to the lane |
| idle | out | clk125 | CTRL.idle to the lane |
| swap, rep_en, cmp_clk | out | clk125 | calibration controls to the lane (low outside training) |
| edge_sel | out | constant | tied to 1; the lane has no pin for it (ck_swap's select is tied inside) |
| train_done | out | clk125 | 1 once PRESET has loaded post, and in register mode |
| train_err[1:0] | out | clk125 | [0] TERM ended in error, [1] DCC ended in error (Training) |

## Modes

CTRL (address 0x0) holds the mode. One write sets go, reg_mode, idle and src together, so a
write that starts training writes the other fields as they are to stay (0x0005: go, idle kept).

| mode | set by | what the lane does |
|---|---|---|
| electrical idle | CTRL.idle = 1 (its reset value) | the predrivers' tails switch off and both gates of each drv_out pair go high: each pad carries 8 mA, the differential output is zero and the common mode stays where it is when active (rows idle_diff, idle_cm). The logic holds the line at the last bit sent and a running PRBS stops where it is, to resume from there |
| mission | CTRL.src = 0 or 3, idle = 0 | word[31:0] every clk125 cycle, bit 0 first |
| PRBS7 | CTRL.src = 1 | b[n] = b[n-6] xor b[n-7], 32 bits a clk125 cycle; seed SEEDL[6:0], seed bit 0 the oldest bit of the starting history |
| PRBS31 | CTRL.src = 2 | b[n] = b[n-28] xor b[n-31]; seed {SEEDH[14:0], SEEDL}; a seed whose used bits are all zero is replaced by all ones; a change of src reseeds, and the new source goes out from the next word |
| training | CTRL.go = 1 (a strobe) | TERM, DCC, PRESET (Training); ignored while TERM or DCC runs |
| register mode | CTRL.reg_mode = 1 | tcode, dcc_code and post follow TCODE, DCODE and POST, with no training; swap, rep_en and cmp_clk stay low, so the calibration blocks draw nothing; train_done reads 1. Leaving it keeps the codes; training starts at the next go |

Bring-up as the logic's bench runs it: release rst_n (the lane idles); write POST with the
preset (the model's best for the specified channel is in its corner tables below), WAIT and TMO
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
| 0x3 | POST | rw | [4:0] | 0 | post-cursor code; a write above 28 (to 0xFFFF) stores 28 |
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
| PRESET | - | post <- POST, train_done <- 1 | 1 cycle | - |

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
The tables are generated by tools/datasheet.py from a CI run (`python3 tools/datasheet.py "CI run of commit XXXX" build/signoff/caimux build/signoff/txmux`).
<!-- end of datasheet tables -->

## Plots

| plot | what | from |
|---|---|---|
| [channel_loss.png](channel_loss.png) | the channel's differential insertion loss: ngspice ladder against the scikit-rf network | channel bench, `python3 benches/channel.py --plot` |
| [eye_ss_hot_extracted.png](eye_ss_hot_extracted.png) | far-end eye at ss_hot, 200 bits of PRBS7, the logic's codes, post 27; txmux extracted | lane bench, CI run of commit 1e394a4 |
| [eye_ss_cold.png](eye_ss_cold.png) | far-end eye at ss_cold, 200 bits of PRBS7, the logic's codes; schematic, before txmux was drawn and before the word came through the kit's inverters | lane bench, CI run of commit 53e81a2 |
| [model_scan_tt.png](model_scan_tt.png), [ss_hot](model_scan_ss_hot.png), [ss_cold](model_scan_ss_cold.png), [ff_cold](model_scan_ff_cold.png) | bathtub: the model's vertical opening at 1e-12 and the BER at the mid threshold against sampling phase, at the best preset and the logic's codes | model bench, CI run of commit 1e394a4 |
| [training_trace_tt.png](training_trace_tt.png) | the logic's training at tt: tcode, dcc_code and dcc_rc's output against time | model bench (ctrl_top on Icarus on the model's plant), CI run of commit 1e394a4 |
| [txmux_layout.png](txmux_layout.png) | the drawn block txmux, 84.6 x 42.4 um inside its guard ring | build/layout/txmux.gds, `make layout-plot` |
| [ctrl_top_layout.png](ctrl_top_layout.png) | the logic, ctrl_top, placed and routed | the OpenROAD flow's GDS |

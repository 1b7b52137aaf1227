# ctrl_top's constraints: the lane's logic on clk125 and clk250 from the lane's divider chain.
# Read by the stock flow at every step, and again after the clock tree is built
# (flow/post_cts.tcl) so that the port budgets follow the tree.

# --- Clocks --------------------------------------------------------------------------------
# clk250 and clk125 come from one source: cmos_div2 halves clk250 into clk125, so every rising
# clk125 edge follows a rising clk250 edge by the divider's delay. The pair is related (timed
# against each other at both edges); clk125's source latency is that delay as the tree bench
# reads it (clk125_dly, schematic, 32 ns a corner, CI run of commit 6d14a0e): 123.3 ps at
# ff_cold to 223.1 ps at ss_hot.
create_clock -name clk250 -period 4.0 [get_ports clk250]
create_clock -name clk125 -period 8.0 [get_ports clk125]
set_clock_latency -source -early 0.123 [get_clocks clk125]
set_clock_latency -source -late  0.224 [get_clocks clk125]
# the divider's output edges jitter little against each other (one source); 50 ps for the
# tree's own skew estimate before it is built and the supply's noise after
set_clock_uncertainty 0.05 [all_clocks]
# cmos_div2's output buffers (PMOS 4 um, NMOS 2 um) drive both clock ports: inv_4's strength
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports {clk250 clk125}]

# --- Derates: 5 % on cells and nets, early and late ---------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- The word and the register bus: clk125, half a period each way ------------------------
# The switch's logic launches the word and the bus from registers on the same clk125, as it
# reaches ctrl_top's own registers (the mean arrival of the built tree; signoff's sdc.tcl),
# and takes rdata on the same edges: each port has half a period (4 ns) outside.
set bus_in  [get_ports {word[*] addr[*] wdata[*] we}]
set bus_out [get_ports {rdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_in
set_load 0.02 $bus_out
source /opt/signoff/sdc.tcl
set at125 [at_mean_arrival clk125]
set_input_delay  {*}$at125 -max 4.0 $bus_in
set_input_delay  {*}$at125 -min 0.0 $bus_in
set_output_delay {*}$at125 -max 4.0 $bus_out
set_output_delay {*}$at125 -min 0.0 $bus_out

# --- d16 into the serialiser tree: clk250 at the tree ------------------------------------
# tree16to2's first stage (cmos_ddrmux) is clocked by the clk250 net itself, ahead of
# ctrl_top's clock tree: its edge is the port's, so the tree's insertion delay is spent from
# d16's budget. The ddrmux needs d settled 200 ps before its rising edge at ss (160 ps at tt)
# and keeps its old value for any change later than 60 ps before it (ff_cold): ddrmux_setup
# bench, lane/cmos_ddrmux.sp. Each d16 bit carries the ddrmux's input and 20 fF of wire.
set d16 [get_ports {d16[*]}]
set_output_delay -clock clk250 -max 0.2 $d16
set_output_delay -clock clk250 -min 0.06 $d16
set_load 0.025 $d16

# --- Asynchronous and quasi-static ports ---------------------------------------------------
# rst_n asserts at once and is released through sync2 into each domain: the port itself has
# no clock (the synchronisers' flops are timed from their own first stage on).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n term_hi dcc_hi}]
set_false_path -from [get_ports rst_n]
# term_hi and dcc_hi are StrongARM decisions, asynchronous to clk125: each enters a two-flop
# synchroniser (sync2) and is cut at that first flop only.
set_false_path -from [get_ports {term_hi dcc_hi}]
# The codes and controls change only between trainings or under register writes, and the
# analog side uses them static (a code settles in ns, the lane retrains after a change), as
# does the switch's logic train_done and train_err: quasi-static, no clock takes them.
# cmp_clk clocks the StrongARMs, whose decisions come back through sync2: it is a clock of
# its own for them and no register of the logic's takes it.
set static_out [get_ports {tcode[*] dcc_code[*] post[*] pre[*] idle edge_sel swap rep_en \
  cmp_clk train_done train_err[*]}]
set_load 0.02 $static_out
set_false_path -to $static_out

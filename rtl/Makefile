# ctrl_top: lint, synthesis check and the rtl bench.   make -C rtl lint | synth | bench
#   lint   Icarus 13 and Verilator read every source with no error
#   synth  Yosys (read_slang) synthesises ctrl_top; fails on any latch or on any path from an
#          input port to an output port that no flop cuts; prints the cell count
#   bench  the rtl bench (benches/rtl.py): scenarios against the loops' plant
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SRC    := $(sort $(wildcard $(ROOT)/rtl/*.sv))
BUILD  ?= $(ROOT)/build/rtl
PYTHON ?= python3

.PHONY: lint synth bench

lint:
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/lint.vvp -s ctrl_top -s prbs_check $(SRC)
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module ctrl_top $(SRC)

synth:
	@mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p "read_slang $(SRC) --top ctrl_top; synth -top ctrl_top; \
	  select -assert-none t:\$$_DLATCH* t:\$$dlatch*; select -assert-none i:* %coe* %a o:* %i; \
	  tee -o $(BUILD)/synth_stat.txt stat"
	@grep -E "^ +[0-9]+ +cells" $(BUILD)/synth_stat.txt

bench:
	cd $(ROOT) && $(PYTHON) benches/rtl.py

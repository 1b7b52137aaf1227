# Caimux: the two commands of the README, and what they are made of.
#   make lane   runs the whole transistor lane at tt and prints its figures
#   make test   the drawn blocks' layouts, signoff run of signoff/caimux.toml,
#               signoff/txmux.toml and signoff/txout.toml, the project's Python tests, the
#               pending list
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CORNER ?= tt
BITS ?= 200

.PHONY: setup layout layout-plot flow flow-plot lane test signoff pytest pending channel ladder plots clean rtl model model-check capture divstart crossed dccloop mf-study reach

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: setup layout
	$(PYTHON) benches/lane.py --corner $(CORNER) --bits $(BITS) --eye build/lane/eye_$(CORNER).png \
	  --txmux build/extracted/txmux_joined.spice \
	  --txout build/extracted/txout_joined.spice

# the channel ladders are generated from their parameter files (committed with their
# generator): the specification's 50 cm board and the 80 cm long board
ladder:
	$(PYTHON) channel/channel.py ladder
	$(PYTHON) channel/channel.py ladder --params channel/params_long.toml --out channel/ladder_long.sp

channel: setup
	$(PYTHON) benches/channel.py --plot

# the drawn blocks txmux and txout: layout/txmux.tcl and layout/txout.tcl in Magic write
# build/layout/txmux.gds and txout.gds (never committed); each script prints Magic's own DRC
# count, signoff judges DRC and LVS
PDK_ROOT ?= /opt/pdk
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	@rm -f build/layout/txmux.gds build/layout/txout.gds build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/txmux.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep "^txmux:" build/layout/magic.log
	@grep -q "^txmux: written" build/layout/magic.log && test -s build/layout/txmux.gds || \
	  { echo "layout: build/layout/txmux.gds was not written (build/layout/magic.log)"; exit 1; }
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/txout.tcl \
	  < /dev/null > magic_txout.log 2>&1 || { tail -20 magic_txout.log; exit 1; }
	@grep "^txout:" build/layout/magic_txout.log
	@grep -q "^txout: written" build/layout/magic_txout.log && test -s build/layout/txout.gds || \
	  { echo "layout: build/layout/txout.gds was not written (build/layout/magic_txout.log)"; exit 1; }
	@# Magic's extraction through signoff's own extract command (build/layout/magic.toml and
	@# magic_txout.toml name each block with no extracted netlist of the project's, so the command
	@# runs Magic), then the fingers of each device joined (layout/merge_fingers.py): the netlists
	@# signoff/txmux.toml, signoff/txout.toml and signoff/caimux.toml simulate
	@# (build/extracted/txmux_joined.spice, txout_joined.spice)
	@printf '%s\n' 'include = "signoff/txmux.limits.toml"' '[[cell]]' 'name = "txmux"' \
	  'schematic = ["lane/txmux.sp", "lane/ckm_buf.sp", "lane/fbmcml_mux2.sp"]' \
	  'layout = "build/layout/txmux.gds"' > build/layout/magic.toml
	@printf '%s\n' 'include = "signoff/txout.limits.toml"' '[[cell]]' 'name = "txout"' \
	  'schematic = ["lane/txout.sp", "lane/drv_out.sp", "lane/term_seg.sp", "lane/pad_esd.sp"]' \
	  'layout = "build/layout/txout.gds"' > build/layout/magic_txout.toml
	@rm -f build/extracted/txmux.spice build/extracted/txmux_joined.spice
	@rm -f build/extracted/txout.spice build/extracted/txout_joined.spice
	signoff extract build/layout/magic.toml txmux > build/layout/extract.log 2>&1 || \
	  { cat build/layout/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/txmux.spice build/extracted/txmux_joined.spice
	signoff extract build/layout/magic_txout.toml txout > build/layout/extract_txout.log 2>&1 || \
	  { cat build/layout/extract_txout.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/txout.spice build/extracted/txout_joined.spice

# docs/txmux_layout.png and docs/txout_layout.png from those GDS, in the kit's KLayout colours
# (layout/plot.py)
PYTHON_EXE ?= python3
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# the logic through the stock OpenROAD flow and the kit's checks (flow/run.sh, in build/flow;
# CI runs it as the signoff bench `flow`); docs/ctrl_top_layout.png from its GDS
flow:
	flow/run.sh

flow-plot:
	$(PYTHON_EXE) layout/plot.py build/flow/flow/results/sky130hd/ctrl_top/base/6_final.gds \
	  docs/ctrl_top_layout.png 700 700

# caimux's run takes sixteen jobs at a time: signoff starts them in the order of the limits
# file's rows, which the locked file now lists longest first (the lane, lane_long, the flow,
# deemph, preshoot, the model); before that order the CI run of commit 6710430 at eight jobs
# ended its spec phase on the flow and lane_long after 2898 s with the machine part idle;
# txmux's run (a few minutes) and txout's (its bench and fault, about 20 minutes in the CI run
# of b24eae2), two jobs at a time each, go beside it, their logs printed after caimux's
test: setup layout
	@mkdir -p build
	@rc=0; \
	signoff run signoff/txmux.toml -j 2 > build/signoff_txmux.log 2>&1 & txmux=$$!; \
	signoff run signoff/txout.toml -j 2 > build/signoff_txout.log 2>&1 & txout=$$!; \
	signoff run signoff/caimux.toml -j 16 2>&1 | tee build/signoff.log || rc=1; \
	wait $$txmux || rc=1; \
	wait $$txout || rc=1; \
	cat build/signoff_txmux.log; \
	cat build/signoff_txout.log; \
	$(PYTHON) -m pytest -q tests || rc=1; \
	echo "---- signoff/pending: what is not met or not built yet ----"; \
	cat signoff/pending; \
	exit $$rc

# the logic: lint, synthesis check (no latch) and its bench against the loops' plant
rtl: setup
	$(MAKE) -C rtl lint synth bench

# the statistical model at one corner (block runs, the logic's training, the eye)
model: setup
	$(PYTHON) benches/model.py --corner $(CORNER)

# outside CI, once at tt: the model bench (txmux extracted, as in CI) with the output stage run
# directly at three presets against the model's combination of its four (--linearity) and the
# statistical scan of all 458 legal presets against the search's choice (--full-search; design
# review R41); about 15 CPU minutes, one thread
model-check: setup layout
	$(PYTHON) benches/model.py --corner $(CORNER) --linearity --full-search \
	  --txmux build/extracted/txmux_joined.spice \
	  --txout build/extracted/txout_joined.spice --work build/model-check/$(CORNER)

# design runs outside CI, results recorded in docs/: the capture margin at the four corners and
# the crossed ones (way (a), edge_sel = 1), fbdiv2's start from both states, and each block's
# shortest bench at the crossed corners (docs/crossed.md)
capture: setup
	$(PYTHON) benches/blocks/capture.py --edge-sel 1

divstart:
	for c in tt ss_hot ss_cold ff_cold x_ff_hot_lowv x_ss_cold_highv x_ss_rclow x_ff_rchigh; do \
	  $(PYTHON) benches/blocks/divstart.py $$c || exit 1; done

crossed: setup
	$(PYTHON) benches/blocks/crossed.py --ref

# outside CI, at tt: the model on boards of 50, 65, 70 and 80 cm, txmux extracted as in CI: the
# board's loss at 2 GHz and the best two-tap and three-tap preset and opening at each (the
# datasheet's reach table). The 65 and 70 cm parameter files are generated into
# build/reach/CORNER (params.toml with only the length changed; never committed). One set of
# block runs for all four boards: about 8 CPU minutes, one thread.
reach: setup layout
	$(PYTHON) benches/blocks/reach.py --corner $(CORNER) \
	  --txmux build/extracted/txmux_joined.spice \
	  --txout build/extracted/txout_joined.spice --work build/reach/$(CORNER)

# outside CI: what the feedback device MF buys where a stage is bandwidth-limited: fbdiv2's
# highest working clock against an offset on one track device, with MF as built, a plain load
# of equal drop and the load alone (docs/mf_study.png); about 10 CPU minutes
mf-study: setup
	$(PYTHON) benches/blocks/mf_study.py --corners tt ss_hot

# the logic's TERM and DCC searches closed on the transistor clock path, term_rep, dcc_rc and
# both strongarms in one run, against the static search on the plant (design review R16);
# 2.2-2.8 CPU hours a run, one thread; results recorded in docs/review.md (R16)
DUTY ?= 45
dccloop: setup
	$(PYTHON) benches/blocks/dccloop.py --corner $(CORNER) --duty-in $(DUTY)

clean:
	rm -rf build

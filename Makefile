# Caimux: the two commands of the README, and what they are made of.
#   make lane   runs the whole transistor lane at tt and prints its figures
#   make test   signoff run of signoff/caimux.toml, the project's Python tests, the pending list
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CORNER ?= tt
BITS ?= 200

.PHONY: setup lane test signoff pytest pending channel ladder plots clean rtl model capture divstart crossed dccloop

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: setup
	$(PYTHON) benches/lane.py --corner $(CORNER) --bits $(BITS) --eye build/lane/eye_$(CORNER).png

# the channel ladder is generated from channel/params.toml (committed with its generator)
ladder:
	$(PYTHON) channel/channel.py ladder

channel: setup
	$(PYTHON) benches/channel.py --plot

test: setup
	@mkdir -p build
	@rc=0; \
	signoff run signoff/caimux.toml 2>&1 | tee build/signoff.log || rc=1; \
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

# the logic's TERM and DCC searches closed on the transistor clock path, term_rep, dcc_rc and
# both strongarms in one run, against the static search on the plant (design review R16);
# 2.2-2.8 CPU hours a run, one thread; results recorded in docs/review.md (R16)
DUTY ?= 45
dccloop: setup
	$(PYTHON) benches/blocks/dccloop.py --corner $(CORNER) --duty-in $(DUTY)

clean:
	rm -rf build

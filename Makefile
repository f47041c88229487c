# ------------------------------------------------------------------
# Makefile   loop run, tests and sign-off of araneus-taps
# ------------------------------------------------------------------

CONFIG  := signoff/araneus.toml
CORNER  ?= tt_1v80_27c
PYTHON  ?= build/venv/bin/python
SIM_DIR  = build/signoff/araneus.sim.loop/spec/loop/$(CORNER)

SWEEPS     := benches/sweeps.toml
CROSSINGS  := ss_1v71_m40c,ff_1v71_125c,ss_rclow_1v71_125c,ff_rchigh_1v89_m40c
BLOCKS     := vcdl_cell bias pfd_cp lock_det div_mon phase_buf ref_rx

MODEL_DIR = build/signoff/araneus/spec/model

DRAWN      := pfd_dyn cp_sb bias_rep
LAYOUT_PY  ?= $(or $(PYTHON_EXE),python3)
GDS        := $(DRAWN:%=build/gds/%.gds)

.PHONY: twins driver_study spe_split tuning loop sim test unit signoff venv clean loop100 gap gap100 synth flow ramp crossings layout layout_png

# transistor loop at one corner, figures and lock transient
# A missed row is reported, not fatal, so the plot is still drawn; a run
# that wrote no table fails in the plot.
loop: layout
	signoff sim $(CONFIG) loop --corner $(CORNER) || echo "loop: a row is missed (open rows: signoff/pending)"
	$(PYTHON) scripts/plot_lock.py $(SIM_DIR) build/lock_transient.png
	@echo "lock transient: build/lock_transient.png"

# transistor loop at 100 MHz in band 3, typical corner (outside CI)
loop100: layout
	signoff sim $(CONFIG) loop --corner tt_1v80_27c --at fref_mhz=100

# loop started near its held lock point against the front end, outside CI
gap: layout
	signoff sim $(SWEEPS) gap --corner $(CORNER) -j 1 --out build/signoff/gap200

gap100: layout
	signoff sim $(SWEEPS) gap --corner $(CORNER) -j 1 --at fref_mhz=100 --out build/signoff/gap100

# bench spe of two seeds on the extraction and the schematic, then one
# seed split by block: make spe_split CORNER=ss_1v71_125c SEED=2 (outside CI)
SEED      ?= 1
SPLIT_DIR  = build/spe_split/$(CORNER)
SPLIT_RUN  = spec/spe/$(CORNER)_fref_mhz_100.0_sample_$(SEED)

spe_split: layout
	signoff sim $(CONFIG) spe --corner $(CORNER) --samples 2 --at fref_mhz=100 -j 1 --out $(SPLIT_DIR)/drawn
	signoff sim $(CONFIG) spe --corner $(CORNER) --samples 2 --at fref_mhz=100 -j 1 --schematic --out $(SPLIT_DIR)/schematic
	SPICE_USERINIT_DIR=$(abspath $(SPLIT_DIR))/drawn/spice PYTHONPATH=scripts \
	    python3 scripts/spe_split.py $(SPLIT_DIR)/drawn/$(SPLIT_RUN) $(SPLIT_DIR)/schematic/$(SPLIT_RUN) \
	    --out $(SPLIT_DIR)/seed$(SEED)

# tuning curves from the fits of the last sign-off run
tuning:
	$(PYTHON) scripts/plot_tuning.py doc/tuning_curves.png \
	    $(MODEL_DIR)/tt_1v80_27c $(MODEL_DIR)/ss_1v71_125c $(MODEL_DIR)/ff_1v89_m40c

# one bench at one corner: make sim BENCH=bands CORNER=ss_1v71_125c
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# dll_ctrl to sky130_fd_sc_hd cells, failing on any latch
synth:
	mkdir -p build/synth
	env -u TERM TMPDIR=/tmp SYNTH_DIR=build/synth yosys -q -c flow/synth.tcl

# dll_ctrl through the stock flow: routed slack, violations, area and power
flow:
	python3 scripts/run_flow.py

# band 3 slow end held against two vctrl ramps, slow corner, outside CI
ramp: layout
	signoff sim $(SWEEPS) ramp --corner ss_1v71_125c -j 1 --out build/ramp

# block benches at the crossings of the corner ranges, outside CI
crossings: layout
	signoff sim $(SWEEPS) $(BLOCKS) --corner $(CROSSINGS) -j 1 --out build/crossings

# pump charge against wiring on the switch drivers, outside CI
driver_study:
	for corner in tt ss ff; do scripts/driver_study.sh build/driver_study $$corner 0 2 4 6 8 || exit 1; done

# drawn blocks, one klayout.db script each
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(LAYOUT_PY) layout/$*.py $@

# PNG views of the drawn blocks for the docs (generated, committed)
layout_png: $(GDS)
	for cell in $(DRAWN); do $(LAYOUT_PY) layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png; done

# up and dn driver nodes of the drawn cp_sb within 10 % of each other
twins: build/gds/cp_sb.gds
	signoff extract signoff/cp_sb.toml cp_sb
	$(PYTHON) scripts/node_caps.py build/extracted/cp_sb.spice

test: unit twins signoff

unit:
	$(PYTHON) -m pytest -q tests

# the drawn blocks alone first (short), then the IP
signoff: layout
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)

venv:
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt

clean:
	rm -rf build

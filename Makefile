# chunktank: make targets (the specification's brief names them).
# Every simulation goes through the kit under PDK_ROOT; one thread a ngspice run.
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
# The project's virtual environment: build/venv from the pinned requirements.txt, made by
# the rule below, which every target that runs Python depends on (README: Commands). Its
# bin/ leads PATH, so signoff's post scripts and command benches (python3 ...) run in it.
VENV := build/venv
PYTHON := $(VENV)/bin/python
SYSTEM_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
BAND ?= 0
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))


.PHONY: all venv tables size tune pn pn-sides crossings layout extract layout-check blocks blocks-check model bandswitch datasheet test clean

all: tables size

# build/venv from requirements.txt; made again whenever that file changes (the drawing and
# the extraction take it order-only: a new package set does not redraw the core)
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "make venv: no python3 on PATH"; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	@touch $@

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt 27 C, ss -20 C, ff 85 C
tables: venv
	$(PYTHON) sizing/tables.py

# the sizing sheet: fails where a hand-written size falls short (needs the tables)
size: venv
	$(PYTHON) sizing/size.py

# frequency against Vtune 0.1 to 1.1 V (transient; the schematic until the core is drawn).
# Each target and its arguments get their own folder, so two make targets at once never
# share one; the table is printed from the post log that the run left there. signoff sim
# exits 1 here whenever a row misses, and with --at band=B it also holds the other band's
# coverage rows to this band's curve (cover_lo_bottom against the high band), so its exit
# status is printed, not used: the target fails unless the run left one post log with the
# band's reach (f_lowest_ghz and f_highest_ghz: every point live and settled).
TUNE_OUT = build/tune/$(CORNER)_band$(BAND)
tune: extract
	@signoff sim signoff/chunktank.toml tune --corner $(CORNER) --at band=$(BAND) --out $(TUNE_OUT); \
	echo "make tune: signoff sim exited $$?"
	@set -- $(TUNE_OUT)/spec/tune/*/post.log; \
	if [ $$# -ne 1 ] || [ ! -s "$$1" ]; then echo "make tune: no single post.log in $(TUNE_OUT)"; exit 1; fi; \
	echo "== frequency against Vtune, $(CORNER), band $(BAND) ($$1)"; cat "$$1"; \
	grep -q "^f_lowest_ghz = " "$$1" && grep -q "^f_highest_ghz = " "$$1" || \
	{ echo "make tune: no band reach in $$1 (a point without a live, settled swing)"; exit 1; }

# phase-noise estimate at 100 kHz, 1 MHz, 10 MHz (an estimate: see pn/README.md)
pn: extract
	signoff sim signoff/chunktank.toml pn --corner $(CORNER) --at band=$(BAND) --out build/pn/$(CORNER)_band$(BAND)

# func in both bands and stress in the high band at the corner crossings (outside CI;
# about 20 ngspice runs, 3 at once); the table of what they gave is in the design notes
crossings: extract
	signoff sim benches/crossings/crossings.toml func stress -j 3 --out build/crossings

# the model's interpolant (model/README.md, outside CI): func at 21 Vtune points in both bands
# at tt and at ff on the extracted core (model/curves.toml: 42 runs a corner, 3 at once,
# about 30 minutes each), the curves into model/curves_tt.csv and curves_ff.csv, and the
# candidates compared on them into model/choice.txt (all committed, with their generators). signoff sim's exit
# status is printed, not used: model/curves.py fails on any point without a frequency.
.PHONY: model-curves
MODEL_CURVES = build/model-curves
model-curves: extract
	@mkdir -p build
	@for c in tt ff; do \
	  git describe --always --dirty --abbrev=7 > $(MODEL_CURVES)-$$c.commit; \
	  signoff sim model/curves.toml func --corner $$c -j 3 --out $(MODEL_CURVES)-$$c; \
	  echo "make model-curves: signoff sim at $$c exited $$?"; \
	  $(PYTHON) model/curves.py $(MODEL_CURVES)-$$c model/curves_$$c.csv $$c || exit 1; \
	done
	$(PYTHON) model/choose.py model/curves_tt.csv model/curves_ff.csv > model/choice.txt && cat model/choice.txt

# the estimate with real injections on both sides (no mirror), outside CI: each mirrored
# pair of devices with its two shares and their difference in dB (pn/README.md)
pn-sides: extract
	$(PYTHON) pn/estimate.py pn/chunktank.toml --sides --corner $(CORNER) --band $(BAND) \
	  --work build/pn-sides/$(CORNER)_band_$(BAND)

# the drawn core (layout/core.py: the five blocks of layout/BLOCK.py placed and wired; gdstk,
# the kit's PCells through KLayout) into build/gds/core.gds; its DRC, LVS and extraction are
# signoff/core.toml's, run by make test
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/draw.py layout/pcell.py layout/pair.py layout/varactor.py \
		layout/bandbank.py layout/tail.py layout/cmlbuf.py | $(VENV)/installed
	@mkdir -p build/gds
	$(PYTHON) layout/core.py $@

# the core's netlist that every bench simulates (the `extracted` key of signoff/core.toml and
# signoff/chunktank.toml): Magic's extraction through signoff (layout/extract.toml, into
# build/extracted/core.spice), then layout/merge.py, which writes each device's parallel
# fingers as one instance of m copies and keeps every capacitor (design notes: "The drawn
# core")
extract: build/extracted/merged/core.spice

build/extracted/merged/core.spice: build/gds/core.gds layout/merge.py $(wildcard spice/*.spice) | $(VENV)/installed
	signoff extract layout/extract.toml core
	@mkdir -p $(dir $@)
	$(PYTHON) layout/merge.py build/extracted/core.spice $@

# the project's own rule check on the drawn core (LU.b and wide-metal spacing)
layout-check: layout
	$(PYTHON) layout/rules.py build/gds/core.gds --top core

# each block alone, outside CI (the core holds them all): drawn into build/gds/BLOCK.gds,
# then the kit's DRC and signoff's LVS against the block's schematic (layout/blocks.toml)
# and the project's rule check
DRAWN = pair bandbank cmlbuf varactor tail
blocks: venv
	@mkdir -p build/gds
	@for block in $(DRAWN); do $(PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; echo "drew build/gds/$$block.gds"; done

blocks-check: blocks
	signoff run layout/blocks.toml --only drc,lvs
	@for block in $(DRAWN); do $(PYTHON) layout/rules.py build/gds/$$block.gds --top $$block || exit 1; done

# the Verilog-A model (model/chunktank.va), compiled by OpenVAF into build/model/; the
# model bench of signoff/chunktank.toml (model/bench.py) loads it and writes its parameters
model: build/model/chunktank.osdi

build/model/chunktank.osdi: model/chunktank.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# BAND changed while running and changed back, Vtune 0.6 V, at tt, ss and ff, two runs at
# once (outside CI; benches/bandswitch.toml is the sign-off configuration plus this bench)
bandswitch: extract
	signoff sim benches/bandswitch.toml bandswitch --corner tt,ss,ff --at band=0 -j 2 --out build/bandswitch

# the tuning ports' transfer with the tank running against the estimate's tuning-port term
# (outside CI, design review R22, R25, R26; benches/transfer.toml, pn/README.md): at ff, high
# band and at tt, low band (make -j 2 transfer runs both at once), three ngspice runs at once
# a corner (about 200 CPU-minutes and 90 to 130 minutes wall a corner); pn/transfer.py
# --measured reads a run's pairs again against a changed estimate (pn/README.md)
.PHONY: transfer transfer-ff transfer-tt
transfer: transfer-ff transfer-tt
transfer-ff: extract
	signoff sim benches/transfer.toml transfer --corner ff --at band=0 --out build/transfer/ff_band0
transfer-tt: extract
	signoff sim benches/transfer.toml transfer --corner tt --at band=1 --out build/transfer/tt_band1

# the long run and the step check (outside CI, design review R16; benches/settle.toml):
# func's circuit run on to 30 us from the benches' preset state at the benches' tolerance,
# at tt and ff in both bands, four at once (about 45 minutes and under 1 GB a run on an
# otherwise quiet machine); its drift is mostly Newton's error at that tolerance, not the
# circuit's (design notes: "The settled state is the solver's"; make settled finds the
# settled state). And func's window at maximum steps of 20, 10, 5 and 2.5 ps at tt and ff,
# high band. The design notes hold what they gave.
.PHONY: settle steps
settle: extract
	signoff sim benches/settle.toml settle --corner tt,ff --at band=0,1 -j 4 --out build/settle

steps: extract
	signoff sim benches/settle.toml steps --corner tt,ff --at band=0 -j 2 --out build/steps

# the frequency at the bias network's own equilibrium (outside CI, design review R16;
# benches/settled.sp at a Newton tolerance of 1e-6): three placing runs give the drift of the
# varactor's bias nodes and of VBV against their starts, a confirming run of 1 us from the
# start where both vanish; at tt and ff in both bands, Vtune 0.6 V, four at once (about 30
# CPU-minutes a run). settled-rows: the same at ff, high band at the model's eight Vtune
# points and at a supply 60 mV under ff's, then model_agreement and static pushing from
# those runs (benches/settled.py). The design notes hold what they gave.
.PHONY: settled settled-rows
settled: extract
	signoff sim benches/settle.toml settled --corner tt,ff --at band=0,1 -j 4 --out build/settled

settled-rows: extract
	signoff sim benches/settle.toml settled --corner ff --at band=0 --at vtune=0.1,0.225,0.35,0.475,0.6,0.85,0.975,1.1 -j 4 --out build/settled-model
	signoff sim benches/settle.toml settled --corner ff --at band=0 --at vdd=1.26 --out build/settled-push
	$(PYTHON) benches/settled.py build/settled-model build/settled-push

# the tail-gate filter's pole with the node it is fed from (outside CI, design review R18):
# an AC run of the extracted core at tt, ss and ff in both bands (benches/filter.toml)
.PHONY: filter
filter: extract
	signoff sim benches/filter.toml filter --corner tt,ss,ff --at band=0,1 -j 2 --out build/filter

# doc/datasheet.md and doc/img/ds_*.png (generated by doc/datasheet.py) from a whole signoff
# run (RUN=its folder) and the runs of make bandswitch, settled, steps and settled-rows; a
# missing input fails it
RUN ?= build/signoff/chunktank
datasheet: venv
	$(PYTHON) doc/datasheet.py --run $(RUN) --bandswitch build/bandswitch --settled build/settled \
	  --steps build/steps --settled-model build/settled-model --settled-push build/settled-push

# the project's tests: pytest, then signoff run on each configuration in signoff/
test: extract model
	$(PYTHON) -m pytest -q tests
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

clean:
	rm -rf build

# vmsece: builds from source into build/. Run from the project root.
#
#   make sim          the main job: the whole circuit at typical (bench vmsece, corner tt)
#   make test         everything CI runs: build, unit tests, logic tests, then `signoff run`
#                     whole on each configuration in signoff/
#   make unit         the measurements' unit tests (pytest)
#   make plots        redraws docs/img/*.png from the last tt runs of the benches vmsece and sece
#                     (signoff sim ... --corner tt); the PNGs are committed with this generator
#   make logic        the sequencer: synthesis, Liberty cell models, Verilator .so, stdcell netlist
#   make logic-test   Icarus self-check and reset test on the RTL and on the netlist;
#                     prints "failures = N" and "x_outputs = N" (sums of the four runs)
#   make model        the Verilog-A model, compiled by OpenVAF (build/model/vmsece.osdi)
#   make charge       the model charges the store from 1.8 to 3.0 V: docs/img/charge.png and a table
#   make pstore       the model's P_STORE against Voc with the tt runs as points: docs/img/pstore.png
#   make area         the macro's area estimated from its devices, the drawn core measured
#   make layout       the drawn core from the kit's PCells (build/layout/core.gds)
#   make layout-png   redraws docs/img/core_layout.png from that GDS
#   make crossings    block benches at the crossings of the ranges (outside CI): docs/crossings.md
#   make clean        removes what these targets built

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
# Yosys's abc hangs where TMPDIR is long and TERM unset.
export TMPDIR := /tmp
# a Python with the klayout module
PYTHON_EXE ?= python3

LOGIC      := build/logic
SEQ_SYN    := $(LOGIC)/seq_syn.v
CELLS_LIB  := $(LOGIC)/cells_lib.v
SEQ_SO     := $(LOGIC)/seq.so
SEQ_TR     := $(LOGIC)/seq_stdcell.spice
LOGIC_RTL  := rtl/seq.sv
LOGIC_NET  := $(SEQ_SYN) $(CELLS_LIB)

.PHONY: logic logic-test clean

# ---------------- logic ----------------
logic: $(SEQ_SYN) $(CELLS_LIB) $(SEQ_SO) $(SEQ_TR)

$(LOGIC):
	mkdir -p $@

$(SEQ_SYN): rtl/seq.sv scripts/seq_syn.tcl | $(LOGIC)
	yosys -q -l $(LOGIC)/seq_syn.log -c scripts/seq_syn.tcl

$(CELLS_LIB): $(SEQ_SYN) scripts/cells_lib.tcl
	yosys -q -l $(LOGIC)/cells_lib.log -c scripts/cells_lib.tcl

# vlnggen names the library after its first .v argument and works in the current folder, so
# the netlist and its cell models go into one seq.v in a fresh folder. Two build jobs at most.
$(SEQ_SO): rtl/seq_io.sv $(SEQ_SYN) $(CELLS_LIB)
	rm -rf $(LOGIC)/vl && mkdir -p $(LOGIC)/vl
	cat $(SEQ_SYN) $(CELLS_LIB) > $(LOGIC)/vl/seq.v
	cd $(LOGIC)/vl && ngspice vlnggen -- --top-module seq_io --build-jobs 2 -Wno-fatal \
	  ../../../rtl/seq_io.sv seq.v > vlnggen.log 2>&1
	@test -f $(LOGIC)/vl/seq.so || { tail -20 $(LOGIC)/vl/vlnggen.log; echo "vlnggen made no seq.so"; exit 1; }
	mv $(LOGIC)/vl/seq.so $@

$(SEQ_TR): $(SEQ_SYN) scripts/seq_stdcell.py
	python3 scripts/seq_stdcell.py $(SEQ_SYN) $@

# ---------------- logic-test ----------------
# Each run prints its own counts; a run that does not reach its last line stops the target.
logic-test: $(LOGIC_NET)
	@f=0; x=0; \
	for view in rtl net; do \
	  if [ $$view = rtl ]; then src="$(LOGIC_RTL)"; else src="$(LOGIC_NET)"; fi; \
	  for tb in seq reset; do \
	    run=$(LOGIC)/tb_$${tb}_$$view; \
	    iverilog -g2012 -o $$run.vvp tests/logic/tb_$$tb.sv $$src || exit 1; \
	    vvp -n $$run.vvp > $$run.log 2>&1; \
	    grep '^FAIL' $$run.log; \
	    nf=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $$run.log | tail -1); \
	    nx=$$(sed -n 's/^x_outputs = \([0-9]*\)$$/\1/p' $$run.log | tail -1); \
	    if [ -z "$$nf" ] || [ -z "$$nx" ]; then echo "logic-test: tb_$$tb on $$view did not finish; see $$run.log"; exit 1; fi; \
	    echo "tb_$${tb}_$$view: failures $$nf, x_outputs $$nx"; \
	    f=$$((f + nf)); x=$$((x + nx)); \
	  done; \
	done; \
	echo "failures = $$f"; \
	echo "x_outputs = $$x"

# ---------------- layout ----------------
CORE_GDS := build/layout/core.gds

.PHONY: layout layout-png
layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py cells/core.spice
	$(PYTHON_EXE) layout/core.py $@

layout-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/core_png.py $(CORE_GDS) docs/img/core_layout.png

# ---------------- model ----------------
MODEL_OSDI := build/model/vmsece.osdi

.PHONY: model charge pstore typical-params
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/vmsece.va
	mkdir -p build/model
	openvaf $< -o $@

# The model alone charges 47 uF from 1.8 to 3.0 V at Voc 0.6, 1.0 and 2.0 V with the typical
# parameters (model/typical_params.txt); prints the table, draws docs/img/charge.png.
MODEL_PARAMS := model/typical_params.txt
MODEL_RUN    := build/signoff/vmsece

charge: $(MODEL_OSDI)
	python3 scripts/charge.py $(MODEL_PARAMS) docs/img/charge.png

# P_STORE against Voc from the model, with the whole-circuit runs at tt of the last sign-off
# run (MODEL_RUN) as points: docs/img/pstore.png.
pstore: $(MODEL_OSDI)
	python3 scripts/pstore_plot.py $(MODEL_PARAMS) $(MODEL_RUN)/spec docs/img/pstore.png

# model/typical_params.txt from the model bench's run at tt in MODEL_RUN
typical-params:
	@test -f $(MODEL_RUN)/spec/model/tt/params.txt || { echo "no model run at tt in $(MODEL_RUN)"; exit 1; }
	{ echo "# generated by make typical-params from the model bench's run at tt ($(MODEL_RUN))"; \
	  grep -v '^#' $(MODEL_RUN)/spec/model/tt/params.txt; } > $(MODEL_PARAMS)

# ---------------- area ----------------
# The macro's area estimated from its devices, with the drawn core's bounding box: a table
# for docs/datasheet.md.
.PHONY: area
area: logic layout
	$(PYTHON_EXE) scripts/area.py $(CORE_GDS)

# ---------------- clean ----------------
clean:
	rm -rf $(LOGIC) build/flow build/signoff build/layout build/extracted build/model

# ---------------- the main job, the tests, the plots ----------------
CONFIGS := $(filter-out %.limits.toml,$(shell git ls-files 'signoff/*.toml' 2>/dev/null || ls signoff/*.toml))
SIM_RUN := build/signoff/vmsece.sim.vmsece/spec/vmsece/tt

.PHONY: sim test unit plots
sim: logic layout
	signoff sim signoff/vmsece.toml vmsece --corner tt

unit:
	python3 -m pytest -q tests

test: logic layout model unit
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

plots:
	python3 scripts/plots.py $(SIM_RUN) docs/img/vmsece_tt.png \
	  "vmsece, Voc 2.0 V, VSTORE 2.5 V, tt, schematic with the extracted core (signoff sim signoff/vmsece.toml vmsece --corner tt)"
	python3 scripts/plots.py build/signoff/vmsece.sim.sece/spec/sece/tt docs/img/sece_tt.png \
	  "sece, Voc 1.0 V, VSTORE 2.5 V, tt, schematic with the extracted core (signoff sim signoff/vmsece.toml sece --corner tt)"

# ---------------- crossings (outside CI) ----------------
# Each block's shortest bench at the crossings of the specification's ranges; writes
# docs/crossings.md (committed, with its generator scripts/crossings.py).
.PHONY: crossings
crossings: logic layout
	python3 scripts/crossings.py -j 4

# ---------------- flow ----------------
# The sequencer through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) into build/flow/, timed
# at the slow and fast corners with a 5% derate; prints drc_violations, antenna_violations and
# the four slacks (scripts/flow.sh). Four cores.
.PHONY: flow
flow: $(SEQ_SYN)
	@NUM_CORES=4 bash scripts/flow.sh

# galram build. Everything built goes under build/.

PYTHON  ?= python3
NGSPICE ?= ngspice
# ngspice's script that runs Verilator and links a d_cosim shared library.
VLNGGEN ?= $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/vlnggen

COSIM_DIR := build/cosim
STIM_DIR  := build/stim

SEQ_RTL   := rtl/galram_seq.sv
SEQ_COSIM := $(COSIM_DIR)/galram_seq_cosim.so

OPS  := $(wildcard tests/cases/*.ops)
DSRC := $(patsubst tests/cases/%.ops,$(STIM_DIR)/%.dsrc,$(OPS))

.PHONY: all cosim stim tables layout layout-png test sim flow check signoff pending results plots cross-wires crossings crossings-small margin model sweeps clean

# Everything the benches need, built from source.
all: cosim stim tables layout

# The sequencer as a d_cosim model. vlnggen names the library after its first
# argument ending in .v, so the wrapper is copied under that name; it builds in
# the current folder, so it runs inside build/cosim, from a clean object folder.
cosim: $(SEQ_COSIM)

$(SEQ_COSIM): rtl/galram_seq_cosim.sv $(SEQ_RTL)
	@test -f "$(VLNGGEN)" || { echo "error: vlnggen not found at $(VLNGGEN)" >&2; exit 1; }
	mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/galram_seq_cosim_obj_dir $@ $(COSIM_DIR)/inputs.h
	cp rtl/galram_seq_cosim.sv $(COSIM_DIR)/galram_seq_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) -b "$(abspath $(VLNGGEN))" galram_seq_cosim.v \
	    $(abspath $(SEQ_RTL)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log >&2; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log >&2; \
	    echo "error: vlnggen did not build $@" >&2; exit 1; }

# d_source vector files for the whole-macro decks, one per ops file.
stim: $(DSRC)

$(STIM_DIR)/%.dsrc: tests/cases/%.ops galram/stimulus.py
	$(PYTHON) -m galram.stimulus $< $@ $(STIM_DIR)/$*.ic

# Sizing tables (gm/ID, current density, gain, fT, FO4 at the corners).
tables:
	$(PYTHON) -m galram.tables

# The array's layout (gdstk), read by signoff/galram_array.toml.
LAYOUT_DIR := build/layout
layout: $(LAYOUT_DIR)/galram_array.gds

$(LAYOUT_DIR)/galram_array.gds: layout/array.py
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/array.py $@

# docs/array.png and docs/cell.png from the GDS, and the area table of docs/layout.md
# (needs matplotlib, outside CI).
layout-png: layout
	$(PYTHON) layout/png.py $(LAYOUT_DIR)/galram_array.gds docs

test:
	$(PYTHON) -m pytest -q tests

# The whole macro's pattern at typical, on transistors: what it wrote and read,
# and the errors.
SIM_RUN := build/signoff/galram.sim.pattern/spec/pattern/tt
sim: cosim stim
	signoff sim signoff/galram.toml pattern --corner tt --samples 0
	$(PYTHON) -m galram.pattern --table --vdd 1.8 tests/cases/pattern.ops $(SIM_RUN)/pattern.txt

# The sequencer through the stock ORFS flow on sky130hd, built in build/flow/:
# slack at the slow and fast corners, route violations, each output's clock to
# output and the launch skew between the outputs. The flow bench runs the same.
flow:
	$(PYTHON) flow/flow.py

# The tests, then signoff on each configuration in signoff/ (the locked limits
# files are included by them, not run alone), then the pending list.
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))
check: all test
	@status=0; for c in $(CONFIGS); do \
	    echo "== signoff run $$c"; MAKEFLAGS= MFLAGS= signoff run $$c || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

signoff: all
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

pending:
	@echo "== signoff/pending: rows, cells and faults not met or not built yet"
	@cat signoff/pending

# The README's and the datasheet's tables of results from the last `make check`
# (build/signoff/galram, or RUN_DIR): RUN names the run, e.g.
# make results RUN=".ci/run on a clean clone, 2026-12-25".
RUN     ?= make check, $(shell date -u +%Y-%m-%d)
RUN_DIR ?= build/signoff/galram
ARRAY_DIR ?= $(dir $(RUN_DIR))galram_array
results:
	$(PYTHON) -m galram.results $(RUN_DIR) --array $(ARRAY_DIR) --run "$(RUN)"

# The datasheet's curves (docs/*.png) from the same run folder and from the last
# `make sweeps`; every input must be there.
plots:
	$(PYTHON) -m galram.plots $(RUN_DIR) --run "$(RUN)" --sweeps $(SWEEP_OUT) --out docs

# Each block's shortest bench once at the crossings of process, supply and
# temperature, outside CI: two configurations in crossings/, one for each end of
# the capacitance (the MIM by the corner, the wire loads by crossings/wires.py).
# docs/crossings.md records the results. The small benches' mismatch rows keep
# their samples; the whole-macro benches run one nominal run a corner. Logs and
# tables go to build/crossings/BENCH-END/.
CROSS_ENDS    := low high
CROSS_low     := ss_hv_cold,fs_lv_cold
CROSS_high    := ff_lv_hot,sf_hv_hot
CROSS_JOBS    ?= 2
CROSS_SMALL   := loop wm snm sa_offset
CROSS_MACRO   := burst seq_smoke

cross-wires:
	$(PYTHON) crossings/wires.py 0.8 build/crossings/wires_low
	$(PYTHON) crossings/wires.py 1.2 build/crossings/wires_high

# One bench at one end's corners: the whole-macro benches with --samples 0.
define cross_bench
echo "== $$b at $(CROSS_$(1))"; \
case " $(CROSS_MACRO) " in *" $$b "*) only="--samples 0";; *) only="";; esac; \
signoff sim crossings/galram_crossings_$(1).toml $$b --corner $(CROSS_$(1)) $$only \
    -j $(CROSS_JOBS) --out build/crossings/$$b-$(1) > build/crossings/$$b-$(1).log 2>&1 \
    || status=1; \
cat build/crossings/$$b-$(1).log
endef

crossings-small: cross-wires
	@status=0; for b in $(CROSS_SMALL); do \
	    $(call cross_bench,low); $(call cross_bench,high); done; exit $$status

crossings: cosim stim cross-wires
	@status=0; for b in $(CROSS_SMALL) $(CROSS_MACRO); do \
	    $(call cross_bench,low); $(call cross_bench,high); done; exit $$status

# The burst with the periphery's estimated wire loads x 1.5 and the array from its
# extraction, outside CI: the margin left in the GNDH window (docs/crossings.md).
MARGIN_CORNERS ?= ff_hot,sf_cold
margin: cosim stim
	$(PYTHON) crossings/wires.py 1.5 build/crossings/wires_x1.5
	signoff sim crossings/galram_margin.toml burst --corner $(MARGIN_CORNERS) --samples 0 \
	    -j 2 --out build/crossings/burst-margin

# The sequencer's self-checking bench around the model, and its reset test, in
# Icarus: prints failures and reset_unknowns (signoff's logic bench runs this).
# A missing tool or a failed compile stops with an error and prints no figure.
# The RTL carries no timescale and takes the bench's.
IVERILOG   ?= iverilog
VVP        ?= vvp
LOGIC_DIR  ?= build/logic
LOGIC_SRC  := $(SEQ_RTL) model/galram_model.sv
LOGIC_TB   := galram_seq_tb galram_seq_reset_tb

.PHONY: logic
logic:
	@for tool in $(IVERILOG) $(VVP); do command -v $$tool >/dev/null 2>&1 \
	    || { echo "error: $$tool not found" >&2; exit 1; }; done
	@mkdir -p $(LOGIC_DIR)
	@for tb in $(LOGIC_TB); do \
	    $(IVERILOG) -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/$$tb.vvp tb/$$tb.sv $(LOGIC_SRC) \
	    || exit 1; done
	@for tb in $(LOGIC_TB); do $(VVP) -n $(LOGIC_DIR)/$$tb.vvp || exit 1; done

# The model bench (model_agreement) at one corner while designing: make model CORNER=ss_cold.
CORNER ?= tt
model: cosim stim
	signoff sim signoff/galram.toml model --corner $(CORNER)

# Write margin against supply and GNDH, and leakage against temperature, model
# beside schematic, outside CI: the sweeps bench at each corner (two at a time),
# then docs/sweeps.md from their run folders.
SWEEP_CORNERS ?= tt fs_hot ff_hot
SWEEP_OUT     := build/sweeps
empty :=
space := $(empty) $(empty)
comma := ,
sweeps:
	@status=0; \
	signoff sim signoff/galram.toml sweeps --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) \
	    -j 2 --out $(SWEEP_OUT) || status=1; \
	$(PYTHON) -m galram.sweeps --report docs/sweeps.md --command "make sweeps" \
	    $(addprefix $(SWEEP_OUT)/spec/sweeps/,$(SWEEP_CORNERS)) || status=1; \
	exit $$status

clean:
	rm -rf $(COSIM_DIR) $(STIM_DIR) $(LAYOUT_DIR) build/tables build/signoff build/crossings build/flow build/sweeps

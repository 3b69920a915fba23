# galram build. Everything built goes under build/.

PYTHON  ?= python3

# A whole-macro ngspice run holds 2.3 GB of kit model copies and walks them on
# every iteration. glibc backs its heap with transparent huge pages when asked,
# which cut an ss_cold burst from 240 to 219 s on the same time points (fewer TLB
# misses); the figures are bit for bit the same. Where the kernel gives no huge
# pages the setting does nothing.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1
NGSPICE ?= ngspice
# ngspice's script that runs Verilator and links a d_cosim shared library.
VLNGGEN ?= $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/vlnggen

COSIM_DIR := build/cosim
STIM_DIR  := build/stim

SEQ_RTL   := rtl/galram_seq.sv
SEQ_COSIM := $(COSIM_DIR)/galram_seq_cosim.so

OPS  := $(wildcard tests/cases/*.ops)
DSRC := $(patsubst tests/cases/%.ops,$(STIM_DIR)/%.dsrc,$(OPS))

.PHONY: all cosim stim tables layout layout-png test sim flow check signoff pending results plots cross-wires crossings crossings-small margin rail model sweeps clean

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

# The drawn leaves (gdstk), one script a leaf: layout/array.py gives
# galram_array.gds, layout/rowdec.py galram_rowdec.gds and so on. The leaves take
# the array's pitch from layout/array.py. Read by signoff/galram_<leaf>.toml and
# signoff/galram.toml.
LAYOUT_DIR     := build/layout
LAYOUT_SCRIPTS := $(filter-out layout/png.py,$(wildcard layout/*.py))
LAYOUT_GDS     := $(patsubst layout/%.py,$(LAYOUT_DIR)/galram_%.gds,$(LAYOUT_SCRIPTS))
layout: $(LAYOUT_GDS)

$(LAYOUT_DIR)/galram_%.gds: layout/%.py layout/array.py
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/$*.py $@

# docs/array.png, docs/cell.png and a plot of each periphery leaf from the GDS, and
# the area table of docs/layout.md (needs matplotlib, outside CI).
layout-png: layout
	$(PYTHON) layout/png.py $(LAYOUT_DIR)/galram_array.gds docs

# The tests; the device-count test extracts each drawn leaf, so the layout comes first.
test: layout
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
# The drawn leaves' configurations are short and mostly single-threaded (DRC,
# LVS, extraction, a few seconds a run), so they run beside the macro's, one core
# each, and fill the cores its last long runs leave idle; their output follows
# the macro's.
LEAF_CONFIGS := $(filter-out signoff/galram.toml,$(CONFIGS))
check: all test
	@status=0; mkdir -p build/signoff; \
	for c in $(LEAF_CONFIGS); do n=$$(basename $$c .toml); rm -f build/signoff/$$n.rc; \
	    ( MAKEFLAGS= MFLAGS= signoff run $$c -j 1 > build/signoff/$$n.log 2>&1; \
	      echo $$? > build/signoff/$$n.rc ) & \
	done; \
	echo "== signoff run signoff/galram.toml"; \
	MAKEFLAGS= MFLAGS= signoff run signoff/galram.toml || status=1; \
	wait; \
	for c in $(LEAF_CONFIGS); do n=$$(basename $$c .toml); \
	    echo "== signoff run $$c (beside the macro's, one core)"; cat build/signoff/$$n.log; \
	    test "$$(cat build/signoff/$$n.rc 2>/dev/null)" = 0 || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

signoff: all
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

pending:
	@echo "== signoff/pending: rows, cells and faults not met or not built yet"
	@cat signoff/pending

# The README's and the datasheet's tables of results from the last `make check`
# (build/signoff/galram, or RUN_DIR): RUN names the run, CHECK_SECONDS is make
# check's time from its log and CROWDING how much faster a whole-macro run is two
# at a time than eight at a time on that host, e.g.
# make results RUN=".ci/run on a clean clone, 2026-12-25" CHECK_SECONDS=2234 CROWDING=1.2
RUN     ?= make check, $(shell date -u +%Y-%m-%d)
RUN_DIR ?= build/signoff/galram
LEAF_DIRS ?= $(patsubst signoff/%.toml,$(dir $(RUN_DIR))%,$(filter-out signoff/galram.toml,$(CONFIGS)))
results:
	@test -n "$(CHECK_SECONDS)" -a -n "$(CROWDING)" \
	    || { echo "error: set CHECK_SECONDS and CROWDING" >&2; exit 1; }
	$(PYTHON) -m galram.results $(RUN_DIR) --run "$(RUN)" $(addprefix --leaf ,$(LEAF_DIRS)) \
	    $(addprefix --also ,$(LEAF_DIRS)) --check-seconds $(CHECK_SECONDS) --crowding $(CROWDING)

# The datasheet's curves (docs/*.png) from the same run folder and from the last
# `make sweeps`; every input must be there.
plots:
	$(PYTHON) -m galram.plots $(RUN_DIR) --run "$(RUN)" --sweeps $(SWEEP_OUT) --out docs

# Each block's shortest bench once at the crossings of process, supply and
# temperature, outside CI: two configurations in crossings/, one for each end of
# the capacitance (the MIM by the corner, the generator's wire loads by
# crossings/wires.py; the drawn leaves come from their extractions).
# docs/crossings.md records the results. The small benches' mismatch rows keep
# their samples; the whole-macro benches run one nominal run a corner. Logs and
# tables go to build/crossings/BENCH-END/.
CROSS_ENDS    := low high
CROSS_low     := ss_hv_cold,fs_lv_cold
CROSS_high    := ff_lv_hot,sf_hv_hot
CROSS_JOBS    ?= 2
CROSS_SMALL   := loop wm snm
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

# The burst with the generator's estimated wire loads x 1.5 and every other leaf
# from its extraction, outside CI: the margin left in the GNDH window.
MARGIN_CORNERS ?= ff_hot,sf_cold
margin: cosim stim
	$(PYTHON) crossings/wires.py 1.5 build/crossings/wires_x1.5
	signoff sim crossings/galram_margin.toml burst --corner $(MARGIN_CORNERS) --samples 0 \
	    -j 2 --out build/crossings/burst-margin

# The array with its resistance extracted (array_parasitics = rc), outside CI: the
# burst at ff_hot and sf_cold beside the same burst on the capacitance-only array.
# The rc runs are several times slower than the burst bench's time-out, so
# signoff sim only prepares their folders there and galram/rail.py runs each deck
# to its end by hand, with gndh at the pull-down source farthest from the pin
# written beside the pin's; the burst's own figures then come from its post.
RAIL_CORNERS ?= ff_hot sf_cold
BURST_POST = $(shell sed -n 's/^post = "\(python3 -m galram.burst .*\)"$$/\1/p' signoff/galram.toml)
rail: cosim stim
	signoff sim signoff/galram.toml burst --corner $(subst $(space),$(comma),$(RAIL_CORNERS)) \
	    --samples 0 -j 2 --out build/rail/c
	-signoff sim signoff/galram.toml burst --corner $(subst $(space),$(comma),$(RAIL_CORNERS)) \
	    --samples 0 -j 2 -D array_parasitics=rc --out build/rail/rc
	@for c in $(RAIL_CORNERS); do d=build/rail/rc/spec/burst/$$c; \
	    echo "== $$c: the rc burst run by hand, gndh at the farthest pull-down source"; \
	    $(PYTHON) -m galram.rail $$d tests/cases/burst.ops build/rail/rc/spice || exit 1; \
	    export SIGNOFF_DIR=$$d SIGNOFF_VDD=$$(sed -n "s/^\.param vdd=//p" $$d/run.sp | head -n 1); \
	    sh -c "$(BURST_POST)" || exit 1; done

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

# ----------------------------------------------------------------------------
# Makefile  Build, sign-off and tests of aartil
# ----------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
export PDK_ROOT

MAGIC     = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIBRARY   = $(wildcard aartil/*.tcl)
SIZES     = cells/aartil_ota/sizes.tcl cells/aartil_ota/overrides.tcl
PORTS     = cells/aartil_ota/ports.tcl
SETUP     = xschemrc $(SIZES) $(PORTS) scripts/netlist.sh scripts/port_order.tcl
NETLIST   = build/netlist/aartil_ota.spice
BENCHES   = build/benches/ac.spice build/benches/large.spice build/benches/mc.spice
GDS       = build/gds/aartil_ota.gds
EXTRACTED = build/signoff/ota/netlists/aartil_ota.spice
WIRING    = sizing/wiring.tcl
CACE_ENV  = .venv
CACE      = $(CACE_ENV)/bin/cace
DATASHEET = benches/cace/aartil_ota.yaml

.PHONY: all lut lut-tables lut-test size adopt-sizes size-check
.PHONY: netlist layout views adopt-views signoff finger-check wiring caps clean
.PHONY: test unit magic-test caps-test netlist-test symbol-test layout-test
.PHONY: loopgain-test acfig-test mc-test large-test pass-test settling-hand-test settling-hand
.PHONY: step-error-hand-test step-error-hand
.PHONY: lef-test finger-test size-check-test sizing-test mc200 mc-summary-test
.PHONY: cace-install cace-smoke datasheet cace-deck-test cace-datasheet-test cace-smoke-test
.PHONY: prims-cells prims-layout prims-schematic adopt-prims prims-signoff prims-test
.PHONY: prims-bench-test

all: signoff

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

LUT_RUNS      := $(shell tclsh sizing/sweep.tcl runs)
LUT_TABLES     = $(LUT_RUNS:%=build/lut/%.csv) $(LUT_RUNS:%=build/lut/%_junction.csv) \
                 $(LUT_RUNS:%=build/lut/%_width.csv)
LUT_SOURCES    = sizing/sweep.tcl sizing/sweep.sh sizing/csv.awk sizing/sweep_csv.awk \
                 sizing/junction_csv.awk sizing/width_csv.awk

# Every run is one single-threaded ngspice process, so the runs are spread
# over all the cores this make may use.
lut:
	@test -n "$(LUT_RUNS)" || { echo "sizing/sweep.tcl named no runs"; exit 1; }
	@$(MAKE) --no-print-directory -j$$(nproc) lut-tables

lut-tables: $(LUT_TABLES)

build/lut/%.csv: $(LUT_SOURCES)
	sizing/sweep.sh $*

# sweep.sh writes the junction table last, so it and the width table are
# only missing when removed outside make.
build/lut/%_junction.csv: build/lut/%.csv
	@test -f $@ || sizing/sweep.sh $*

build/lut/%_width.csv: build/lut/%.csv
	@test -f $@ || sizing/sweep.sh $*

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

SIZING_PARTS  := $(shell tclsh sizing/size_ota.tcl parts)
SIZING_INPUTS  = $(LUT_TABLES) sizing/size_ota.tcl sizing/model.tcl sizing/lut.tcl \
                 sizing/limits.tcl sizing/targets.tcl sizing/wiring.tcl \
                 signoff/ota.limits.toml cells/aartil_ota/rows.tcl $(LIBRARY)

# The search parts are single processes, spread like the sweeps.
# A search part holds up to 4 GB of device tables, so no more parts run at
# once than the free memory holds.
size:
	@test -n "$(SIZING_PARTS)" || { echo "sizing/size_ota.tcl named no search parts"; exit 1; }
	@$(MAKE) --no-print-directory lut
	@jobs=$$(awk -v cores=$$(nproc) '/^MemAvailable:/ { n = int($$2 / 4194304); print (n < 1 ? 1 : (n < cores ? n : cores)) }' /proc/meminfo); \
	test -n "$$jobs" || { echo "size: no MemAvailable in /proc/meminfo"; exit 1; }; \
	$(MAKE) --no-print-directory -j$$jobs build/sizing/sizes.tcl

build/sizing/part/%.txt: $(SIZING_INPUTS)
	tclsh sizing/size_ota.tcl search --part $* --out $@

build/sizing/sizes.tcl: $(SIZING_PARTS:%=build/sizing/part/%.txt) cells/aartil_ota/sizes.tcl
	tclsh sizing/size_ota.tcl size

# sizes.tcl is generated; a [[rebuilt]] entry of signoff/ota.toml holds the
# committed copy equal to a fresh make size.
adopt-sizes: size
	cp build/sizing/sizes.tcl cells/aartil_ota/sizes.tcl

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLIST) $(BENCHES)

$(NETLIST): cells/aartil_ota/aartil_ota.sch $(SETUP)
	scripts/netlist.sh $< $@ --subckt

build/benches/%.spice: benches/%.sch cells/aartil_ota/aartil_ota.sym $(SETUP) scripts/bench_deck.sh scripts/cace_deck.py
	scripts/bench_deck.sh $< $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(GDS)

$(GDS): cells/aartil_ota/layout.tcl cells/aartil_ota/rows.tcl $(SIZES) $(PORTS) $(LIBRARY) scripts/magic_batch.tcl
	@mkdir -p build/gds
	AARTIL_SCRIPT=$< $(MAGIC) scripts/magic_batch.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep "^aartil_ota:" build/layout.log

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# Built views go to build/views; make adopt-views copies them into views/,
# which CI never writes.
views: build/views/aartil_ota.lef

build/views/aartil_ota.lef: $(GDS) scripts/lef.tcl $(LIBRARY)
	@mkdir -p build/views
	AARTIL_SCRIPT=scripts/lef.tcl $(MAGIC) scripts/magic_batch.tcl > build/views/lef.log 2>&1 || { tail -20 build/views/lef.log; exit 1; }

adopt-views: views
	cp build/views/aartil_ota.lef views/aartil_ota.lef

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# The configuration takes the port order from build/ports.toml, written
# from the port table.
signoff: size netlist layout views build/ports.toml
	signoff run signoff/ota.toml

build/ports.toml: $(PORTS) scripts/port_order.tcl
	@mkdir -p build
	tclsh scripts/port_order.tcl $(PORTS) toml > $@.tmp && mv $@.tmp $@

# ----------------------------------------------------------------------------
# Primitive cells
# ----------------------------------------------------------------------------

PRIMS_TABLE    = cells/prims/matrix.tcl
PRIMS_READER   = $(PRIMS_TABLE) cells/prims/cells.tcl cells/aartil_ota/rows.tcl $(SIZES) $(LIBRARY)
PRIMS_CELLS   := $(shell tclsh cells/prims/cells.tcl names)
PRIMS_GDS      = $(PRIMS_CELLS:%=build/gds/%.gds)

prims-cells:
	@test -n "$(PRIMS_CELLS)" || { tclsh cells/prims/cells.tcl names; exit 1; }

prims-layout: prims-cells $(PRIMS_GDS)

prims-schematic: build/prims/prims.spice

# Magic draws every cell in one run.
$(PRIMS_GDS) &: cells/prims/layout.tcl $(PRIMS_READER) scripts/magic_batch.tcl
	@mkdir -p build/prims
	AARTIL_SCRIPT=$< $(MAGIC) scripts/magic_batch.tcl > build/prims/layout.log 2>&1 || { tail -20 build/prims/layout.log; exit 1; }
	@grep -c ' ports$$' build/prims/layout.log | sed 's/$$/ primitive cells drawn/'

build/prims/prims.spice: cells/prims/schematic.tcl $(PRIMS_READER)
	@mkdir -p build/prims
	tclsh $< $@

build/prims/cells.toml: $(PRIMS_READER)
	@mkdir -p build/prims
	tclsh cells/prims/cells.tcl toml > $@.tmp && mv $@.tmp $@

# The schematics are generated; a [[rebuilt]] entry of signoff/prims.toml
# holds the committed copy equal to a fresh build.
adopt-prims: build/prims/prims.spice
	cp build/prims/prims.spice cells/prims/prims.spice

prims-signoff: prims-layout build/prims/prims.spice build/prims/cells.toml
	signoff run signoff/prims.toml

# ----------------------------------------------------------------------------
# Monte Carlo, 200 samples
# ----------------------------------------------------------------------------

MC200_SAMPLES = 200
MC200_CORES   = 3
MC200         = build/mc200

# signoff sim runs the corners of the offset row on the extracted netlist.
# Its exit status is kept in the run record rather than stopping make, so the
# summary still names what was read and fails on the failed runs.
mc200: netlist layout views build/ports.toml
	rm -rf $(MC200)
	@mkdir -p $(MC200)
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	if [ -n "$$(git status --porcelain --untracked-files=no)" ]; then commit=$$commit-dirty; fi; \
	command="signoff sim signoff/ota.toml mc --samples $(MC200_SAMPLES) -j $(MC200_CORES) --out $(MC200)/runs"; \
	echo "$$command"; \
	started=$$(date -u '+%Y-%m-%d %H:%M:%S UTC'); \
	status=0; \
	OMP_NUM_THREADS=1 $$command > $(MC200)/sim.log 2>&1 || status=$$?; \
	finished=$$(date -u '+%Y-%m-%d %H:%M:%S UTC'); \
	tail -n 4 $(MC200)/sim.log; \
	printf '%-10s%s\n' folder runs log sim.log commit "$$commit" started "$$started" finished "$$finished" \
	    command "$$command" status "$$status" > $(MC200)/run.txt
	python3 scripts/mc_summary.py $(MC200)/run.txt --samples $(MC200_SAMPLES) \
	    --limits signoff/ota.limits.toml --out $(MC200)/summary.md

# ----------------------------------------------------------------------------
# Finger check
# ----------------------------------------------------------------------------

# lvs compares W and L after parallel fingers are merged, so a finger count
# or finger width that differs between schematic and layout passes it. The
# old extraction is removed first, so that a failed one is never read.
finger-check: $(NETLIST) $(GDS) build/ports.toml
	rm -f build/extracted/aartil_ota.spice
	signoff extract signoff/ota.toml aartil_ota
	python3 scripts/fingers.py $(NETLIST) build/extracted/aartil_ota.spice

# ----------------------------------------------------------------------------
# Sizing acceptance
# ----------------------------------------------------------------------------

# The predictions of sizing/size_ota.tcl against signoff sim on the schematic:
# ac at tt, ss_3v0_m40 and tt_3v6_125, and 40 mismatch samples of mc at
# tt_3v0_125.
# The section is added to build/sizing/report.md, so make size runs first.
size-check: size $(NETLIST) $(BENCHES) build/ports.toml
	tclsh sizing/check.tcl

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

# CACE lives in its own environment outside build/, which make clean and CI
# empty.
cace-install: $(CACE)

$(CACE):
	python3 -m venv $(CACE_ENV)
	$(CACE_ENV)/bin/pip install --quiet 'cace==2.13.*'

# ac at tt on the schematic, with CACE's own netlists of the bench and cell
cace-smoke: $(CACE)
	$(CACE_ENV)/bin/python scripts/cace_smoke.py $(DATASHEET) ac build/cace/smoke

# Every parameter of the datasheet on the schematic, not run in CI. The
# extracted figures come from signoff.
datasheet: $(CACE)
	@mkdir -p build/cace/home/.xschem
	HOME=$(CURDIR)/build/cace/home OMP_NUM_THREADS=1 $(CACE) $(DATASHEET) -s schematic -j 3 --no-progress-bar

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	tclsh tests/test_aartil.tcl
	tclsh tests/test_matched.tcl

prims-test:
	tclsh tests/test_prims_matrix.tcl

magic-test:
	@mkdir -p build/tests
	AARTIL_SCRIPT=tests/test_mos_magic.tcl $(MAGIC) scripts/magic_batch.tcl > build/tests/magic.log 2>&1 || { cat build/tests/magic.log; exit 1; }
	@grep -E "^(ok|FAIL)|passed," build/tests/magic.log

loopgain-test: build/benches/mc.spice build/benches/large.spice
	bash tests/test_loopgain.sh

caps-test:
	bash tests/test_net_caps.sh

netlist-test:
	bash tests/test_netlist.sh

symbol-test:
	bash tests/test_symbol.sh

layout-test:
	bash tests/test_layout_sizes.sh

acfig-test:
	bash tests/test_ac_figures.sh

mc-test:
	bash tests/test_mc_bench.sh

large-test: build/benches/large.spice build/benches/mc.spice
	bash tests/test_large_bench.sh

pass-test:
	bash tests/test_pass.sh

settling-hand-test:
	bash tests/test_settling_hand.sh

step-error-hand-test:
	bash tests/test_step_error_hand.sh

lef-test: layout
	bash tests/test_lef.sh

finger-test:
	bash tests/test_fingers.sh

mc-summary-test:
	python3 tests/test_mc_summary.py

prims-bench-test:
	bash tests/test_prims_benches.sh

cace-deck-test:
	bash tests/test_cace_deck.sh

cace-datasheet-test: $(CACE)
	bash tests/test_cace_datasheet.sh

# The comparison with signoff sim reads the figures of the smoke run.
cace-smoke-test: cace-smoke $(NETLIST) build/benches/ac.spice build/ports.toml
	bash tests/test_cace_smoke.sh

# The model runs on a stub operating point, so no device table is needed.
sizing-test:
	tclsh tests/test_sizing.tcl

# The second simulation compares the built tables with ngspice.
lut-test: lut
	tclsh tests/test_lut.tcl
	tclsh tests/test_lut_sim.tcl

# The inverted-ratio case runs the whole check, so it needs the netlists.
size-check-test: $(NETLIST) $(BENCHES) build/ports.toml
	bash tests/test_size_check.sh

test: unit prims-test magic-test caps-test netlist-test symbol-test layout-test loopgain-test acfig-test mc-test \
      large-test pass-test settling-hand-test step-error-hand-test mc-summary-test prims-bench-test \
      lef-test finger-test cace-deck-test cace-datasheet-test cace-smoke-test lut-test sizing-test \
      size-check-test size-check signoff prims-signoff caps settling-hand step-error-hand

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# extractor's total wiring capacitance in the last sign-off run
WIRING_TOTAL = python3 -c 'import json; print(json.load(open("build/signoff/ota/report.json"))["figures"]["aartil_ota.wiring_fF"])'

# Per-net wiring capacitance of the netlist that the last sign-off run
# simulated. It fails when n1, n2 or n5 is more than 2 fF from the wiring
# that the sizing took, so the sizing never rests on a layout that is gone.
caps:
	@mkdir -p build/reports
	@status=0; \
	python3 scripts/net_caps.py $(EXTRACTED) n1 n2 n5 out tail --total-ff "$$($(WIRING_TOTAL))" \
	    --against $(WIRING) > build/reports/net_caps.md || status=$$?; \
	cat build/reports/net_caps.md; exit $$status

# Closed form of slew and linear settling at tt against the large bench of the
# last sign-off run.
settling-hand: build/benches/large.spice
	tclsh benches/checks/settling_hand.tcl

# Step error of the large bench at ff_3v6_125 against the integral of
# 1 / (1 + A) over the loop gains of the last sign-off run.
step-error-hand:
	tclsh benches/checks/step_error_hand.tcl

# The commit is marked dirty when cells/ or aartil/ differ from it, because
# the layout that signoff extracted then belongs to no commit.
wiring:
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	if [ -n "$$(git status --porcelain -- cells aartil)" ]; then commit=$$commit-dirty; fi; \
	lengths=$$(tclsh sizing/size_ota.tcl lengths --sizes cells/aartil_ota/sizes.tcl \
	    --overrides cells/aartil_ota/overrides.tcl) || exit 1; \
	python3 scripts/net_caps.py $(EXTRACTED) n1 n2 n5 out --total-ff "$$($(WIRING_TOTAL))" \
	    --write $(WIRING) --commit $$commit --lengths $$lengths

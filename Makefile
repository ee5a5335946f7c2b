# ----------------------------------------------------------------------------
# Makefile    Ranfet: device tables, gilbert_mult, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MODELS   := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
DESIGN   := designs/gilbert_mult
BUILD    := build/gilbert_mult
CONFIG   := signoff/gilbert_mult.toml
REPORT   := build/signoff/gilbert_mult

NETLIST  := $(DESIGN)/gilbert_mult.spice $(DESIGN)/bias.spice $(DESIGN)/harness.spice
LAYOUT   := $(BUILD)/gilbert_mult.mag $(BUILD)/gilbert_mult.gds $(BUILD)/gilbert_mult.lef
SOURCES  := $(DESIGN)/sizes.tcl $(DESIGN)/rows.tcl $(DESIGN)/ports.tcl

# device tables: one ngspice process a corner, as many at once as cores;
# the marker is written by ranfet once every corner is in place
JOBS       ?= $(shell nproc 2>/dev/null || echo 1)
TABLES_DIR ?= build/tables
RUNS_DIR   ?= build/runs
TABLES     := $(TABLES_DIR)/built
TABLE_SOURCES := bin/ranfet $(wildcard decks/*) signoff/gilbert_mult.limits.toml \
            $(addprefix lib/ranfet/,corners.tcl devices.tcl deck.tcl table.tcl extract.tcl flicker.tcl fit.tcl runner.tcl worker.tcl)

# every target but clean needs the kit
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(wildcard $(MAGICRC)),)
$(error PDK_ROOT='$(PDK_ROOT)' holds no sky130A Magic set-up ($(MAGICRC)); set PDK_ROOT to the folder that holds sky130A)
endif
ifeq ($(wildcard $(MODELS)),)
$(error PDK_ROOT='$(PDK_ROOT)' holds no sky130A model library ($(MODELS)); set PDK_ROOT to the folder that holds sky130A)
endif
endif

.PHONY: all tables devices size size-study solver-study predict netlist layout views report study test signoff check bench-tables clean

all: tables netlist layout report predict

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES)
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) tclsh bin/ranfet tables --jobs $(JOBS) --tables $(TABLES_DIR) --runs $(RUNS_DIR) --marker $@

# doc/devices.md from the tables; figures.test compares it with a fresh
# report
devices: tables
	tclsh bin/ranfet report

# build time, disk and memory of the whole set on 2 cores, and the
# lookup rate; a benchmark, not a test
bench-tables:
	PDK_ROOT=$(PDK_ROOT) tclsh tests/bench_tables.tcl

# ----------------------------------------------------------------------------
# Sizing and prediction
# ----------------------------------------------------------------------------

# sizes.tcl is generated from the tables and committed; sizes.test holds
# it to what the design script gives
size: tables
	tclsh $(DESIGN)/size.tcl

# the sizing study of every point tried, kept as a generated document,
# with the records of the attempts at the row under mismatch
size-study: tables
	tclsh $(DESIGN)/size.tcl --study --jobs $(JOBS) --attempts doc/gilbert_mult_attempts > doc/gilbert_mult_sizing.md.part
	mv doc/gilbert_mult_sizing.md.part doc/gilbert_mult_sizing.md

# every bench in the simulator settings signoff/gilbert_mult.toml holds
# and in the long form before them, at every corner; writes
# doc/gilbert_mult_solver.md (outside CI, about 20 minutes on 8 cores)
solver-study: predict
	tclsh $(DESIGN)/study/solver.tcl --jobs $(JOBS)

# figures of the cell from the tables alone, which the predict bench
# compares with the extracted cell
predict: $(BUILD)/predict.json

$(BUILD)/predict.json: $(TABLES) $(DESIGN)/predict.tcl $(SOURCES) $(DESIGN)/harness.spice lib/ranfet/poles.tcl
	tclsh $(DESIGN)/predict.tcl --tables $(TABLES_DIR) --output $@

# ----------------------------------------------------------------------------
# Schematic and layout
# ----------------------------------------------------------------------------

netlist: $(NETLIST)

$(NETLIST) &: $(DESIGN)/netlist.tcl $(SOURCES) lib/ranfet/devices.tcl
	tclsh $(DESIGN)/netlist.tcl

# The draw goes into build/; the committed .mag is replaced only after a
# complete draw, so a failed one leaves it as it was.
layout: $(DESIGN)/gilbert_mult.mag

$(DESIGN)/gilbert_mult.mag: $(LAYOUT)
	cp $(BUILD)/gilbert_mult.mag $@

$(LAYOUT) &: $(DESIGN)/layout.tcl $(SOURCES)
	@mkdir -p $(BUILD)
	@rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) $(DESIGN)/layout.tcl > $(BUILD)/layout.log 2>&1 \
	    || { tail -20 $(BUILD)/layout.log; rm -f $(LAYOUT); exit 1; }
	@grep -q "^layout:" $(BUILD)/layout.log || { tail -20 $(BUILD)/layout.log; rm -f $(LAYOUT); exit 1; }

# the committed LEF is refreshed from the build, and signoff compares the two
views: layout
	cp $(BUILD)/gilbert_mult.lef $(DESIGN)/gilbert_mult.lef

report: netlist layout
	@tclsh $(DESIGN)/report.tcl

# headroom of every device over the input grid, schematic, every corner
# and crossing
study: netlist
	tclsh $(DESIGN)/study/headroom.tcl --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

# Runs every stage even when one fails, prints the stage times and the
# open items, and fails when the tests, the study or signoff fail.  The
# verdict of signoff is printed again as the last line.
check:
	@rm -rf build
	@mkdir -p build
	@status=0; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -B tables || status=1; \
	tabled=$$(date +%s); \
	$(MAKE) --no-print-directory -B netlist layout report || status=1; \
	$(MAKE) --no-print-directory predict || status=1; \
	built=$$(date +%s); \
	tclsh tests/all.tcl || status=1; \
	tested=$$(date +%s); \
	$(MAKE) --no-print-directory study || status=1; \
	studied=$$(date +%s); \
	{ signoff run $(CONFIG); echo $$? > build/signoff.status; } 2>&1 | tee build/signoff.txt; \
	[ "$$(cat build/signoff.status)" = 0 ] || status=1; \
	signed=$$(date +%s); \
	echo; echo "== coupling of the extracted cell"; \
	tclsh $(DESIGN)/study/coupling.tcl || status=1; \
	echo; echo "== signoff table ($(REPORT)/spec/table.md)"; cat $(REPORT)/spec/table.md || status=1; \
	echo; echo "== figures by corner ($(REPORT)/spec/values.csv)"; cat $(REPORT)/spec/values.csv || status=1; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	echo; echo "== signoff check, bench and fault times ($(REPORT))"; \
	tclsh bin/ranfet times $(REPORT) || status=1; \
	echo; echo "== stage times"; \
	echo "tables   $$((tabled - start)) s"; \
	echo "build    $$((built - tabled)) s"; \
	echo "tests    $$((tested - built)) s"; \
	echo "study    $$((studied - tested)) s"; \
	echo "signoff  $$((signed - studied)) s"; \
	echo; verdict=$$(grep '^SIGNOFF ' build/signoff.txt | tail -1); \
	if [ -n "$$verdict" ]; then echo "$$verdict"; else echo "SIGNOFF (no verdict line)"; status=1; fi; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Makefile    Ranfet: gilbert_mult netlist, layout, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN   := designs/gilbert_mult
BUILD    := build/gilbert_mult
CONFIG   := signoff/gilbert_mult.toml
REPORT   := build/signoff/gilbert_mult

NETLIST  := $(DESIGN)/gilbert_mult.spice $(DESIGN)/bias.spice
LAYOUT   := $(DESIGN)/gilbert_mult.mag $(BUILD)/gilbert_mult.gds $(BUILD)/gilbert_mult.lef

.PHONY: all netlist layout views report test signoff check clean

all: netlist layout report

# ----------------------------------------------------------------------------
# Schematic and layout
# ----------------------------------------------------------------------------

netlist: $(NETLIST)

$(NETLIST) &: $(DESIGN)/netlist.tcl $(DESIGN)/sizes.tcl $(DESIGN)/rows.tcl
	tclsh $(DESIGN)/netlist.tcl

layout: $(LAYOUT)

$(LAYOUT) &: $(DESIGN)/layout.tcl $(DESIGN)/sizes.tcl $(DESIGN)/rows.tcl
	@mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(MAGICRC) $(DESIGN)/layout.tcl > $(BUILD)/layout.log 2>&1 \
	    || { tail -20 $(BUILD)/layout.log; exit 1; }
	@grep -q "^layout:" $(BUILD)/layout.log || { tail -20 $(BUILD)/layout.log; exit 1; }

# the committed LEF is refreshed from the build, and signoff compares the two
views: layout
	cp $(BUILD)/gilbert_mult.lef $(DESIGN)/gilbert_mult.lef

report: netlist layout
	@tclsh $(DESIGN)/report.tcl

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

# Runs every stage even when one fails, prints the stage times and the
# open items, and fails when the tests or signoff fail.
check:
	@rm -rf build
	@status=0; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -B all || status=1; \
	built=$$(date +%s); \
	tclsh tests/all.tcl || status=1; \
	tested=$$(date +%s); \
	signoff run $(CONFIG) || status=1; \
	signed=$$(date +%s); \
	echo; echo "== signoff table ($(REPORT)/spec/table.md)"; cat $(REPORT)/spec/table.md || status=1; \
	echo; echo "== figures by corner ($(REPORT)/spec/values.csv)"; cat $(REPORT)/spec/values.csv || status=1; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	echo; echo "== stage times"; \
	echo "build    $$((built - start)) s"; \
	echo "tests    $$((tested - built)) s"; \
	echo "signoff  $$((signed - tested)) s"; \
	exit $$status

clean:
	rm -rf build

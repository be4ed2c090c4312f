# ---------------------------------------------------------------------------
# Makefile -- layouts, tests and sign-off of aither-tiles
# ---------------------------------------------------------------------------

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS    := $(filter-out sdm2_ota,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS      := $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))
TILES    := $(wildcard tiles/*.tcl)

.PHONY: all layout netlist test signoff lock clean

all: layout netlist extract

# ---------------------------------------------------------------- layout

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/sdm2_ota.tcl extract/netlist.tcl $(TILES)
	@mkdir -p build/gds build/layout/$*
	cd build/layout/$* && $(MAGIC) $(CURDIR)/$< > magic.log 2>&1 || { tail -40 magic.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# ---------------------------------------------------------------- netlists

# The cell netlists in cells/ are written by hand and are the LVS reference.
# This target only checks that each one holds its own subcircuit.
netlist:
	@for file in cells/*.spice; do \
	  cell=$$(basename $$file .spice); \
	  grep -qi "^\.subckt $$cell " $$file || { echo "$$file has no .subckt $$cell"; exit 1; }; \
	done

# ---------------------------------------------------------------- extraction

# The project's own flat extraction, parallel fingers merged into m and
# shorted dummies dropped, for the long benches (extract/extract.tcl).
EXTRACTED      := $(addprefix build/extract/,$(addsuffix .spice,$(CELLS)))
SYMMETRY_CELLS := $(filter sdm2_ota1 sdm2_ota2,$(CELLS))
SYMMETRY_PAIRS := checks/ota.pairs

.PHONY: extract check-symmetry

extract: $(EXTRACTED)

build/extract/%.spice: build/gds/%.gds cells/%.spice extract/extract.tcl extract/netlist.tcl
	@mkdir -p build/extract/work/$*
	cd build/extract/work/$* && EXTRACT_CELL=$* $(MAGIC) $(CURDIR)/extract/extract.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep EXTRACTED build/extract/work/$*/magic.log

# Mirror-image couplings of the OTAs (checks/symmetry.tcl).
check-symmetry: $(addprefix build/extract/,$(addsuffix .spice,$(SYMMETRY_CELLS)))
	@status=0; \
	for cell in $(SYMMETRY_CELLS); do \
	  echo "$$cell:"; \
	  tclsh checks/symmetry.tcl build/extract/$$cell.spice $(SYMMETRY_PAIRS) || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- tests

test:
	tclsh tests/run.tcl

# ---------------------------------------------------------------- sign-off

signoff: layout netlist
	signoff run signoff/sdm.toml

# ---------------------------------------------------------------- lock

# Copies the locked specification. CI does not call this target.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec

# ---------------------------------------------------------------------------
# Makefile -- layouts, tests and sign-off of aither-tiles
# ---------------------------------------------------------------------------

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS    := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS      := $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))
TILES    := $(wildcard tiles/*.tcl)

.PHONY: all layout netlist test signoff lock clean

all: layout netlist

# ---------------------------------------------------------------- layout

layout: $(GDS)

build/gds/%.gds: layout/%.tcl $(TILES)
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

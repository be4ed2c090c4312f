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
SYMMETRY_CELLS := $(filter sdm2_ota1 sdm2_ota2 sdm2_comp,$(CELLS))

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
	  case $$cell in sdm2_ota*) pairs=checks/ota.pairs;; *) pairs=checks/$${cell#sdm2_}.pairs;; esac; \
	  echo "$$cell:"; \
	  tclsh checks/symmetry.tcl build/extract/$$cell.spice $$pairs || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- rtl and cosim

# vlnggen names the library after the first file, so the top comes first.
RTL_SOURCES := rtl/sdm2_logic.v $(filter-out rtl/sdm2_logic.v %_tb.v,$(wildcard rtl/*.v))
RTL_BENCH   := rtl/sdm2_logic_tb.v
COSIM_MODEL := build/cosim/sdm2_logic.so

.PHONY: rtl cosim

# The property testbench under Icarus, for a run by hand. make test runs it
# too, with the planted faults.
rtl: $(RTL_SOURCES) $(RTL_BENCH)
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/sdm2_logic_tb.vvp -s sdm2_logic_tb $(RTL_BENCH) $(RTL_SOURCES)
	vvp -n build/rtl/sdm2_logic_tb.vvp

# sdm2_logic for d_cosim, built by Verilator through ngspice's vlnggen script.
# The installed verilator_shim.cpp of ngspice 45 frees its VerilatedContext
# when Cosim_setup returns, and step() then writes into the freed block
# (valgrind shows it). vlnggen takes the first shim on ngspice's sourcepath,
# so a copy that keeps the context is put first. vlnggen exits 0 on a failed
# build, so the library itself is checked.
NGSPICE_SCRIPTS := $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)
COSIM_SHIM      := build/cosim/shim
COSIM_OBJ       := build/cosim/sdm2_logic_obj_dir

# d_cosim connects the pins of the A line in the order of the ports in the
# header that Verilator writes, which is not always the port order of the
# module (Verilator 5.032 puts PHI1E and PHI2E first). The decks use the
# order below, so the build fails on any other.
COSIM_INPUTS    := CLK RSTN D
COSIM_OUTPUTS   := PHI1 PHI1E PHI2 PHI2E PHI1B PHI2B DOUT

cosim: $(COSIM_MODEL)

$(COSIM_MODEL): $(RTL_SOURCES)
	@command -v verilator >/dev/null || { echo "verilator is not on PATH"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@test -f $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp || { echo "no verilator_shim.cpp in $(NGSPICE_SCRIPTS)/src"; exit 1; }
	rm -rf build/cosim
	@mkdir -p build/cosim
	cp -r $(NGSPICE_SCRIPTS)/src $(COSIM_SHIM)
	sed -i -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	       -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' $(COSIM_SHIM)/verilator_shim.cpp
	@! grep -n 'unique_ptr<VerilatedContext>\|contextp.get()' $(COSIM_SHIM)/verilator_shim.cpp || { echo "the shim still frees its context"; exit 1; }
	echo 'setcs sourcepath = ( $(CURDIR)/$(COSIM_SHIM) $$sourcepath )' > build/cosim/.spiceinit
	cd build/cosim && ngspice vlnggen -- --timing --top-module sdm2_logic \
	    $(addprefix $(CURDIR)/,$(RTL_SOURCES)) < /dev/null > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s $@ || { tail -20 build/cosim/vlnggen.log; echo "$@ was not written"; exit 1; }
	@grep -q '$(CURDIR)/$(COSIM_SHIM)/verilator_shim.cpp' $(COSIM_OBJ)/verilator_shim.d || { echo "vlnggen did not take the shim in $(COSIM_SHIM)"; rm -f $@; exit 1; }
	@for list in "inputs:$(COSIM_INPUTS)" "outputs:$(COSIM_OUTPUTS)"; do \
	  file=$${list%%:*}; want=$${list#*:}; \
	  have=$$(sed -n 's/^VL_DATA([0-9]*,\([A-Za-z0-9_]*\),.*/\1/p' $(COSIM_OBJ)/$$file.h | tr '\n' ' ' | sed 's/ $$//'); \
	  [ "$$have" = "$$want" ] || { echo "d_cosim $$file are in the order '$$have', the decks expect '$$want'"; rm -f $@; exit 1; }; \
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

# aither-tiles

aither-tiles is a Tcl library of parameterised layout primitives for the IHP SG13G2 process, drawn with the 3.3 V
devices sg13_hv_nmos and sg13_hv_pmos, the MIM capacitor cap_cmim and the poly resistor rppd. Two blocks are built
from those primitives alone. sdm2 is a fully differential second-order single-bit switched-capacitor delta-sigma
modulator sampling at 1.024 MHz with a 4 kHz band. relosc is the 2.048 MHz relaxation oscillator that clocks it.

## 1. Set-up

The following two commands build and judge the tile from a clean clone. The first writes every layout with Magic,
checks the cell netlists and runs the sign-off on them. The second runs the project's own tests and ends with a line
"N passed, N failed".

    make signoff
    make test

A cell is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every
failing item is on the list of open items in signoff/pending, which CI prints.

## 2. Tools

The flow needs the following tools on PATH, with the IHP SG13G2 kit under $PDK_ROOT.

| Tool      | Use                                                                 |
|-----------|---------------------------------------------------------------------|
| signoff   | The sign-off: KLayout DRC, Magic and netgen LVS, extraction, benches |
| magic     | Runs the layout scripts in layout/ with the package in tiles/       |
| ngspice   | Runs the benches in benches/                                        |
| netgen    | LVS, called by signoff                                              |
| klayout   | The kit's DRC deck, called by signoff                               |
| tclsh     | Tests, bench post scripts and the project's own checks, with tcllib |
| iverilog  | Icarus Verilog, runs the testbench of the logic in rtl/             |
| verilator | Builds the logic in rtl/ for ngspice's d_cosim (`make cosim`), with g++ |
| python    | $PYTHON_EXE with the klayout module, which adds rppd's EXTBlock to each written GDS |

## 3. Repository

The following table gives the folders of the repository.

| Path        | Contents                                                             |
|-------------|----------------------------------------------------------------------|
| tiles/      | The primitive library, package tiles, one file per generator         |
| cells/      | SPICE schematics, one subcircuit per file, the LVS reference         |
| layout/     | Magic Tcl scripts that place primitives and route each cell          |
| extract/    | The project's own extraction, parallel fingers merged into m         |
| checks/     | The project's own layout checks (mirror-image couplings)             |
| rtl/        | Verilog of the clock generator and output register, and its testbench |
| model/      | The SNDR code, the ideal loop and the spectrum plot in Tcl           |
| benches/    | ngspice decks, their generator and their Tcl post scripts            |
| signoff/    | sdm.toml, the locked limits copies and the open items (pending)      |
| tests/      | tclsh tests, own cases, planted faults (tests/faults)                |
| doc/        | Design notes, cell reports and the review table (design_review.rst)  |

Build output stays in build/, which is not committed. `make lock` copies the locked specification into signoff/; CI
does not run it.

# extract cases

The netlists in this folder are written by hand for tests/extract.test. ref.spice is a small differential pair in the
form that `signoff extract` writes, with every finger as its own device, a shorted dummy and lower-case inner nets.
The other netlists hold the same pair in the form that extract/extract.tcl writes, each with one change that its first
lines name, and tests/extract.test names what each comparison must give.

finish/ holds the inputs of the filter that follows ext2spice: raw.spice and fingers.spice in the form that ext2spice
writes with and without merging, a cut-down pair_flat.ext and schematic.spice. expected.spice was written by
netlist::finish from these four files and checked line by line against them.

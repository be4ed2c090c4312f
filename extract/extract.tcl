# ---------------------------------------------------------------------------
# extract.tcl -- flat Magic extraction with merged devices
# ---------------------------------------------------------------------------

# Run by Magic in batch from a work folder, which keeps the .ext file and the
# netlists that ext2spice writes, with EXTRACT_CELL naming the cell (see the
# Makefile). Reads build/gds/CELL.gds and cells/CELL.spice and writes
# CELL.spice to EXTRACT_OUT, build/extract by default. Exits 1 on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root extract netlist.tcl]

proc extract_cell {root cell folder} {
    set gds       [file join $root build gds $cell.gds]
    set schematic [file join $root cells $cell.spice]
    foreach path [list $gds $schematic] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }

    # flat copy of the layout
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell

    # parasitic capacitance to substrate and between nets, no resistance
    # The sidewall halo stays at the kit's 8 um. At 20 um AVSS moves by 2 %,
    # which would part this netlist from the one that signoff extracts.
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract no adjust
    extract all

    # cthresh 0 keeps every capacitor, rthresh infinite writes no lumped
    # resistance, and merge conservative folds fingers of equal w and l
    # into one device with m. The unmerged netlist is written first for the
    # fingers' junction areas.
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice scale off
    ext2spice extresist off
    ext2spice resistor tee off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice merge none
    ext2spice -o ${cell}_fingers.spice
    ext2spice merge conservative
    ext2spice -o ${cell}_raw.spice

    file mkdir $folder
    set counts [netlist::finish ${cell}_raw.spice ${cell}_fingers.spice ${cell}_flat.ext \
                    $schematic $cell \
                    [file join $folder $cell.spice]]
    puts "EXTRACTED $cell [dict get $counts devices] devices ([dict get $counts mos] MOS)\
          after merging, [dict get $counts dropped] shorted dropped,\
          [dict get $counts restored] couplings under 1 aF restored,\
          [dict get $counts renamed] nets named after the schematic,\
          [dict get $counts open] left with Magic's names,\
          [dict get $counts floating] floating"
}

if {![info exists env(EXTRACT_CELL)]} {
    puts stderr "extract.tcl: EXTRACT_CELL is not set"
    exit 1
}
set folder [file join $root build extract]
if {[info exists env(EXTRACT_OUT)]} {
    set folder [file normalize $env(EXTRACT_OUT)]
}
if {[catch {extract_cell $root $env(EXTRACT_CELL) $folder} message]} {
    puts stderr "extract.tcl failed: $message"
    exit 1
}
quit -noprompt

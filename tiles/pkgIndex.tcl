# ---------------------------------------------------------------------------
# pkgIndex.tcl -- package index of the tiles layout library
# ---------------------------------------------------------------------------

package ifneeded tiles 0.1 [list source [file join $dir tiles.tcl]]

# ---------------------------------------------------------------------------
# draw.tcl -- Magic batch script that draws one sample of each generator
# ---------------------------------------------------------------------------

# Run by tests/tiles_draw.test with TILES_ROOT (the project) and TILES_OUT
# (a folder under build/) set.  Prints one RESULT line for each sample.

lappend auto_path [file join $env(TILES_ROOT) tiles]
package require tiles

set samples {
    td_nmos  device {-type nmos -w 2 -l 0.5 -nf 2}
    td_pmos  device {-type pmos -w 1 -l 0.4}
    td_cmim  device {-type cmim -w 4 -l 3}
    td_rppd  device {-type rppd -w 0.5 -l 4}
    td_pair  pair   {-type pmos -w 1 -l 0.5 -units 2}
    td_mirr  mirror {-type nmos -w 1 -l 1 -ratios {in 1 out 2} -wc 1 -lc 0.5}
    td_ring  ring   {-width 6 -height 4}
}

foreach {cell generator arguments} $samples {
    set pins [tiles::$generator $cell {*}$arguments]
    tiles::write_gds $cell [file join $env(TILES_OUT) $cell.gds]
    load $cell
    select top cell
    set bbox [box values]
    drc check
    drc catchup
    set errors 0
    foreach {name count} [join [drc listall count]] {
        incr errors $count
    }
    puts "RESULT $cell [list pins $pins bbox $bbox drc $errors]"
}
# placement and routing helpers
load td_route
set placed [tiles::place td_nmos 10 5 dev1]
select cell dev1
set instance [box values]
select clear
tiles::wire metal2 0.3 {0 0 4 0 4 3}
tiles::via 4 3 metal2 metal3
tiles::via 7 0 metal1 metal4
select top cell
drc check
drc catchup
set errors 0
foreach {name count} [join [drc listall count]] {
    incr errors $count
}
puts "PLACED [list pins $placed bbox $instance drc $errors]"
quit -noprompt

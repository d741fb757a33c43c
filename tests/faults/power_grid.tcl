# Deliberate test fault: the routed block's power grid cut (tests/faults/block.py power_grid_cuts), one
# cut after another, OpenROAD's check_power_grid after each. Nothing is written back to the database file.
# Env: ETV_ODB (the routed database), ETV_CUTS (a Tcl list of {kind net}):
#   strap  the net's first met4 stripe removed (the via stacks under it stay on the rails)
#   rail   every via of the net on the line of its first met1 followpin rail removed: that rail,
#          and the cells on it, no longer joined to any strap
# After each cut: "ETV-PG<TAB>cut<TAB>kind net<TAB>shapes removed", then check_power_grid's own
# lines for both nets (a failed check is reported, not fatal). Ends with "ETV-PG<TAB>done".
read_db $env(ETV_ODB)
set block [ord::get_db_block]

proc shapes {net} {
    set out {}
    foreach sw [$net getSWires] {
        foreach sb [$sw getWires] { lappend out $sb }
    }
    return $out
}

foreach cut $env(ETV_CUTS) {
    lassign $cut kind name
    set net [$block findNet $name]
    set gone {}
    if {$kind eq "strap"} {
        foreach sb [shapes $net] {
            if {![$sb isVia] && [[$sb getTechLayer] getName] eq "met4"} { set gone [list $sb]; break }
        }
    } elseif {$kind eq "rail"} {
        set y2 {}
        foreach sb [shapes $net] {
            if {![$sb isVia] && [$sb getWireShapeType] eq "FOLLOWPIN"} { set y2 [expr {[$sb yMin] + [$sb yMax]}]; break }
        }
        foreach sb [shapes $net] {
            if {[$sb isVia] && [$sb yMin] + [$sb yMax] == $y2} { lappend gone $sb }
        }
    } else {
        error "unknown cut '$kind'"
    }
    puts "ETV-PG\tcut\t$kind $name\t[llength $gone]"
    foreach sb $gone { odb::dbSBox_destroy $sb }
    foreach n {VPWR VGND} { catch {check_power_grid -net $n} }
}
puts "ETV-PG\tdone"
exit

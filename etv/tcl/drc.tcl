# Magic drc(full). Env: ETV_GDS, ETV_TOP, and ETV_CELLS (optional): with ETV_CELLS, each of those leaf
# cells of the file is checked on its own (one Magic run for many small cells); without it, ETV_TOP is
# flattened and checked whole, so that every fault, inside a cell or between cells, is listed in one cell.
# Prints ETV-CELL <name> before each cell's faults, one ETV-DRC line per fault, and the total.
gds readonly true
gds read $env(ETV_GDS)
if {[info exists env(ETV_CELLS)]} {
    set targets $env(ETV_CELLS)
} else {
    load $env(ETV_TOP)
    flatten etv_flat
    set targets etv_flat
}
drc style drc(full)
drc euclidean on
set total 0
# box corners come in internal units: report them in nm
set nm [expr {1000.0 * [cif scale out]}]
foreach target $targets {
    load $target
    select top cell
    drc check
    drc catchup
    puts "ETV-CELL\t$target"
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            set b_nm {}
            foreach v $b { lappend b_nm [expr {round($v * $nm)}] }
            puts "ETV-DRC\t$why\t$b_nm"
            incr total
        }
    }
}
puts "ETV-DRC-TOTAL\t$total"
quit -noprompt

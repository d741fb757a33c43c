# Magic drc(full) on one cell of a GDS file. Args (env): ETV_GDS, ETV_TOP. Prints one line per fault.
gds readonly true
gds read $env(ETV_GDS)
load $env(ETV_TOP)
# flat, so that every fault, inside a cell or between cells, is listed in one cell
flatten etv_flat
load etv_flat
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set total 0
# box corners come in internal units: report them in nm
set nm [expr {1000.0 * [cif scale out]}]
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        set b_nm {}
        foreach v $b { lappend b_nm [expr {round($v * $nm)}] }
        puts "ETV-DRC\t$why\t$b_nm"
        incr total
    }
}
puts "ETV-DRC-TOTAL\t$total"
quit -noprompt

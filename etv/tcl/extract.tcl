# Magic extraction of one cell. Env: ETV_GDS, ETV_TOP, ETV_MODE (lvs | rc), ETV_OUT (spice file).
gds read $env(ETV_GDS)
load $env(ETV_TOP)
# our cells hold no subcells, so the cell is flat as it stands
select top cell
extract path [pwd]
extract all
if {$env(ETV_MODE) eq "rc"} {
    extract do resistance
    extresist all
    ext2spice extresist on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice subcircuit top on
} else {
    ext2spice lvs
}
ext2spice -p [pwd] -o $env(ETV_OUT)
quit -noprompt

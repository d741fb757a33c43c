# etv130_hv — SKY130 thick-oxide standard cells

Standard cells for SkyWater SKY130 (`sky130A`) thick-oxide rows, 4.07 um tall on our own 0.48 um SITE
(`etv130_hv_site`), drawn by a Python generator on `klayout.db` (no PCells) from a committed rule table
and a row template. Devices are `sky130_fd_pr__nfet_g5v0d10v5` / `pfet_g5v0d10v5` at 3.3 V.
Cell names are `etv130_hv__<cell>_<drive>`.

| cell | sites | what |
|---|---|---|
| `tap_1` | 2 | n+ tap in the nwell to VPWR, p+ tap to VGND (CLASS CORE WELLTAP) |
| `inv_1`, `inv_2` | 3, 5 | 3.3 V inverter, one and two fingers |
| `fill_2`, `fill_3` | 2, 3 | fillers, CLASS CORE SPACER (no one-site filler: see OpenROAD below) |
| `lsup_pass_1` | see its datasheet | up-shifter VDDL (1.8 V) -> VPWR (3.3 V): the pass gate with a level-restoring bleed; typical corner only (not in the ss Liberty: see Level shifters) |
| `lsup_cross_1` | see its datasheet | up-shifter VDDL (1.8 V) -> VPWR (3.3 V): a cross-coupled pMOS pair over a gate-driven and a source-driven pull-down, the faster one |

## On a fresh machine

The EDA tools (Magic, Netgen, KLayout, ngspice, OpenROAD/OpenSTA, Icarus Verilog) and the kit
(`$PDK_ROOT/sky130A`) come from the machine; Python packages come from PyPI through `make setup`.

```sh
make lib     # builds the library: every view (GDS, LEF, CDL, Liberty, Verilog, datasheets) and every sign-off
make test    # runs the tests (what CI runs: .ci/run)
```

`make help` lists a target per view and per check. Generated files go to `build/` (never committed).

## Using etv130_hv in OpenROAD

What a flow needs is in `lib/`: `etv130_hv.lef` (our SITE `etv130_hv_site`, 0.48 x 4.07 um, and every
MACRO), `etv130_hv.tracks` (the routing tracks the cells are drawn for, from `rules/template.toml`, in
the `tracks.info` form of the kit's `libs.tech/openlane/*/tracks.info`: one line per layer and
direction, `layer X|Y offset pitch` in um), `etv130_hv.cdl` (for LVS) and the Liberty and Verilog
views. The technology LEF is the kit's own,
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` (its layers and vias;
its `unithd` site is not used). In the LEF the tap `tap_1` is CLASS CORE WELLTAP and the fillers
`fill_2`, `fill_3` CLASS CORE SPACER, so OpenROAD's `remove_fillers` removes them.

- Taps: `tapcell -distance 10` with our tap as the tapcell *and* the endcap. tapcell counts the
  endcap as the first tap of a row and puts its taps up to twice the distance apart (2 x 9.6 um: 10 um
  down to the site grid), staggered row to row: with the endcap every point of every row is
  within 10 um of a tap diffusion (9.5 um measured on the example below); without it a row's start
  lies up to twice that from one (19.6 um measured). The rule is the kit's latch-up rules LU.2/LU.3 (a
  diffusion less than 15 um from a tap, in Magic's `drc(full)` of `sky130A.tech`); 10 um
  (the specification's `[limits] tap_reach_um`) is our margin under it.
- Fill: there is no one-site filler (a one-site hvntm band would be too narrow). OpenROAD 26Q2's
  `detailed_placement` leaves no one-site gap by itself (two cells placed one site apart are moved
  to abut; `check_placement` reports a one-site gap as DPL-0007; the old `-disallow_one_site_gaps`
  flag is deprecated, DPL-0003); `filler_placement` with `fill_2` and `fill_3` then fills every gap.

- Level shifters (`lsup_pass_1`, `lsup_cross_1`): their `VDDL` pin is a met2 strap the cell's full
  height (see Level shifters below), which pdngen does not reach by itself (it grids only a block's
  macros over their pins) and the detailed router does not route (a power net). `etv/tcl/vddl.tcl`
  does it in two steps. `etv_place_shifters`, after global placement: every instance with a `VDDL`
  pin is tied to the net `VDDL` and placed, one a row from the bottom row up, in a column at a fixed
  x (status FIRM; detailed placement then legalises the other cells around them), so that the
  straps of a column abut into one met2 line; a second column when the rows are used up, each
  clear of the taps (a later one also of the power straps, by met2's spacing); it returns the offset of the met4 power straps that puts the first column
  halfway between two of them (a column under a strap would short to the strap's
  via stacks) and the columns. `etv_supply_grid`, in the pdngen grid after placement (a met2
  stripe over a cell with a met1 pin fails detailed_placement's blocked-layers check, DPL-0010): a
  met2 stripe over each column, a met3 bridge across the core through the middle of the bottom row,
  a met4 stripe over the first column to the die's edge (the block pin `VDDL`), and the vias between
  them; `pdngen -skip_trim` keeps them (they reach no pin pdngen knows of). `check_power_grid -net
  VDDL` then checks every shifter's strap on the grid: a shifter one site off its column is
  reported unconnected (`tests/test_4_block.py`). The routed Verilog (`write_verilog
  -include_pwr_gnd`) carries each shifter's `VDDL` for LVS.

The recipe, plain OpenROAD Tcl. Save it as `openroad.tcl` and run `openroad -threads 1 -exit
openroad.tcl` from the root of this repository (the paths are relative to it); the first lines are
the example design, the block `make block` signs off (`blocks/chain8/chain8.v`: eight bits, each
through a level shifter, `lsup_pass_1` for bits 0-3 and `lsup_cross_1` for bits 4-7, then `inv_1`
and `inv_2`), edit them for yours; a design without level shifters runs through it unchanged (no
`VDDL` grid). `tests/test_4_openroad.py` runs this block as it stands here, and once more with a
design without level shifters.

```tcl
# --- your design: edit these lines ------------------------------------------------------------
set netlist blocks/chain8/chain8.v         ;# structural Verilog of etv130_hv cells
set top     chain8
set die     {0 0 35.04 36.63}              ;# um
set core    {4.8 4.07 30.24 32.56}         ;# lower left on the site (0.48) and row (4.07) grid
set out     build/openroad                 ;# results: $out/$top.def .v .odb, $out/drt.rpt

# --- libraries and floorplan --------------------------------------------------------------------
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef lib/etv130_hv.lef
read_liberty lib/etv130_hv__tt_025C_3v30.lib
read_verilog $netlist
link_design $top
initialize_floorplan -site etv130_hv_site -die_area $die -core_area $core
set f [open lib/etv130_hv.tracks]
foreach {layer xy offset pitch} [read $f] { dict set tracks $layer $xy [list $offset $pitch] }
close $f
dict for {layer t} $tracks {
    lassign [dict get $t X] xo xp
    lassign [dict get $t Y] yo yp
    make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}

# --- supplies (VPB on VPWR, VNB on VGND), taps --------------------------------------------------
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
tapcell -tapcell_master etv130_hv__tap_1 -endcap_master etv130_hv__tap_1 -distance 10
global_connect

# --- placement, the level shifters in columns (their VDDL straps lined up, tied to VDDL), fill ---
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
source etv/tcl/vddl.tcl
lassign {1.6 9.6 2.4} sw sp so             ;# met4 power straps: width, pitch, offset (um)
lassign [etv_place_shifters VDDL $sw $sp] offset columns
if {$columns ne {}} { set so $offset }
detailed_placement
filler_placement {etv130_hv__fill_2 etv130_hv__fill_3}
global_connect
check_placement -verbose

# --- power grid: VPWR and VGND, and VDDL over the shifter columns --------------------------------
if {$columns eq {}} {
    set_voltage_domain -power VPWR -ground VGND
} else {
    set_voltage_domain -power VPWR -ground VGND -secondary_power VDDL
}
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins -nets {VPWR VGND}
add_pdn_stripe -grid core -layer met4 -width $sw -pitch $sp -offset $so -spacing [expr {$sp / 2 - $sw}] \
    -extend_to_boundary -nets {VGND VPWR}
add_pdn_connect -grid core -layers {met1 met4}
if {$columns ne {}} { etv_supply_grid core VDDL $columns 0.48 $sw }
pdngen -skip_trim
check_power_grid -net VPWR
check_power_grid -net VGND
if {$columns ne {}} { check_power_grid -net VDDL }

# --- routing ------------------------------------------------------------------------------------
set_routing_layers -signal met1-met3
global_route
file mkdir $out
detailed_route -output_drc $out/drt.rpt
puts "router violations: [detailed_route_num_drvs]"
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.v
write_db $out/$top.odb
```

On the example it routes with no violation, `check_power_grid` finds VPWR, VGND and VDDL connected,
it fills every site, and `remove_fillers` takes out every filler it placed (`make block` runs the
same steps through `etv/tcl/block.tcl`, on the same block in the same floorplan, and signs it off
with DRC and LVS).

## Layout of the project

- `spec/etv130_hv.toml` — the library's specification: the cells and drives of each release, the views
  of each kind of cell, the blocks, the proofs each kind owes, the weakest driver every input must work
  behind, the damaged copies each check must catch (each made by a patch in `tests/faults/`), the
  targets, the limits of the checks (the safe operating area, the independent bench, the view
  compare, the extraction compare, a block's tap reach) and the test cases that are listed misses.
  Each item names its check; the steps read it through `etv/spec.py`, all but the damaged copies,
  which only the test suite reads and checks (`tests/faults/__init__.py`).
- `rules/sky130.tsv` — the rule table: every width, spacing, enclosure, extension and area the generator
  uses, integer nm, each with the deck and rule name it comes from. No rule value is written anywhere
  else; derived sizes are in `etv/rules.py`.
- `rules/template.toml` — the row template (height, SITE, rails, tracks, the nwell/hvi/hvntm/implant
  bands); `etv/template.py` checks every edge of it against the rule table when it is read.
- `rules/corners.toml` — characterisation corners, ngspice's gmin and the NLDM index; the index is
  the one `python -m etv.indexstudy` chose from its measured interpolation errors
  (`rules/index-report.md`).
- `rules/driver-report.md` — the kit's hd cells as drivers of a 1.8 V input (`make drivers`,
  `etv/drivers.py`): what each output sinks when held 0.3 V above ground, in every input state, at each
  Liberty corner; its first row is the specification's weakest 1.8 V driver (`tests/test_1_drivers.py`
  holds that, `tests/test_3_drivers.py` simulates its first rows again).
- `cells/<name>/` — each cell's data (`cell.toml`: pins, function, drives) and hand-kept CDL template.
- `etv/` — the steps: `cells.py` (drawing), `gds.py`, `lef.py`, `cdl.py`, `magic.py` (DRC, extraction),
  `kdrc.py` (KLayout decks), `lvs.py` (netgen), `char.py`/`liberty.py`/`verilog.py`/`datasheet.py`,
  `resim.py` (every Liberty entry re-simulated at seeded points off the grid, on a deck of its own),
  `kitbench.py` (the kit's hvl cells beside ours on our bench: the targets of UNMET.md),
  `probes.py` (rule probes), `xor.py` (not a near copy of a kit cell), `block.py` (OpenROAD block; `tcl/vddl.tcl` the level shifters' VDDL columns and grid),
  `views.py`, `pins.py` (pins on drawing), `check.py` (sign-off of any GDS); `flow.py` names the
  steps, `python -m etv <step>` runs one.
- `drc/etv130_hv.drc` — our KLayout deck for the thick-oxide rules the kit's decks miss or mis-check.
- `lib/` — committed views: LEF, CDL, tracks, Liberty (tt_025C_3v30, ss_100C_3v00), Verilog, datasheets.
- `tests/` — tiers in order: `test_1_*` rules, `test_2_*` probes, `test_3_*` cells, `test_4_*` block.
  The deliberate faults (damaged copies, each caught by its check) live in `tests/faults/`, never in
  the product: GDS edits of library cells, CDL texts, patched copies of the cell data and of the code;
  `tests/test_3_faults.py` runs each once a session.
- `UNMET.md` — what the specification asks that is not built or not met, written by `make unmet`
  (`etv/unmet.py`) in four sections: figures not met (target, measured, the run that measured it),
  items not built (cells and drives, views, blocks, proofs, targets no run measures yet, and the
  damaged copies not built, rows the test suite gives it: `python -m tests.faults`), checks skipped or waived (with the reason), and test cases that fail (the specification's
  listed misses, run as strict xfail: only the case's stated verdict failing counts as the miss; any
  other error, such as a run whose input cannot be read, a tool that crashes or times out or a
  missing file, fails the run, as does a listed case that passes). CI prints it at its end. Row cells are held to the kit's
  thick-oxide cells of the same drive (`sky130_fd_sc_hvl`, from `../shared/kit-hvl`, read at run
  time) extracted by our recipe and simulated in the same deck as ours (`make kitbench`), each edge at
  0.2 ns input slew and 5 and 20 fF, and FO4, at both corners; the kit's published figures, made with
  older models, are shown beside in the datasheets only.

## Level shifters (two supplies)

A level shifter has a fifth supply, `VDDL`: the 1.8 V domain's supply that its input `A` swings to.
VDDL never rides the VPWR/VGND rails: it enters every shifter on a met2 strap of its own, vertical, the
cell's full height, centred on a met2 track of the row template (`cell.toml` `vddl = { layer = "met2",
track = n }`, its width `[straps]` of `rules/template.toml`); the LEF pin is `VDDL`, `USE POWER`. A block
routes VDDL to that strap: `etv/tcl/vddl.tcl` lines the shifters up in columns and lays a VDDL grid over
them (see Using etv130_hv in OpenROAD), and `make block` signs off a block with both shifters. Neither shifter has a pMOS on VDDL (VDDL drives only gates: `lsup_pass`'s pass
device, `lsup_cross`'s source-driven pull-down MPASS), so neither needs a 1.8 V nwell; `etv/vddl.py`
checks the strap, that no pMOS has VDDL on a terminal, and that every device is thick-oxide with L >=
0.5 um. `lsup_cross`'s damaged copies (`tests/faults/`, run by `tests/test_3_faults.py`): an inner
node cut (LVS), its input device drawn as the 1.8 V twin (hvi cut away: LVS, and the SOA check, its
drain at VPWR), and the cross-coupled gates swapped on the schematic side of LVS.

Its Liberty (each corner that offers it, VDDL per corner in `rules/corners.toml`) carries `voltage_map VDDL`, `pg_pin
VDDL`, `A`'s `related_power_pin` and `input_signal_level` VDDL, `is_level_shifter`, `level_shifter_type
LH`, `level_shifter_data_pin` and the voltage ranges; its internal power is one group per supply
(`related_pg_pin`), its leakage one `leakage_power` group per input state, the supplies summed, without
`related_pg_pin` (as the kit's hd level shifters write theirs): OpenSTA's `report_power` sums leakage per
pg pin and gives a pg pin whose groups are all 0 (VDDL's) the `cell_leakage_power` on top, twice the
leakage. `make views` holds OpenSTA's `report_power` leakage of one instance of every cell to its
`cell_leakage_power` (the specification's `[limits] opensta_leakage_rel`; the damaged copy
`leakage_split_by_supply`, the shifters' leakage written per supply, fails it in `tests/test_3_views.py`).
Its Verilog drives `X` to x when VDDL or VPWR is off (under `USE_POWER_PINS`). The two-supply proofs on
the R+C extraction (`make shiftbench`, `etv/shiftbench.py`, conditions in `rules/corners.toml
[shifter]`): both edges at 0.2 ns and 5 / 20 fF and the swing, static current from VPWR and VDDL with
the input high and low, the lowest VDDL that still flips (bisection) at tt, ss 100 C and ss -40 C, the
power-down state (VDDL at 0 V, VPWR on), and the safe operating area of every device (1.8 V devices <=
1.98 V, thick oxide <= 5.5 V across any two terminals);
the kit's `lsbuflv2hv_1` and `lsbuflv2hv_symmetric_1` run on the same bench, extracted by our recipe.

Where each shifter may be used. A corner's Liberty states for every shifter it carries the VDDL range
`input_voltage_range` = [the corner's own VDDL, 1.98 V] (tt 1.80-1.98 V, ss 1.60-1.98 V): the corner's
tables are characterised at its low end and bound the cell's delays over all of it. `make shiftbench`
proves each corner's range before its Liberty may carry a cell: at 4 VDDL points over it (both ends),
at the corner's condition and, for ss, also at ss -40 C (the slow corner's cold end), X must follow A
from an ideal 0.2 ns ramp and from the specification's weakest 1.8 V driver, and no edge may be more
than the specification's `vddl_range_delay_rel` (5 %) slower than at the corner's own VDDL. A cell that
fails is not offered at that corner: `cells/<name>/cell.toml` `not_offered` keeps it out of that
Liberty (a test holds that table to the bench's verdict), its datasheet says so and UNMET.md lists the
corner. The path delay behind that driver (its input at 50 % of VDDL to X at 50 %) is UNMET.md's
`path_delay_ps` figure. The ranges are sampled at those points, not proved between them.

The weakest 1.8 V driver is measured, not assumed: `make drivers` (`etv/drivers.py`,
`rules/driver-report.md`) powers every cell of the kit's hd library from VDDL, holds each output 0.3 V
above ground in every input state and reads the current it sinks, at each Liberty corner. The least is
`sky130_fd_sc_hd__o311ai_0` with only A3 of its OR inputs high (37.5 uA at tt, 20.8 uA at ss 100 C;
`nand4_1` and `a41oi_1` sink 46.3 uA, `nand2_1` 90.1 uA, `inv_1` 170.7 uA at tt). The specification
names it (`[input_drive.vddl]`: its A3 takes the ramp, A1 and A2 are held at VGND, B1 and C1 at VDDL);
`tests/test_1_drivers.py` fails if it is not the report's first row at every corner, and
`tests/test_3_drivers.py` simulates the first rows again. The survey covers the hd library only, and
leaves out the cells UNMET.md lists with the reason (five whose kit netlist has no port for a Liberty
output or whose output no input state pulls down, and `dlygate4sd3_1` at ss, where ngspice refuses one
of its pMOS models). A driver from another library, or one of those cells, is not covered by the proof.

- `lsup_cross_1` is offered at both corners (`make shiftbench`: every point flips). Behind the weakest
  driver at 5 fF its path takes 1246 / 809 ps at tt and 1926 / 1638 ps at ss, rise / fall of X: the
  driver's own slow edges (it sources 25 uA, sinks 37.5 uA at tt) dominate.
- `lsup_pass_1` is offered at tt only. Its bleed must lose to the driver: on a falling input the
  driver pulls A low while the bleed's current comes back through the pass device. The sizing chosen
  first (bleed 840/500) was held against an ideal 0 V on A (the open-loop ratio sweep,
  `cells/lsup_pass/ratio-report.md`, still does that) and lost to the kit's `nand2_1` and `nand4_1` at
  tt (shared case c-06). The candidates' rule now keeps only a sizing the bench offers behind the
  weakest driver, and judges the worst edge behind it too (`make candidates`,
  `cells/lsup_pass/candidates.md`): the bleed is 420/750, and behind the driver the path takes
  5162 / 3576 ps at tt (rise / fall of X). Case c-06 (the kit's `nand2_1`, `nand4_1` and `inv_1` at tt)
  and case c-01 (behind `inv_1`, ss 100 C included) now pass (`tests/test_3_cases_shifter.py`). At ss
  100 C, VDDL 1.60 V, the weakest driver still cannot pull A low enough (X never falls), and at ss -40 C the cell does not flip below about 1.98 V even from an ideal ramp
  (the lowest VDDL that flips, `make shiftbench`: 1.978 V), because the pass device hands the
  restoring inverter only VDDL less a body-affected threshold, below the thick-oxide inverter's own
  threshold when cold: that limit is the topology's on thick-oxide devices (no sizing turns on an nMOS
  whose gate stays under its threshold, and a 1.8 V device at PASS would see VPWR). So it is not in the
  ss Liberty, and the shared cases that ask it to work there (c-02 at ss -40 C and at VDDL below
  1.80 V at tt) stay in the test suite as listed misses.

Sizing: `cells/<name>/screening.md` (the topologies screened on schematics), `make ratio` (the
lecture's open-loop pass-to-bleed sweep of `lsup_pass`, `cells/lsup_pass/ratio-report.md`), `make
candidates` (for each shifter every candidate of `cells/<name>/candidates.toml` drawn, checked,
extracted and measured, with each Liberty corner's range proof behind the weakest 1.8 V driver;
`cells/<name>/candidates.md` and the choice: among those offered, the fastest worst edge, from the
ideal ramp and behind that driver). The
published figures of the kit's up-shifters shown beside ours: `rules/kit-shifters.toml`.

## Sign-off

Magic `drc(full)` is the authority; the kit's `sky130A_mr.drc` (feol, beol, offgrid on), a run-time copy
of `sky130A.lydrc` with FEOL switched on, and our own deck run beside it; all must report zero, for each
cell between tap cells and for an abutment array (every cell beside every other, both orders, flipped,
in rows R0/MX/R0). LVS is Magic extraction + netgen (`sky130A_setup.tcl`) against the CDL, checking both
"Circuits match uniquely" and the absence of property errors; netgen's set-up allows 1 % on W and L,
so beside it every extracted device's model, W, L, m and connections must equal the CDL's exactly
(`etv/lvs.py` `size_faults`). netgen matches pins by name, so the LVS step also holds each CDL's
`.subckt` ports to the library's pin order (outputs, then the other signal pins, then the supplies as
`cell.toml` lists them: `etv/ports.py`), the order of the Verilog modules and the LEF macros too, on
which every positional SPICE instance of a cell depends. The block passes only with no router violation, OpenROAD's
`check_power_grid` verdict connected on VPWR and VGND (and VDDL when it has level shifters), every site filled once, every diffusion (and
every point of every row) within the specification's `tap_reach_um` of a tap, zero DRC and LVS clean (`etv/block.py`
`block_ok`).

Pins on drawing: Magic reads a pin-purpose box (li1 67/16) as li1, so a cut in a pin's drawing under
an intact pin box passes its DRC, extraction and LVS. `make pins` runs, on every cell, the kit's
`pin_label_purposes_overlapping_drawing.rb.drc` and our own check (`etv/pins.py`): every pin box and
every label on drawing of its layer, and the drawing under all of a pin's boxes one net through drawing
layers only (li1, mcon, met1, via, met2 ...).

## Rules and their probes

Every row of `rules/sky130.tsv` names the decks that check it and the rule name each prints. `make
probes` (`etv/probes.py`) draws each row in every form in an otherwise legal thick-oxide context (or a
1.8 V one, out of hvi): at the rule value, and one grid step past it (a size also above, an area one
grid^2 below the least area on the grid, a count one fewer, an exclusion one shape in), each side of an
enclosure or extension short on its own in all four orientations, every other form turned by 90
degrees, each variant of a rule (n- and p-tap, p+ diff and p+ tap, ...) on its own. An enclosure whose
outer layer must be there at all (npc around a poly contact: `OUTER_NEEDED` of `etv/probes.py`) is
also drawn with that layer reaching only the middle of the inner shape and with none of it. A row
passes when every probe at the rule is clean in every deck and in Magic, and every deck it names flags
every probe past it with the named rule (those two forms: the decks `OUTER_NEEDED` names; the kit's
`sky130A.lydrc` licon.15 measures only an npc that is drawn and flags neither). Magic checks each probe cell on its own: its check of one large
flattened layout missed an nwell.8 fault that it finds in the same shapes alone.

Our deck `drc/etv130_hv.drc` checks the rules the kit's KLayout decks miss or mis-check (hvntm.3,
hvntm.5, hvdifftap.15b/.16/.18/.20, hvpoly.13, hvnwell.8, psd/nsd.10b, licon.5b/.5c/.9, licon.15 (npc
around every poly contact, also where npc is absent or covers only part of the contact: Magic makes
its own npc and reads none, the kit's lydrc measures only an npc that is drawn, its mr deck only
inside areaid:core), Magic's
"licon.9 + psdm.5a", n/psd.7, nwell.4, hvi.5, Magic's "hvi.5 + nsd/psd.5" and its own-hvntm spacing
"hvntm.2 + 2 * hvntm.3"). Its limits are written in its LIMIT table as the kit documents them, not read
from our table; `tests/test_1_rules.py` holds each equal to every table row that names its rule, so a
wrong value in either fails.

The XOR check (`make xor`) compares every cell with every kit cell of `libs.ref` and of
`../shared/kit-hvl` (read at run time) on diff, poly, li1 and met1 in all 8 orientations; a cell whose
XOR area is under 10 % of the union area of any kit cell is a near copy and fails.

## Checking a cell edited by hand

```sh
python -m etv check --gds FILE --cell NAME     # or: make check GDS=FILE CELL=NAME
```

runs every sign-off above on cell NAME of FILE: DRC (Magic and the three KLayout decks) of the cell
between tap cells and beside every library cell in the abutment array (the cell from FILE in place of
the library cell of that name, the other cells from the library), LVS against the cell's CDL (the tie
check for taps and fillers), and both pin checks. It prints each fault on one line and exits 0 when
clean, 1 on faults, 2 on bad input (missing or unreadable file, no such cell in it, unknown library
cell, missing kit) with one error line. Results go to `build/check/<cell>/` (`result.json` and each
tool's folder).

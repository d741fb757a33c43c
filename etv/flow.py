"""Named steps, one small function each; make says the order (see Makefile), tests call them directly.
Every step writes under build/ and only there, each worker in its own folder. Before a step writes
anything, ready() looks for all it reads (rule table, template, cell, corner) and all it needs of the
kit and the machine; a check that passes leaves its stamp (stamp()), the file make uses as its target."""
import json

from . import BUILD, LIB, ROOT, InputError, cdl, cells, check, gds, gds_path, kit, lef, magic, rules, signoff
from . import template, views
from . import arrays
from . import COMMITTED as VIEWS
from .run import write_text

GDS = gds_path(BUILD)


def ctx():
    return rules.default(), template.default()


def specs_of(drawings_):
    return {d.name: (cells.load_spec(cells.parse_cell(d.name)[0]), cells.parse_cell(d.name)[1])
            for d in drawings_}


# --- layout ----------------------------------------------------------------------------------

def step_gds(build=BUILD):
    R, T = ctx()
    ds = gds.drawings(R=R, T=T)   # every cell drawn (and every input checked) before anything is written
    return gds.write(ds, build / "gds" / f"{LIB}.gds")


def lef_text():
    R, T = ctx()
    ds = gds.drawings(R=R, T=T)
    return lef.write_lef(ds, specs_of(ds), T)


def step_lef(build=BUILD):
    return write_text(build / "views" / f"{LIB}.lef", lef_text())


def cdl_text():
    return cdl.library(cells.all_cells(), ctx()[1])


def step_cdl(build=BUILD):
    return write_text(build / "views" / f"{LIB}.cdl", cdl_text())


def tracks_text():
    """The routing tracks of the row template in the tracks.info form (lib/etv130_hv.tracks)."""
    return lef.tracks(ctx()[1])


def step_tracks(build=BUILD):
    return write_text(build / "views" / f"{LIB}.tracks", tracks_text())


# --- checks ----------------------------------------------------------------------------------

def drc_layout(layout_rows, top, workdir):
    """Magic drc(full) and the three KLayout decks on one placement: {'magic': [...], deck: {...}}."""
    R, T = ctx()
    return signoff.drc_placement(layout_rows, gds.drawings(R=R, T=T), top, workdir)


drc_total = signoff.drc_total


def step_drc(cell, build=BUILD):
    """One cell between tap cells."""
    name, drive = cells.parse_cell(cell)
    full = cells.cell_name(name, drive)
    return drc_layout(arrays.between_taps(full), f"{full}_between_taps", build / full / "drc")


def step_abutment(build=BUILD):
    R, T = ctx()
    names = [cells.cell_name(n, k) for n, k in cells.all_cells()]
    widths = {d.name: d.width for d in gds.drawings(R=R, T=T)}
    return drc_layout(arrays.abutment_rows(names, widths=widths), "abutment_array", build / "abutment" / "drc")


def step_lvs(cell, build=BUILD, gds_path=None):
    _, T = ctx()
    full = cells.cell_name(*cells.parse_cell(cell))
    work = build / full / "lvs"
    ok, summary = check.lvs_cell(gds_path or GDS, full, work, T)
    write_text(work / "lvs.json", json.dumps({"cell": full, "ok": ok, "summary": summary}))
    return ok, summary


def step_pins(cell, build=BUILD, gds_path=None):
    """The pin checks of one library cell: faults of ours and of the kit's pin deck, one line each."""
    full = cells.cell_name(*cells.parse_cell(cell))
    return check.check(gds_path or GDS, full, build / full / "pins", parts=("pins",)).faults()


def step_check(gds_path, cell, out=None):
    """Every sign-off of one cell of any GDS file (see etv/check.py): a check.Result."""
    return check.check(gds_path, cell, out)


def step_extract_rc(cell, build=BUILD, gds_path=None):
    name, drive = cells.parse_cell(cell)
    full = cells.cell_name(name, drive)
    return magic.extract(gds_path or GDS, full, build / full / "rc", "rc")


def step_views(build=BUILD):
    """Faults between the committed views in lib/ and the regenerated ones in build/views/:
    LEF, CDL, tracks and datasheets equal line for line, the LEF on the GDS pins, Liberty figures
    within 1 % (0.5 ps), Verilog specify delays likewise."""
    from . import liberty, verilog
    # regenerated in memory: the check rewrites no view (make would see them changed)
    text_views = {f"{LIB}.lef": lef_text(), f"{LIB}.cdl": cdl_text(), f"{LIB}.tracks": tracks_text()}
    text_views.update({f"datasheets/{p.name}": p.read_text()
                       for p in sorted((build / "views" / "datasheets").glob("*.md"))})
    faults = views.committed_faults(VIEWS, text_views)
    faults += views.lef_pins_on_gds((VIEWS / f"{LIB}.lef").read_text(), GDS)
    faults += liberty.view_faults(build)
    faults += verilog.view_faults(build)
    return faults


# --- characterisation and timing views --------------------------------------------------------

def step_char(cell, corner, build=BUILD):
    from . import char
    return char.step_char(cells.cell_name(*cells.parse_cell(cell)), corner, build)


def step_liberty(build=BUILD, corners=None):
    """build/views/etv130_hv__<corner>.lib for each of `corners` (default: every corner)."""
    from . import char, liberty
    return [liberty.step_liberty(c, build) for c in corners or char.corner_names()]


def step_verilog(build=BUILD):
    from . import verilog
    return verilog.step_verilog(build)


def step_resim(build=BUILD):
    """Every Liberty entry of build/views/*.lib against the independent bench at seeded points off
    the grid: the rows (see etv/resim.py); build/resim/report.md."""
    from . import resim
    return resim.step_resim(build)


def step_kitbench(build=BUILD):
    """The kit's cells beside ours on our bench: build/kitbench/result.json."""
    from . import kitbench
    kitbench.step_kitbench(build)
    return kitbench.result_path(build)


def step_shiftbench(build=BUILD):
    """The level shifters' proofs (ours and the kit's, etv/shiftbench.py): their content; written to
    build/shiftbench/result.json when none of ours has a fault."""
    from . import shiftbench
    return shiftbench.step_shiftbench(build)


def step_datasheet(build=BUILD):
    from . import datasheet
    return datasheet.step_datasheets(build)


def step_probes(build=BUILD, keys=None):
    """Every row of the rule table (or only `keys`) probed; see etv/probes.py."""
    from . import probes
    return probes.step_probes(build, keys=keys)


def step_xor(build=BUILD):
    from . import xor
    return xor.step_xor(build)


def step_block(build=BUILD):
    from . import block
    return block.step_block(build)


def step_drivers(build=BUILD):
    """rules/driver-report.md: the kit's hd cells as drivers (etv/drivers.py); returns (report path,
    {corner: {cell: weakest pull-down}})."""
    from . import drivers
    return drivers.step_drivers(build)


def step_ratio(build=BUILD):
    """cells/lsup_pass/ratio-report.md: the pass-to-bleed ratio by the lecture's open-loop sweep
    (etv/ratio.py); returns (report path, the measured figures)."""
    from . import ratio
    return ratio.step_ratio(build)


def step_candidates(cell, build=BUILD):
    """cells/<name>/candidates.md of `cell` (a cell drawn from candidate sizings, e.g. lsup_pass_1):
    every candidate sizing drawn, DRC'd, LVS'd, extracted and benched in build/<name>/candidates/<c>/,
    and the one the rule keeps (etv/candidates.py); returns (table path, rows, the winner's row or None,
    the rule's conditions)."""
    from . import candidates
    return candidates.step_candidates(cells.parse_cell(cell)[0], build)


def step_unmet(rows, build=BUILD):
    """UNMET.md: the specification against what is built and measured (etv/unmet.py), with the test
    suite's rows of items not built from the file `rows` (unmet.read_rows; `make unmet` writes it)."""
    from . import unmet
    return write_text(ROOT / "UNMET.md", unmet_text(build, also=unmet.read_rows(rows)))


def blocks_built():
    """The blocks built: each folder of blocks/."""
    return {p.name for p in (ROOT / "blocks").iterdir() if p.is_dir()}


def proof_status(check_name, full, name, shift_bench, kit_bench, libs):
    """None when the proof `check_name` of cell `full` (short name `name`) is made, else why not."""
    from . import spec
    if check_name == "weakest_driver" and shift_bench["cells"].get(full, {}).get("corners"):
        return ("simulated behind the weakest driver at each corner (make shiftbench, UNMET's path delays); "
                "OpenSTA's path delay beside the simulated one: no run makes it yet")
    if spec.CHECKS[check_name][1] is None:
        return "no run makes it yet"
    if check_name.startswith("shiftbench."):
        res = shift_bench["cells"].get(full)
        key = {"shiftbench.delay": "loads", "shiftbench.static": "static", "shiftbench.min_vddl": "min_vddl"}[check_name]
        if not res or not any(key in r for r in res["conditions"].values()):
            return "not measured on the shifter bench"
        return None
    if check_name == "liberty.input_cap":
        from .unmet import input_cap_fF
        lacking = [k for k, lib in libs.items() if full not in lib["cells"] or any(
            input_cap_fF(lib["cells"][full], p) is None for p, v in lib["cells"][full]["pins"].items()
            if v["direction"] == "input")]
        return f"no input capacitance in the {', '.join(lacking)} Liberty" if lacking else None
    if check_name == "size_sweep":
        table = cells.CELLS_DIR / name / "candidates.md"
        if not table.exists():
            return "no size sweep (cells/<name>/candidates.md)"
        return None if "Elmore" in table.read_text() else "its size sweep prints no Elmore N(N+1)/2 estimate beside"
    if check_name == "kitbench":
        return None if full in {p["ours"] for p in kit_bench["pairs"]} else "no kit cell beside it on the kit bench"
    raise InputError(f"{spec.PATH}: no way to judge the proof check '{check_name}' (etv/flow.py proof_status)")


def unmet_text(build=BUILD, kit_bench=None, shift_bench=None, also=()):
    """UNMET.md's text: the specification against the library's cells, the committed views, the kit
    bench and the shifter bench (their results, or run if None) and the committed Liberty; `also`:
    more rows of items not built (item, what, reason), after the product's."""
    from . import char, datasheet, kitbench, liberty, shiftbench, spec, unmet
    s = spec.load()
    bench = shift_bench or shiftbench.results(build)
    kb = kit_bench or kitbench.results(build)
    built = cells.all_cells()
    extra = sorted({n for n, _ in built} - set(s["cells"]))
    if extra:
        raise InputError(f"{spec.PATH}: the library's cell '{extra[0]}' is not in the specification's [cells]")
    T = template.default()
    targets, areas = {}, {}
    for n, k in built:
        full = cells.cell_name(n, k)
        targets[full] = spec.targets_of(full, s["cells"][n]["kind"], s)
        areas[full] = cells.load_spec(n)["drives"][k]["sites"] * T.site * T.height / 1e6
    libs = {k: liberty.parse_liberty(liberty.committed_path(k).read_text(), str(liberty.committed_path(k)))
            for k in s["library"]["liberty_corners"]}
    figures = (unmet.rows(datasheet.compare_reference(build=build, bench=kb), s["targets"].get("row", {}))
               + unmet.shifter_rows(bench, targets, areas, spec.vddl_range(s))
               + unmet.input_cap_rows(libs, targets))
    views = unmet.views_built(libs)
    views["gds"] = {cells.cell_name(n, k) for n, k in built}
    blocks = blocks_built()
    status = lambda check_name, full, name: proof_status(check_name, full, name, bench, kb, libs)
    absent = lambda view, full: "; ".join(f"not offered at {k}: {why}" for k, why in
                                          char.not_offered(char.spec_of(full)[0]).items()) if view == "liberty" else None
    from . import drivers
    return unmet.render([figures, unmet.not_built(s, built, views, blocks, status, absent) + list(also),
                         unmet.skipped(s) + drivers.unmet_rows(), unmet.failing_tests(s)])


# --- before a step, and after a check ---------------------------------------------------------

# sign-off parts (check.py) whose kit each step needs
SIGNOFF_KIT = {"drc": ("drc",), "abutment": ("drc",), "probes": ("drc",), "lvs": ("lvs",), "pins": ("pins",),
               "block": ("drc", "lvs"), "candidates": ("drc", "lvs")}
# Magic's R+C extraction (liberty: where a result is missing); ngspice on the kit's models
EXTRACTS = {"extract", "char", "liberty", "kitbench", "resim", "shiftbench", "candidates"}
SIMULATES = {"char", "liberty", "kitbench", "resim", "shiftbench", "ratio", "candidates", "drivers"}
RULES_ONLY = {"probes"}                                 # steps that read the rule table but not the template
STAMP_DIR = {"abutment": "abutment/drc", "views": "viewcheck"}


def kit_ready(step):
    """Every piece of the kit and every tool `step` runs, looked for before it writes anything:
    NoKit ('nokit: ...') for the first one missing. The GDS, LEF and CDL need none (klayout.db only)."""
    if step in SIGNOFF_KIT:
        check._kit_ready(SIGNOFF_KIT[step])
    if step in EXTRACTS:
        kit.magicrc(), kit.tool("magic")
    if step in SIMULATES:
        kit.spice_lib(), kit.tool("ngspice")
    if step in ("xor", "kitbench"):
        kit.path("libs.ref"), kit.hvl("cells")
    if step == "shiftbench":
        kit.hvl("cells")
    if step == "block":
        kit.path("libs.ref"), kit.tool("openroad")
    if step == "views":     # OpenSTA reads the committed Liberty; iverilog runs the Verilog model
        kit.tool("sta"), kit.tool("iverilog"), kit.tool("vvp")


def ready(step, cell=None, corner=None, rule_keys=()):
    """All that `step` reads and runs, looked for before it writes: the rule table and the row template
    (InputError naming the file and row), the cell, the corner and the table rows when given, then
    the kit (NoKit)."""
    R = rules.default() if step in RULES_ONLY else ctx()[0]
    unknown = [k for k in rule_keys if k not in R.rows]
    if unknown:
        raise InputError(f"{R.path}: no row {', '.join(unknown)} in the rule table")
    if cell:
        cells.parse_cell(cell)
    if corner:
        from . import char
        char.corner(corner)
    kit_ready(step)


def stamp(step, cell=None, build=BUILD):
    """The file a check writes when it passes and removes when it starts: make's target for the check.
    build/<cell>/<step>/ok for a check of one cell, build/<step>/ok (see STAMP_DIR) for the library."""
    if cell:
        return build / cells.cell_name(*cells.parse_cell(cell)) / step / "ok"
    return build / STAMP_DIR.get(step, step) / "ok"

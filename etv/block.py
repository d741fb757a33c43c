"""The routed block: a structural netlist of our cells placed and routed with plain OpenROAD
(etv/tcl/block.tcl), merged with our cell GDS (klayout.db), then signed off: Magic and KLayout DRC,
Magic extraction and netgen LVS against the routed Verilog read over our CDL.

step_block(build) runs it all and returns a dict; damaged(build) makes a broken copy that LVS
must catch. Everything is written under build/block/."""
import hashlib
import json
import pathlib
import re
import shutil

import klayout.db as db

from . import LIB, ROOT, InputError, cells, kdrc, kit, magic, template
from .run import ToolError, run

BLOCKS = ROOT / "blocks"
TCL = pathlib.Path(__file__).parent / "tcl"
TOP = "chain8"
TAP = cells.cell_name("tap", 1)
FILLERS = (cells.cell_name("fill", 2), cells.cell_name("fill", 3))

# Floorplan in sites and rows of the row template; all counts, so that every run is the same.
ROWS = 4
ROW_SITES = 48
MARGIN_SITES = 10          # die edge to core, left and right
MARGIN_ROWS = 1            # die edge to core, top and bottom
TAP_DISTANCE_UM = 10       # tapcell -distance (checkerboard: a row gets a tap each 2x this)
TAP_REACH_NM = 10_000      # every diffusion within this distance (along its row) of a tap's diffusion
DENSITY = 0.6
STRAP = (1.6, 9.6, 2.4)    # met4 strap width, pitch, offset (um)

# GDS layer/datatype of each routing and cut layer (sky130A.map)
ROUTE = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUT = {"mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71}


class BlockError(Exception):
    pass


def um(nm):
    return f"{nm / 1000:.3f}"


def _paths(build, work=None):
    work = work or build / "block"
    return dict(work=work, gds=build / "gds" / f"{LIB}.gds", lef=build / "views" / f"{LIB}.lef",
                cdl=build / "views" / f"{LIB}.cdl", verilog=BLOCKS / TOP / f"{TOP}.v",
                def_=work / f"{TOP}.def", routed=work / f"{TOP}.routed.v", merged=work / f"{TOP}.gds")


def _need_views(p):
    for key in ("gds", "lef", "cdl"):
        if not p[key].exists():
            raise InputError(f"{p[key]}: not found; run `python3 -m etv {key}` first")
    if not p["verilog"].exists():
        raise InputError(f"{p['verilog']}: block netlist not found")


# --- place and route ---------------------------------------------------------------------------

def floorplan(T):
    """(die, core) in um strings, core origin on the site and row grid."""
    x0, y0 = MARGIN_SITES * T.site, MARGIN_ROWS * T.height
    x1, y1 = x0 + ROW_SITES * T.site, y0 + ROWS * T.height
    die = (0, 0, x1 + MARGIN_SITES * T.site, y1 + MARGIN_ROWS * T.height)
    core = (x0, y0, x1, y1)
    return " ".join(map(um, die)), " ".join(map(um, core))


def params_tcl(p, T, work):
    die, core = floorplan(T)
    tracks = " ".join(f"{{{layer} {um(t['offset'])} {um(t['pitch'])}}}" for layer, t in T.tracks.items())
    sets = {
        "tech_lef": str(kit.path("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")),
        "cell_lef": str(p["lef"]), "verilog": str(p["verilog"]), "top": TOP,
        "site": T.site_name, "die": die, "core": core, "tracks": tracks,
        "tap_master": TAP, "tap_distance": str(TAP_DISTANCE_UM), "rail_width": um(T.rail_m1),
        "pdn_strap": " ".join(map(str, STRAP)), "density": str(DENSITY),
        "fillers": " ".join(FILLERS), "out_dir": str(work),
    }
    text = "".join(f"set {k} {{{v}}}\n" for k, v in sets.items())
    path = work / "params.tcl"
    path.write_text(text)
    return path


def place_route(build, work=None):
    """OpenROAD from netlist to routed DEF and Verilog (in `work`, default build/block).
    Returns {'drt_violations': n from the router, 'drt_report': n listed in its DRC report}."""
    p = _paths(build, work)
    _need_views(p)
    T = template.default()
    work = p["work"]
    work.mkdir(parents=True, exist_ok=True)
    for f in (p["def_"], p["routed"], work / "drt.rpt"):
        if f.exists():
            f.unlink()
    params = params_tcl(p, T, work)
    text = run([kit.tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit",
                str(TCL / "block.tcl")], work, "openroad.log", env={"ETV_PARAMS": str(params)})
    vals = dict(line.split("\t")[1:3] for line in text.splitlines()
                if line.startswith("ETV-BLOCK\t") and line.count("\t") >= 2)
    if "ETV-BLOCK\tdone" not in text or not p["def_"].exists():
        raise ToolError(f"OpenROAD did not finish {TOP}; see {work}/openroad.log")
    errors = [line for line in text.splitlines() if line.startswith("[ERROR")]
    if errors:
        raise ToolError(f"OpenROAD reported errors; see {work}/openroad.log: {errors[:3]}")
    return {"drt_violations": int(vals["drt_violations"]), "drt_report": drt_report_count(work / "drt.rpt")}


def drt_report_count(path):
    """Violations listed in the detailed router's DRC report (an empty or absent file: none)."""
    if not path.exists():
        return 0
    return sum(1 for line in path.read_text().splitlines() if line.lstrip().startswith("violation type"))


# --- merge: routed DEF + our cell GDS -> one GDS -----------------------------------------------

def layer_map():
    """KLayout LEF/DEF map: wires on drawing (x/20), cuts on x/44, block pins on drawing + pin (x/16)
    with their names as text on x/16 (Magic's ports) and x/5 (KLayout's labels)."""
    lines = []
    for name, n in ROUTE.items():
        lines += [f"{name} NET,SPNET,VIA,PIN {n} 20", f"{name} PIN {n} 16",
                  f"NAME {name}/PIN {n} 16", f"NAME {name}/PIN {n} 5"]
    lines += [f"{name} VIA {n} 44" for name, n in CUT.items()]
    lines.append("DIEAREA ALL 235 4")
    return "\n".join(lines) + "\n"


def merge(build):
    """Read the routed DEF over the tech LEF and our LEF, take each macro from our cell GDS (never
    the LEF abstract), write build/block/chain8.gds. Returns its path."""
    p = _paths(build)
    work = p["work"]
    mapfile = work / "klayout.map"
    mapfile.write_text(layer_map())
    cells_layout = db.Layout()
    cells_layout.read(str(p["gds"]))
    cfg = db.LEFDEFReaderConfiguration()
    cfg.map_file = str(mapfile)
    cfg.lef_files = [str(kit.path("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")),
                     str(p["lef"])]
    cfg.read_lef_with_def = False
    cfg.macro_layouts = [cells_layout]
    cfg.macro_resolution_mode = 2          # every macro from the layouts given, never from LEF
    cfg.produce_lef_pins = False
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    cfg.produce_placement_blockages = False
    cfg.produce_cell_outlines = False
    cfg.produce_regions = False
    cfg.create_other_layers = False
    cfg.dbu = 0.001
    opt = db.LoadLayoutOptions()
    opt.lefdef_config = cfg
    layout = db.Layout()
    layout.read(str(p["def_"]), opt)
    top = layout.cell(TOP)
    if top is None:
        raise ToolError(f"{p['def_']}: KLayout read no cell {TOP}")
    # every placed master must now hold our drawing: compare shape counts with the cell GDS
    for inst_cell in {layout.cell(i.cell_index).name for i in top.each_inst()}:
        if inst_cell.startswith(LIB):
            ours = cells_layout.cell(inst_cell)
            got = layout.cell(inst_cell)
            if ours is None or _shape_count(got) != _shape_count(ours):
                raise ToolError(f"merge: cell {inst_cell} is not the one of {p['gds']}")
    out = p["merged"]
    tmp = out.with_suffix(".tmp.gds")
    layout.write(str(tmp))
    tmp.replace(out)
    return out


def _shape_count(cell):
    return sum(cell.shapes(li).size() for li in cell.layout().layer_indexes())

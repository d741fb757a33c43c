"""Magic: full DRC and extraction (for LVS, and with R+C for simulation)."""
import pathlib
import re

from . import kit
from .run import ToolError, run

TCL = pathlib.Path(__file__).parent / "tcl"


def _magic(script, workdir, log, gds, top, env):
    """Run Magic on `top` of `gds`; a GDS or cell it could not read is an error, never an empty result."""
    cmd = [kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(TCL / script)]
    gds = pathlib.Path(gds).resolve()
    if not gds.exists():
        raise ToolError(f"{gds}: no such GDS file (make gds)")
    text = run(cmd, workdir, log, env=dict(env, ETV_GDS=str(gds), ETV_TOP=top))
    if f'Reading "{top}"' not in text or "couldn't be read" in text or "Cannot open" in text:
        raise ToolError(f"Magic did not read cell {top} from {gds}; see {workdir / log}")
    return text


def drc(gds, top, workdir):
    """Faults of Magic's drc(full) on `top`, flattened: a list of (why, (x0, y0, x1, y1) in nm)."""
    return _drc_run(gds, top, workdir, {})[top]


def drc_cells(gds, cells, workdir):
    """Faults of Magic's drc(full) on each of `cells` (leaf cells of `gds`) checked on its own, in one
    Magic run: {cell: [(why, box in the cell's own nm)]}. Magic's check of a large flattened layout can
    miss a fault that it finds in the same shapes alone, so many small cells are checked one by one."""
    out = _drc_run(gds, cells[0], workdir, {"ETV_CELLS": " ".join(cells)})
    if set(out) != set(cells):
        raise ToolError(f"Magic DRC did not check {sorted(set(cells) - set(out))[:3]}...; see {workdir}/magic_drc.log")
    return out


def _drc_run(gds, top, workdir, env):
    text = _magic("drc.tcl", workdir, "magic_drc.log", gds, top, env)
    out, cell, total = {}, None, None
    for line in text.splitlines():
        if line.startswith("ETV-CELL\t"):
            cell = line.split("\t")[1]
            out[top if cell == "etv_flat" else cell] = []
        elif line.startswith("ETV-DRC\t"):
            _, why, box = line.split("\t")
            out[top if cell == "etv_flat" else cell].append((why, tuple(int(v) for v in box.split())))
        elif line.startswith("ETV-DRC-TOTAL\t"):
            total = int(line.split("\t")[1])
    if total is None or total != sum(map(len, out.values())):
        raise ToolError(f"Magic DRC did not finish on {top}; see {workdir}/magic_drc.log")
    return out


def extract(gds, top, workdir, mode="lvs"):
    """A SPICE netlist of `top`: mode 'lvs' (devices only) or 'rc' (flat, with R and C)."""
    assert mode in ("lvs", "rc")
    out = workdir / f"{top}.{mode}.spice"
    if out.exists():
        out.unlink()
    _magic("extract.tcl", workdir, f"magic_extract_{mode}.log", gds, top,
           {"ETV_MODE": mode, "ETV_OUT": str(out.resolve())})
    if not out.exists() or ".subckt" not in out.read_text():
        raise ToolError(f"Magic wrote no netlist for {top}; see {workdir}/magic_extract_{mode}.log")
    # Magic marks capacitors to nodes it thinks float ('**FLOATING'); ngspice reads that as a parameter
    out.write_text(out.read_text().replace(" **FLOATING", ""))
    return out


def subckt_ports(spice, name):
    """Ports of subcircuit `name`, continuation lines ('+ ...') included."""
    text = re.sub(r"\n\+", " ", spice.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    return m.group(1).split() if m else None

"""Invariants of the two-supply cells (level shifters), each a check that returns its faults:
  strap_faults:  VDDL is a pin of its own on a met2 strap of the cell's full height, the template's
                 width, centred on the met2 track the cell data names, and the drawing under it is one
                 net that holds neither rail (VPWR, VGND); read from the cell's GDS shapes and labels
                 (a drawing written, or any GDS file's cell);
  pmos_faults:   no pMOS has VDDL on a terminal (so no pMOS needs an nwell at the VDDL level);
  device_faults: every device thick-oxide (g5v0d10v5) with L at least the rule table's gate.length.
The netlist checks read any SPICE/CDL text: the cell's CDL or Magic's extraction."""
import klayout.db as db

from .layers import ROUTING
from .lvs import size_nm, subckt_lines
from .pins import LABEL_DT, PIN_DT, PIN_LAYERS, _Nets, _polygons, _texts

THICK_OXIDE = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
RAILS = ("VPWR", "VGND")


def strap_faults(cell, spec, T):
    """Faults of the VDDL strap of `cell` (a klayout.db.Cell: a drawing written, or a cell read from
    any GDS file; read flat) of cell data `spec`, one line each. The strap is the pin-purpose box
    that carries the label VDDL; its USE and DIRECTION are the LEF's (lef.macro)."""
    where = cell.name
    straps = [(ln, box) for ln, box in pin_boxes(cell, "VDDL")]
    if len(straps) != 1:
        return [f"{where}: {len(straps)} VDDL pin boxes (one met2 strap expected)"]
    ln, (x0, y0, x1, y1) = straps[0]
    tr = T.tracks["met2"]
    centre = tr["offset"] + tr["pitch"] * spec["vddl"]["track"]
    faults = []
    if ln != ROUTING["met2"] or spec["vddl"]["layer"] != "met2":
        faults.append(f"{where}: VDDL on {PIN_LAYERS.get(ln, ln)}, not met2")
    if (y0, y1) != (0, T.height):
        faults.append(f"{where}: VDDL strap spans {y0}..{y1}, not the cell's full height 0..{T.height}")
    if x1 - x0 != T.strap_m2:
        faults.append(f"{where}: VDDL strap {x1 - x0} nm wide, the template's strap is {T.strap_m2}")
    if x0 + x1 != 2 * centre:
        faults.append(f"{where}: VDDL strap centred at x {(x0 + x1) / 2:g}, met2 track "
                      f"{spec['vddl']['track']} is at {centre}")
    faults += net_faults(cell)
    return faults


def pin_boxes(cell, name):
    """[(GDS layer number, (x0, y0, x1, y1))] of the pin-purpose boxes of `cell` that carry label `name`."""
    out = []
    for ln in PIN_LAYERS:
        texts = [pt for t, pt in _texts(cell, ln, PIN_DT) + _texts(cell, ln, LABEL_DT) if t == name]
        for poly in _polygons(cell, ln, PIN_DT):
            if any(poly.inside(pt) for pt in texts):
                b = poly.bbox()
                out.append((ln, (b.left, b.bottom, b.right, b.top)))
    return out


def net_faults(cell):
    """The drawing under the VDDL pin is one net apart from each rail's (through li1 ... met5)."""
    nets = _Nets(cell)
    roots = {}
    for name in ("VDDL",) + RAILS:
        for ln, box in pin_boxes(cell, name):
            under = nets.under(ln, db.Polygon(db.Box(*box)))
            roots.setdefault(name, set()).update(nets.root(i) for i in under)
    out = []
    for rail in RAILS:
        if roots.get("VDDL", set()) & roots.get(rail, set()):
            out.append(f"{cell.name}: VDDL's drawing is one net with the {rail} rail")
    return out


def _devices(text, cell):
    """[(name, model, [drain, gate, source, body], W nm, L nm)] of subcircuit `cell` in a netlist."""
    ports, body = subckt_lines(text, cell)
    if ports is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    out = []
    for line in body:
        words = line.split()
        params = {k.lower(): v for k, _, v in (w.partition("=") for w in words[1:] if "=" in w)}
        pos = [w for w in words[1:] if "=" not in w]
        out.append((words[0], pos[-1], pos[:-1], size_nm(params.get("w", "")), size_nm(params.get("l", ""))))
    return out


def pmos_faults(text, cell):
    """Faults: a pMOS of `cell` with VDDL on one of its terminals."""
    return [f"{cell}: pMOS {name} has VDDL on a terminal ({' '.join(nets)})"
            for name, model, nets, _, _ in _devices(text, cell) if "pfet" in model and "VDDL" in nets]


def device_faults(text, cell, R):
    """Faults: a device of `cell` that is not thick-oxide or has L under gate.length."""
    out = []
    for name, model, _, _, l in _devices(text, cell):
        if model.lower() not in THICK_OXIDE:
            out.append(f"{cell}: {name} is {model}, not a thick-oxide (g5v0d10v5) device")
        if l is None or l < R["gate.length"]:
            shown = "unreadable" if l is None else f"{l.normalize():f}"
            out.append(f"{cell}: {name} L = {shown} nm, under gate.length {R['gate.length']} nm")
    return out

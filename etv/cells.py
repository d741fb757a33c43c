"""Cell data (cells/<name>/cell.toml) and the drawing functions, one per kind of cell."""
import re

from . import LIB, ROOT, InputError, read_toml
from . import rules as rules_mod
from . import template as template_mod
from .layout import Drawing

CELLS_DIR = ROOT / "cells"


def cell_name(name, drive):
    return f"{LIB}__{name}_{drive}"


def load_spec(name):
    path = CELLS_DIR / name / "cell.toml"
    if not path.exists():
        known = ", ".join(sorted(p.name for p in CELLS_DIR.iterdir() if (p / "cell.toml").exists()))
        raise InputError(f"{CELLS_DIR}: unknown cell '{name}' (known: {known})")
    spec = read_toml(path, "cell data")[1]
    spec["dir"] = path.parent
    spec["drives"] = {int(k): v for k, v in spec["drives"].items()}
    if spec.get("draw") not in DRAW:
        raise InputError(f"{path}: draw = '{spec.get('draw')}' is not a drawing function")
    return spec


def all_cells():
    """(name, drive) of every cell in the library, in a fixed order."""
    out = []
    for d in sorted(CELLS_DIR.iterdir()):
        if (d / "cell.toml").exists():
            spec = load_spec(d.name)
            out += [(d.name, k) for k in sorted(spec["drives"])]
    return out


def is_level_shifter(spec):
    """A cell with the second supply VDDL (the 1.8 V domain's): a level shifter."""
    return "VDDL" in spec.get("supplies", ())


def parse_cell(full):
    """'etv130_hv__inv_2' or 'inv_2' -> ('inv', 2), checked against the cell data."""
    short = full.removeprefix(LIB + "__")
    name, _, drive = short.rpartition("_")
    if not name or not drive.isdigit():
        raise InputError(f"cell '{full}': expected <name>_<drive>")
    spec = load_spec(name)
    if int(drive) not in spec["drives"]:
        raise InputError(f"{spec['dir'] / 'cell.toml'}: cell '{name}' has no drive {drive} "
                         f"(drives: {', '.join(map(str, sorted(spec['drives'])))})")
    return name, int(drive)


# ---------------------------------------------------------------------------------------------
# Row furniture every cell carries: rails, wells, implants.

def rails(d, R, T):
    W, H = d.width, d.height
    for y, net in ((0, "VGND"), (H, "VPWR")):
        d.pin(net, "met1", (0, y - T.rail_m1 // 2, W, y + T.rail_m1 // 2),
              use="GROUND" if net == "VGND" else "POWER", direction="INOUT")
        d.rect("li", 0, y - T.rail_li // 2, W, y + T.rail_li // 2)
        s = R["mcon.size"]
        for x in range(T.site // 2, W, T.site):   # one mcon at each site centre
            d.rect("mcon", x - s // 2, y - s // 2, x + s // 2, y + s // 2)


def body_pins(d, T):
    """VPB on the nwell, VNB on the substrate under the nMOS band."""
    d.well_pin("VPB", "nwell", (0, T.band("nwell")[0], d.width, T.height))
    d.well_pin("VNB", "pwell", (0, 0, d.width, T.band("nwell")[0]))


def wells(d, T, hvntm=True, implants=True, bodies=True):
    W = d.width
    d.rect("hvi", 0, T.band("hvi")[0], W, T.band("hvi")[1])
    d.rect("nwell", 0, T.band("nwell")[0], W, T.band("nwell")[1])
    if hvntm:
        d.rect("hvntm", 0, T.band("hvntm")[0], W, T.band("hvntm")[1])
    if implants:
        d.rect("nsdm", 0, T.band("nsdm")[0], W, T.band("nsdm")[1])
        d.rect("psdm", 0, T.band("psdm")[0], W, T.band("psdm")[1])
    if bodies:
        body_pins(d, T)


def contact_column(d, R, x0, y0, y1):
    """licons of one column fitted and centred in [y0, y1]; returns their boxes."""
    s, p = R["licon.size"], R.contact_pitch
    n = (y1 - y0 + R["licon.space"]) // p
    assert n >= 1, f"{d.name}: no room for a contact in {y0}..{y1}"
    span = n * p - R["licon.space"]
    start = y0 + (y1 - y0 - span) // 2 // R.grid * R.grid
    return [d.rect("licon", x0, start + i * p, x0 + s, start + i * p + s) for i in range(n)]


# ---------------------------------------------------------------------------------------------
# Shared pieces of the drawings with several devices: diffusion islands, gates, gate contacts,
# li1 strips, mcon/via landings and the VDDL strap.



# Candidate sizings (cells/<name>/candidates.toml) of a drawing of several devices: one table per
# candidate, one entry per device of cell.toml [devices], keyed by the device's name without its
# leading M, lower case (MPASS -> pass; the CDL template's fields {pass_w} {pass_l} {pass_m}), each
# { w = nm per finger, l = nm, m = fingers }. Read here and only here (load_candidates).
BAND = {"nfet": "ndiff", "pfet": "pdiff"}       # the diffusion band a finger of each kind lies in


def sized_devices(spec):
    """{candidate key: (device name, 'nfet' | 'pfet', (d, g, s, b))} of cell.toml [devices], in its order."""
    return {k.removeprefix("M").lower(): (k, v[0], tuple(v[1:]))
            for k, v in spec.get("devices", {}).items() if isinstance(v, list)}


def candidates_path(spec):
    return spec["dir"] / "candidates.toml"


def line_of(text, name, dev=None):
    """The line number of [name] (or of its device `dev`) in a candidates file, for error messages."""
    lines = text.splitlines()
    start = next((i for i, x in enumerate(lines) if x.strip() == f"[{name}]"), None)
    if start is None:
        return None
    if dev is None:
        return start + 1
    for i in range(start + 1, len(lines)):
        if lines[i].lstrip().startswith("["):
            break
        if re.match(rf"\s*{re.escape(dev)}\s*=", lines[i]):
            return i + 1
    return start + 1


def load_candidates(spec, path=None, R=None, T=None):
    """{candidate: {device: {w, l, m}}} of cells/<name>/candidates.toml (or `path`), in the file's
    order, every entry checked against the rule table (gate.width, gate.length, the grid) and the
    row template (a finger no wider than its diffusion band); a bad entry is an InputError naming
    the file, the line, the candidate and the device."""
    path = path or candidates_path(spec)
    R = R or rules_mod.default()
    T = T or template_mod.default()
    if not path.exists():
        raise InputError(f"{spec['dir'] / 'cell.toml'}: no {path.name} beside it")
    text, data = read_toml(path, "candidates file")
    kinds = {key: kind for key, (_, kind, _) in sized_devices(spec).items()}
    if not data:
        raise InputError(f"{path}: no candidate")
    out = {}
    for name, table in data.items():
        where = f"{path}:{line_of(text, name)}: [{name}]"
        if not isinstance(table, dict) or set(table) != set(kinds):
            got = sorted(table) if isinstance(table, dict) else table
            raise InputError(f"{where}: must hold exactly the devices {', '.join(kinds)} (has {got})")
        out[name] = {dev: candidate_device(table[dev], kind, R, T, f"{path}:{line_of(text, name, dev)}: [{name}] {dev}")
                     for dev, kind in kinds.items()}
    return out


def candidate_device(v, kind, R, T, where):
    """{w, l, m} of one device entry, or an InputError naming `where`."""
    if not isinstance(v, dict) or set(v) != {"w", "l", "m"} or not all(
            isinstance(x, int) and not isinstance(x, bool) for x in v.values()):
        raise InputError(f"{where}: must be {{ w = nm, l = nm, m = fingers }}, whole numbers")
    w, l, m = v["w"], v["l"], v["m"]
    band = T.band(BAND[kind])
    limits = [(w >= R["gate.width"], f"finger width {w} nm below gate.width {R['gate.width']}"),
              (w <= band[1] - band[0], f"finger width {w} nm wider than the {BAND[kind]} band "
                                       f"({band[1] - band[0]} nm, rules/template.toml)"),
              (l >= R["gate.length"], f"length {l} nm below gate.length {R['gate.length']}"),
              (w % R.grid == 0 and l % R.grid == 0, f"w {w} or l {l} off the {R.grid} nm grid"),
              (m >= 1, f"m {m}: at least one finger")]
    for ok, why in limits:
        if not ok:
            raise InputError(f"{where}: {why}")
    return dict(v)


def sizing_of(spec, drive, sizing=None):
    """(name, {device: {w, l, m}}) of a candidate: `sizing` (a candidate's name), or the drive's own
    (drives.<k>.sizing)."""
    name = sizing or spec["drives"][drive].get("sizing")
    table = load_candidates(spec)
    if name not in table:
        raise InputError(f"{candidates_path(spec)}: no candidate '{name}' "
                         f"(candidates: {', '.join(table)})")
    return name, table[name]


def island_length(R, gate_ls):
    """Length of a diffusion island of contact columns and gates: C G C G ... C."""
    edge, s, g2c = R["diff.licon.enclosure_dir"], R["licon.size"], R["licon.gate.space"]
    assert edge + s + g2c >= R["diff.gate.extension"]
    return 2 * (edge + s + g2c) + sum(gate_ls) + (len(gate_ls) - 1) * (2 * g2c + s)


def device_row(d, R, x0, y0, y1, nets, gate_ls, contact_top=None):
    """One diffusion island [x0, y0, x1, y1]: contact columns of `nets` (left to right) with a gate of
    length gate_ls[i] between columns i and i+1, each contact column fitted in the island's height
    (below contact_top when given). Draws the diffusion and the contacts; returns dict(cols=[x],
    gates=[(x0, x1)], contacts=[[box]], x1=right edge, areas=[nm^2 of each column's diffusion])."""
    assert len(nets) == len(gate_ls) + 1
    edge, s, g2c = R["diff.licon.enclosure_dir"], R["licon.size"], R["licon.gate.space"]
    enc = R["diff.licon.enclosure"]
    cols, gx, x = [], [], x0 + edge
    for i in range(len(nets)):
        cols.append(x)
        x += s + g2c
        if i < len(gate_ls):
            gx.append((x, x + gate_ls[i]))
            x += gate_ls[i] + g2c
    x1 = cols[-1] + s + edge
    d.rect("diff", x0, y0, x1, y1)
    hi = y1 - enc if contact_top is None else min(y1 - enc, contact_top)
    contacts = [contact_column(d, R, cx, y0 + enc, hi) for cx in cols]
    bounds = [x0] + [v for g in gx for v in g] + [x1]       # each column from gate edge to gate edge
    areas = [(bounds[2 * i + 1] - bounds[2 * i]) * (y1 - y0) for i in range(len(cols))]
    return dict(cols=cols, gates=gx, contacts=contacts, x1=x1, areas=areas)


def li_strip(d, R, cx, cs, lo=None, hi=None):
    """An li1 strip over contact column `cs` at x `cx`, li.licon.enclosure_dir beyond its contacts and
    reaching down to `lo` and up to `hi` where given: the box."""
    s, le = R["licon.size"], R["li.licon.enclosure_dir"]
    y0 = cs[0][1] - le if lo is None else min(lo, cs[0][1] - le)
    y1 = cs[-1][3] + le if hi is None else max(hi, cs[-1][3] + le)
    return d.rect("li", cx, y0, cx + s, y1)


def sized_drawing(spec, drive, R, T, sname, sizing, left, right):
    """The empty drawing (rails and wells) of a cell drawn from candidate `sname` whose plan spans
    x `left`..`right` (nm, its pass island at 0): on the fewest sites, n diffusion hvntm's enclosure
    from the cell's edges (a tap beside has no hvntm), every diffusion the template's margin. The
    drive's own sizing (`sizing` None) must take the sites cell.toml states. Returns (d, shift): x in
    the plan + shift is x in the cell."""
    n_margin = max(T.margin, R["hvntm.ndiff.enclosure"])
    shift = max(n_margin, T.margin - left)
    sites = -(-(right + shift + n_margin) // T.site)
    dv = spec["drives"][drive]
    if sizing is None and dv.get("sites") != sites:
        raise InputError(f"{spec['dir'] / 'cell.toml'}: drives.{drive}: candidate {sname} takes {sites} sites, "
                         f"sites = {dv.get('sites')}")
    d = Drawing(cell_name(spec["name"], drive), sites * T.site, T.height, R.grid)
    d.sizing, d.sites = sname, sites
    rails(d, R, T)
    wells(d, T)
    return d, shift


def box_gap(a, b):
    """Distance between two boxes (0 when they touch or overlap), corner to corner where they are
    apart both ways."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def gate_contact(d, R, T, x_mid, y=None, li_pad=True):
    """A poly contact centred on x_mid at the gate-contact level (or y), its poly pad (80 nm beyond
    the contact along x, 50 along y, as the inverter's) and its li1 pad (80 along y; li_pad=False
    where a pin's li1 covers it): the licon box."""
    s = R["licon.size"]
    y = T.band("gate_contact") if y is None else y
    x = (x_mid - s // 2) // R.grid * R.grid
    c = d.rect("licon", x, y, x + s, y + s)
    pd_, pe = R["poly.licon.enclosure_dir"], R["poly.licon.enclosure"]
    d.rect("poly", x - pd_, y - pe, x + s + pd_, y + s + pe)
    if li_pad:
        le = R["li.licon.enclosure_dir"]
        d.rect("li", x, y - le, x + s, y + s + le)
    return c


def npc_around(d, R, contacts):
    """npc around each poly contact; two closer than npc.space are joined into one."""
    e = R["npc.polylicon.enclosure"]
    boxes = sorted((c[0] - e, c[1] - e, c[2] + e, c[3] + e) for c in contacts)
    for b in boxes:
        d.rect("npc", *b)
    for a, b in zip(boxes, boxes[1:]):
        if b[0] - a[2] < R["npc.space"] and min(a[3], b[3]) > max(a[1], b[1]):
            if b[0] > a[2]:
                d.rect("npc", a[2], max(a[1], b[1]), b[0], min(a[3], b[3]))


def mcon_at(d, R, x, y):
    """One mcon with its lower-left corner at (x, y): the box."""
    s = R["mcon.size"]
    return d.rect("mcon", x, y, x + s, y + s)


def met1_bar(d, R, mcons):
    """A horizontal met1 wire over mcons in one row, met1.mcon.enclosure_dir beyond the ends."""
    e, ed = R["met1.mcon.enclosure"], R["met1.mcon.enclosure_dir"]
    x0, x1 = min(m[0] for m in mcons) - ed, max(m[2] for m in mcons) + ed
    y0, y1 = min(m[1] for m in mcons) - e, max(m[3] for m in mcons) + e
    return d.rect("met1", x0, y0, x1, y1)


def vddl_strap(d, R, T, spec, landing):
    """The VDDL strap: met2 of the template's width, the cell's full height, centred on met2 track
    spec['vddl']['track'] from the cell's left edge; a via on it at the height of `landing` (the mcon
    of the VDDL gate contact) and a met1 pad joining the two. Returns the strap box."""
    v = spec.get("vddl", {})
    if v.get("layer") != "met2" or not isinstance(v.get("track"), int):
        raise InputError(f"{spec['dir'] / 'cell.toml'}: vddl must be {{ layer = \"met2\", track = n }}")
    tr = T.tracks["met2"]
    sx = tr["offset"] + tr["pitch"] * v["track"]
    w = T.strap_m2
    strap = (sx - w // 2, 0, sx + w // 2, T.height)
    if strap[0] < 0 or strap[2] > d.width:
        raise InputError(f"{spec['dir'] / 'cell.toml'}: vddl track {v['track']} (x {sx} nm) puts the strap "
                         f"outside the {d.width} nm cell")
    vs = R["via.size"]
    my = (landing[1] + landing[3]) // 2
    via = d.rect("via", sx - vs // 2, my - vs // 2, sx + vs // 2, my + vs // 2)
    e, ed = R["met1.via.enclosure"], R["met1.via.enclosure_dir"]
    me, med = R["met1.mcon.enclosure"], R["met1.mcon.enclosure_dir"]
    pad = (min(via[0] - e, landing[0] - me), min(via[1] - ed, landing[1] - med),
           max(via[2] + e, landing[2] + me), max(via[3] + ed, landing[3] + med))
    d.rect("met1", *pad)
    d.pin("VDDL", "met2", strap, use="POWER", direction="INOUT")
    return strap, pad


# ---------------------------------------------------------------------------------------------

def draw_tap(spec, drive, R, T):
    sites = spec["drives"][drive]["sites"]
    d = Drawing(cell_name(spec["name"], drive), sites * T.site, T.height, R.grid)
    rails(d, R, T)
    # no body pins: the taps tie the bodies to the rails, so VPB is VPWR and VNB is VGND here
    wells(d, T, hvntm=False, implants=False, bodies=False)
    s = R["licon.size"]
    enc = R["tap.licon.enclosure_dir"]          # along the tap's length
    tap_len = s + 2 * enc
    if s * tap_len < R["tap.area"]:
        tap_len = -(-R["tap.area"] // s // R.grid) * R.grid
    x0 = (d.width - s) // 2 // R.grid * R.grid
    imp = R["implant.tap.enclosure"]
    # p+ tap low in the cell, to VGND
    py0 = T.band("tap_bottom")
    ptap = d.rect("tap", x0, py0, x0 + s, py0 + tap_len)
    d.rect("psdm", x0 - imp, ptap[1] - imp, x0 + s + imp, ptap[3] + imp)
    c = contact_column(d, R, x0, ptap[1], ptap[3])
    d.rect("li", x0, -T.rail_li // 2, x0 + s, c[-1][3] + R["li.licon.enclosure_dir"])
    # n+ tap high in the nwell, to VPWR, under a psdm strip that continues the row's psdm band (the strip
    # keeps n/psd.7 from the tap, and the tap's nsdm runs up to the strip)
    strip = T.height - R["psdm.width"]
    d.rect("psdm", 0, strip, d.width, T.height)
    ny1 = min(T.height - R["nwell.ntap.enclosure"], strip - max(imp, R["implant.oppdifftap.space"]))
    ntap = d.rect("tap", x0, ny1 - tap_len, x0 + s, ny1)
    d.rect("nsdm", x0 - imp, ntap[1] - imp, x0 + s + imp, strip)
    c = contact_column(d, R, x0, ntap[1], ntap[3])
    d.rect("li", x0, c[0][1] - R["li.licon.enclosure_dir"], x0 + s, T.height + T.rail_li // 2)
    return d


def draw_inv(spec, drive, R, T):
    """Fingers of one nMOS and one pMOS side by side, sources outside, drains shared: S G D G S ..."""
    dv = spec["drives"][drive]
    fingers, sites = dv["fingers"], dv["sites"]
    L = spec["devices"]["l"]
    d = Drawing(cell_name(spec["name"], drive), sites * T.site, T.height, R.grid)
    rails(d, R, T)
    wells(d, T)
    nd, pd = T.band("ndiff"), T.band("pdiff")
    s = R["licon.size"]
    li_enc = R["li.licon.enclosure_dir"]
    # one island a band, the same columns and gates: sources (even columns) and drains (odd)
    width = island_length(R, [L] * fingers)
    x = (d.width - width) // 2 // R.grid * R.grid
    assert x >= T.margin, f"{d.name}: {fingers} fingers need {width + 2 * T.margin} nm, cell is {d.width}"
    nets = ["S" if i % 2 == 0 else "D" for i in range(fingers + 1)]
    n_row = device_row(d, R, x, nd[0], nd[1], nets, [L] * fingers)
    p_row = device_row(d, R, x, pd[0], pd[1], nets, [L] * fingers, T.band("pin_span")[1] - li_enc)
    cols, gates = n_row["cols"], [g[0] for g in n_row["gates"]]
    # gates, joined by a poly bar in the n-p gap that carries the one gate contact
    ext = R["poly.gate.extension"]
    for g in gates:
        d.rect("poly", g, nd[0] - ext, g + L, pd[1] + ext)
        d.gate_widths += [nd[1] - nd[0], pd[1] - pd[0]]
    gc = T.band("gate_contact")
    penc, penc_dir = R["poly.licon.enclosure"], R["poly.licon.enclosure_dir"]
    contact = gate_contact(d, R, T, gates[0] + L // 2, li_pad=False)    # the A pad covers it
    gx = contact[0]
    d.rect("poly", min(gates[0], gx - penc_dir), gc - penc, max(gates[-1] + L, gx + s + penc_dir), gc + s + penc)
    npc_around(d, R, [contact])
    # A: an li1 pad over the first gate in the n-p gap, between its source and drain columns; kept
    # short because all of its length couples to the output strip beside it
    lsp = R["li.space"]
    a_box = (cols[0] + s + lsp, T.band("input_pin")[0], cols[1] - lsp, T.band("input_pin")[1])
    assert a_box[0] <= gx and a_box[2] >= gx + s and a_box[1] <= gc - li_enc \
        and a_box[3] >= gc + s + li_enc, f"{d.name}: gate contact outside the A pad"
    d.pin("A", "li", a_box, direction="INPUT")
    # sources (even columns) to the rails, drains (odd columns) to Y
    y_boxes = []
    for i, (cx, n_c, p_c) in enumerate(zip(cols, n_row["contacts"], p_row["contacts"])):
        if i % 2 == 0:
            d.rect("li", cx, -T.rail_li // 2, cx + s, n_c[-1][3] + li_enc)
            d.rect("li", cx, p_c[0][1] - li_enc, cx + s, T.height + T.rail_li // 2)
        else:
            y_boxes.append((cx, n_c[0][1] - li_enc, cx + s, p_c[-1][3] + li_enc))
            d.drain_area += n_row["areas"][i] + p_row["areas"][i]
    assert fingers % 2 == 0 or len(y_boxes) >= 1
    for b in y_boxes:
        d.pin("Y", "li", b, direction="OUTPUT")
    if len(y_boxes) > 1:   # several drain columns: join them with li1 over the n-p gap
        raise NotImplementedError("more than one drain column")
    return d


def draw_fill(spec, drive, R, T):
    d = Drawing(cell_name(spec["name"], drive), spec["drives"][drive]["sites"] * T.site, T.height, R.grid)
    rails(d, R, T)
    wells(d, T)
    return d


def draw_level_restorer(spec, drive, R, T, sizing=None):
    """The pass-gate up-shifter (the lecture's level restorer), any candidate sizing of
    cells/<name>/candidates.toml (`sizing`, default the drive's own):
        n band: [PASS A PASS A ..] (MPASS, gates on VDDL)  [XB VGND XB .. VGND X] (MRN, then MON)
        p band: [PASS VPWR XB] (MBLEED, MRP: long-L, narrow, at the band's top)  [VPWR X] (MOP)
    MON and MOP share one vertical gate (XB) like the inverter; MRP's gate comes down to MRN's first
    gate (PASS) as one poly; MBLEED's gate (XB) comes down to a contact between the two n islands.
    The n gates of each island are joined by a poly bar below the n diffusion. li1 and met1 route the
    rest: PASS on met1 at one track through the n band, XB on met1 at one track in the n-p gap.
    The cell takes the fewest sites that fit; a sizing that cannot be drawn this way is an InputError."""
    sname, size = sizing_of(spec, drive, sizing)
    where = f"{candidates_path(spec)} [{sname}]"
    need = ("pass", "rn", "rp", "bleed", "on", "op")
    nd, pd = T.band("ndiff"), T.band("pdiff")
    for k in ("rp", "bleed", "on", "op"):
        if size[k]["m"] != 1:
            raise InputError(f"{where}: {k} m = {size[k]['m']}: this drawing has one finger of {k}")
    if size["on"]["l"] != size["op"]["l"]:
        raise InputError(f"{where}: on and op share one gate: their l must be equal")
    s, g2c, edge = R["licon.size"], R["licon.gate.space"], R["diff.licon.enclosure_dir"]
    end = edge + s + g2c                 # diffusion edge to the first gate
    pitch = 2 * g2c + s                  # gate to gate across a shared column
    ext, psp = R["poly.gate.extension"], R["poly.space"]
    lsp, le = R["li.space"], R["li.licon.enclosure_dir"]
    pad_half = s // 2 + R["poly.licon.enclosure_dir"]     # half of a gate contact's poly pad along x
    gc = T.band("gate_contact")

    # --- x plan, relative to the pass island's left edge -------------------------------------------
    # Every island is one width; devices of different widths get islands of their own.
    P, RN, RP, BL, ON, OP = (size[k] for k in need)
    dsp = R["diff.space"]
    pass_nets = ["PASS" if i % 2 == 0 else "A" for i in range(P["m"] + 1)]
    p1_len = island_length(R, [P["l"]] * P["m"])
    last_pass_r = end + P["m"] * P["l"] + (P["m"] - 1) * pitch
    rn_start = "XB" if RN["m"] % 2 else "VGND"
    rn_nets = [rn_start if i % 2 == 0 else ("VGND" if rn_start == "XB" else "XB") for i in range(RN["m"] + 1)]
    assert rn_nets[-1] == "VGND"
    # MBLEED's gate contact between the n islands: its poly pad psp from the last pass gate, its li1
    # pad lsp from the pass island's last column; MRN's first gate psp beyond its poly pad, and its
    # first column (a VGND one) lsp beyond its li1 pad
    bx = last_pass_r + g2c + s + lsp
    rn1 = bx + s + pad_half - s // 2 + psp
    if rn_start == "VGND":
        rn1 = max(rn1, bx + s + lsp + s + g2c)
    # MBLEED | VPWR | MRP at the p band's top: one island sharing VPWR when their widths agree;
    # MRP's gate over MRN's first gate, MBLEED's gate (its leg) psp short of it and psp clear of the
    # VDDL gate contact's poly pad (on the first pass gate)
    leg = s + 2 * R["poly.licon.enclosure"]            # width of the bleed gate's leg down to the gap
    pa_shared = BL["w"] == RP["w"]
    between = pitch if pa_shared else 2 * end + dsp   # MBLEED's gate to MRP's
    vddl_pad_r = end + P["l"]                        # the first pass gate runs up to its contact
    rp_min = vddl_pad_r + psp + leg + between
    rn1 = max(rn1, rp_min)
    n2_x0 = max(p1_len + dsp, rn1 - end)
    rn1 = n2_x0 + end                                  # MRN's first gate (PASS), under MRP's gate
    mrn_len = island_length(R, [RN["l"]] * RN["m"])
    rp_lo, rp_hi = max(rn1 + RN["l"] - RP["l"], rp_min), rn1
    if RP["l"] < RN["l"]:
        raise InputError(f"{where}: rp l = {RP['l']} is shorter than rn l = {RN['l']}: MRP's gate cannot "
                         f"cover MRN's first gate")
    rp_x = max(rp_lo, min(end + BL["l"] + between, rp_hi))   # flush with the pass island if it can
    bl_x1 = rp_x - between
    bl_x0 = bl_x1 - BL["l"]
    pa_x0 = bl_x0 - end
    pa_x1 = rp_x + RP["l"] + end
    # MON/MOP: share MRN's last VGND column (same width), or an island of their own right of MRP's
    on_shared = n2_x0 + mrn_len - edge + g2c          # right of MRN's last (VGND) column
    on_x = on_shared
    if on_x < pa_x1 + dsp + end or RN["w"] != ON["w"]:
        on_x = max(pa_x1 + dsp + end, n2_x0 + mrn_len + dsp + end)
    on_own = on_x != on_shared
    right = on_x + ON["l"] + end
    d, shift = sized_drawing(spec, drive, R, T, sname, sizing, pa_x0, right)
    X = lambda v: v + shift  # noqa: E731

    # --- diffusion islands (n top-aligned at the n band's top, p at the p band's top) ---------------
    p_top = T.band("pin_span")[1] - le
    def n_row(x, nets, ls, w):
        return device_row(d, R, X(x), nd[1] - w, nd[1], nets, ls)
    def p_row(x, nets, ls, w):
        return device_row(d, R, X(x), pd[1] - w, pd[1], nets, ls, p_top)
    p1 = n_row(0, pass_nets, [P["l"]] * P["m"], P["w"])
    if on_own:
        n2 = n_row(n2_x0, rn_nets, [RN["l"]] * RN["m"], RN["w"])
        non = n_row(on_x - end, ["VGND", "X"], [ON["l"]], ON["w"])
    else:
        n2 = n_row(n2_x0, rn_nets + ["X"], [RN["l"]] * RN["m"] + [ON["l"]], RN["w"])
        non = {k: n2[k][-2:] for k in ("cols", "contacts", "areas")}
        non["gates"] = n2["gates"][-1:]
        n2 = {k: n2[k][:-1] for k in ("cols", "contacts", "areas", "gates")}
    if pa_shared:
        pa = p_row(pa_x0, ["PASS", "VPWR", "XB"], [BL["l"], RP["l"]], BL["w"])
    else:
        pa1 = p_row(pa_x0, ["PASS", "VPWR"], [BL["l"]], BL["w"])
        pa2 = p_row(rp_x - end, ["VPWR", "XB"], [RP["l"]], RP["w"])
        pa = {k: pa1[k] + pa2[k] for k in ("cols", "contacts", "gates")}
        pa["cols"], pa["contacts"] = pa["cols"][:2] + pa["cols"][3:], pa["contacts"][:2] + pa["contacts"][3:]
        pa["vpwr2"] = (pa2["cols"][0], pa2["contacts"][0])
    pb = p_row(on_x - end, ["VPWR", "X"], [OP["l"]], OP["w"])
    assert X(pa_x1) + dsp <= X(on_x - end)
    gp, g_rn = p1["gates"], n2["gates"]
    assert X(bx) - g2c - s - lsp == gp[-1][1] and X(rn1) == g_rn[0][0]

    # --- poly ---------------------------------------------------------------------------------------
    def n_bottom(w):
        return nd[1] - w - ext
    pw = R["poly.width"]
    # pass gates: down to a bar below the diffusion; the first one up to the VDDL contact
    for i, (gx0, gx1) in enumerate(gp):
        d.rect("poly", gx0, n_bottom(P["w"]) - pw, gx1, gc + s + R["poly.licon.enclosure"] if i == 0 else nd[1] + ext)
    d.rect("poly", gp[0][0], n_bottom(P["w"]) - pw, gp[-1][1], n_bottom(P["w"]))
    vddl_c = gate_contact(d, R, T, (gp[0][0] + gp[0][1]) // 2)
    # MRN's gates: a bar below; the first runs up to MRP's gate (one poly: PASS)
    rp_bottom = pd[1] - RP["w"] - ext
    for i, (gx0, gx1) in enumerate(g_rn):
        d.rect("poly", gx0, n_bottom(RN["w"]) - pw, gx1, rp_bottom if i == 0 else nd[1] + ext)
    d.rect("poly", g_rn[0][0], n_bottom(RN["w"]) - pw, g_rn[-1][1], n_bottom(RN["w"]))
    pass_c = gate_contact(d, R, T, (g_rn[0][0] + g_rn[0][1]) // 2)
    # MBLEED's and MRP's gates (narrow diffusion at the band's top)
    (b0, b1), (r0, r1) = pa["gates"]
    assert (r0, r1) == (X(rp_x), X(rp_x + RP["l"])) and r0 <= g_rn[0][0] and r1 >= g_rn[0][1]
    d.rect("poly", b0, pd[1] - BL["w"] - ext, b1, pd[1] + ext)
    d.rect("poly", r0, rp_bottom, r1, pd[1] + ext)
    # MBLEED's leg down to a bar over the pass gates (poly.space above their ends) and its contact
    bar_y = nd[1] + ext + psp
    d.rect("poly", b1 - leg, bar_y, b1, pd[1] - BL["w"] - ext)
    bleed_c = gate_contact(d, R, T, X(bx) + s // 2)
    bar = (min(b1 - leg, bleed_c[0]), bar_y, max(b1, bleed_c[2]), bar_y + pw)
    d.rect("poly", *bar)
    vddl_pad_r = vddl_c[2] + R["poly.licon.enclosure_dir"]
    if bar[0] < vddl_pad_r + psp:
        raise InputError(f"{where}: MBLEED's gate comes down over the VDDL gate contact (bleed l = {BL['l']})")
    assert b1 + psp <= g_rn[0][0]
    # MON/MOP: one gate through the gap, its contact there
    (o0, o1), = non["gates"]
    assert [(o0, o1)] == pb["gates"]
    d.rect("poly", o0, n_bottom(ON["w"]), o1, pd[1] + ext)
    on_c = gate_contact(d, R, T, (o0 + o1) // 2)
    npc_around(d, R, [vddl_c, pass_c, bleed_c, on_c])

    # --- li1, mcon, met1 ----------------------------------------------------------------------------
    ms = R["mcon.size"]
    m1 = T.tracks["met1"]
    y_pass = m1["offset"] + 2 * m1["pitch"] - ms // 2        # PASS's met1 track through the n band
    y_xb = gc + s // 2 - ms // 2                              # XB's met1 at the gate contacts
    strip = lambda cx, cs, lo=None, hi=None: li_strip(d, R, cx, cs, lo, hi)  # noqa: E731
    pass_m, xb_m = [], []
    # pass island: A columns joined by a bar above them (the A pin); PASS columns to PASS's met1
    a_boxes, n_tops = [], max(c[-1][3] + le for c in p1["contacts"])
    a_bar_y = n_tops + lsp
    a_cols = [i for i, n in enumerate(pass_nets) if n == "A"]
    for i, (cx, cs) in enumerate(zip(p1["cols"], p1["contacts"])):
        if pass_nets[i] == "A":
            a_boxes.append((cx, cs[0][1] - le, cx + s, a_bar_y + s if len(a_cols) > 1 else cs[-1][3] + le))
        else:
            hi = pd[0] + s if i == 0 else None
            strip(cx, cs, lo=y_pass, hi=hi)
            pass_m.append(mcon_at(d, R, cx, y_pass))
    if len(a_cols) > 1:
        a_boxes.append((p1["cols"][a_cols[0]], a_bar_y, p1["cols"][a_cols[-1]] + s, a_bar_y + s))
    if a_boxes[-1][2] + lsp > bleed_c[0] or vddl_c[2] + lsp > p1["cols"][1]:
        raise InputError(f"{where}: the A pin comes too close to a gate contact")
    for b in a_boxes:
        d.pin("A", "li", b, direction="INPUT")
    # PASS: the first pass column up through the gap to a level below the p band, across to
    # MBLEED's drain column and up to it
    c0 = p1["cols"][0]
    pa_pass = pa["cols"][0]
    d.rect("li", min(c0, pa_pass), pd[0], max(c0, pa_pass) + s, pd[0] + s)
    d.rect("li", pa_pass, pd[0], pa_pass + s, pa["contacts"][0][-1][3] + le)
    # PASS's gate contact (on MRN's first gate) down to PASS's met1
    d.rect("li", pass_c[0], y_pass, pass_c[2], pass_c[3] + le)
    pass_m.append(mcon_at(d, R, pass_c[0], y_pass))
    met1_bar(d, R, pass_m)
    # XB: the bleed contact, MRN's XB columns, MRP's drain column (down into the gap), MON/MOP's
    # gate contact, all on XB's met1; features closer than an mcon pitch share one mcon
    pad_y = (gc - le, gc + s + le)                             # a gate contact's li1 pad
    xb_feats = [bleed_c[0], on_c[0]]
    other = [(pass_c[0], y_pass, pass_c[2], pad_y[1])]         # li1 of other nets in the gap
    for i, (cx, cs) in enumerate(zip(n2["cols"], n2["contacts"])):
        if rn_nets[i] == "XB":
            strip(cx, cs, hi=pad_y[1])
            xb_feats.append(cx)
        else:
            other.append(d.rect("li", cx, -T.rail_li // 2, cx + s, cs[-1][3] + le))
    other.append(d.rect("li", non["cols"][0], -T.rail_li // 2, non["cols"][0] + s, non["contacts"][0][-1][3] + le))
    # MRP's drain column comes down to XB's met1 where no other net's li1 is near; otherwise it
    # lands on an mcon lsp above the gap's pads and a met1 riser takes it down
    pa_xb, pa_xb_top = pa["cols"][2], pa["contacts"][2][-1][3] + le
    down = (pa_xb, y_xb, pa_xb + s, pa_xb_top)
    riser = None
    if min(box_gap(down, b) for b in other) >= lsp:
        d.rect("li", *down)
        xb_feats.append(pa_xb)
    else:
        y_r = pad_y[1] + lsp
        d.rect("li", pa_xb, y_r, pa_xb + s, pa_xb_top)
        riser = mcon_at(d, R, pa_xb, y_r)
    last = None
    for x in sorted(xb_feats):
        if last is not None and x - last < ms + R["mcon.space"]:
            if x > last + s:
                d.rect("li", last + s, pad_y[0], x, pad_y[1])
            continue
        xb_m.append(mcon_at(d, R, x, y_xb))
        last = x
    xb_wire = met1_bar(d, R, xb_m + ([(riser[0], y_xb, riser[2], y_xb + ms)] if riser else []))
    if riser:
        e, ed = R["met1.mcon.enclosure"], R["met1.mcon.enclosure_dir"]
        d.rect("met1", riser[0] - e, xb_wire[1], riser[2] + e, riser[3] + ed)
    for cx, cs in [(pa["cols"][1], pa["contacts"][1]), (pb["cols"][0], pb["contacts"][0])] + \
            ([pa["vpwr2"]] if "vpwr2" in pa else []):
        d.rect("li", cx, cs[0][1] - le, cx + s, T.height + T.rail_li // 2)
    # X: MON's and MOP's drain columns, one strip (the X pin)
    xn, xp = non["cols"][1], pb["cols"][1]
    assert xn == xp
    d.pin("X", "li", (xn, non["contacts"][1][0][1] - le, xn + s, pb["contacts"][1][-1][3] + le), direction="OUTPUT")
    # VDDL: a via stack from the first pass gate's contact up to the strap
    landing = mcon_at(d, R, vddl_c[0], vddl_c[1])
    _, pad = vddl_strap(d, R, T, spec, landing)
    if pad[2] + R["met1.space"] > xb_wire[0]:
        raise InputError(f"{spec['dir'] / 'cell.toml'}: the VDDL strap's met1 pad reaches XB's met1")
    # antenna figures: A's and X's diffusion
    a_area = sum(a for a, n in zip(p1["areas"], pass_nets) if n == "A")
    d.antenna = {"A": ("diff", a_area), "X": ("diff", non["areas"][1] + pb["areas"][1])}
    return d


def draw_cross_coupled(spec, drive, R, T, sizing=None):
    """The cross-coupled up-shifter, any candidate sizing of cells/<name>/candidates.toml (`sizing`,
    default the drive's own):
        n band: [A N2 A N2 .. ] (MPASS, gates on VDDL)  slot  [VGND N1 VGND .. VGND X] (MIN .., MON)
        p band:            [VPWR N1] (MP1)  [N2 VPWR] (MP2)  [VPWR X] (MOP)
    Every poly contact sits in the one row the psdm band leaves (the template's gate_contact): VDDL on
    the first pass gate (under the strap's met2 track), N2 in the slot between the n islands (MP1's
    gate comes down to it by an L-shaped poly), A on MIN's last gate, N1 on MON's gate, which runs on
    up as MOP's; MP2's gate joins it by a poly bar under the p diffusions. MPASS's and MIN's gates are
    joined by poly bars under the n diffusion. Routing: A on a met1 bar through the n band (the A
    pin), over mcons on MPASS's source columns and up to its contact; N2 on an li1 bar in the gap from
    MPASS's drain columns to the slot contact, then on met1 up to MP2's drain; N1 on an li1 bar above
    the contact row from MP1's drain over MIN's drain columns to MON's contact; X an li1 strip.
    The cell takes the fewest sites that fit; a sizing that cannot be drawn this way is an InputError."""
    sname, size = sizing_of(spec, drive, sizing)
    where = f"{candidates_path(spec)} [{sname}]"
    IN, PS, P1, P2, ON, OP = (size[k] for k in ("in", "pass", "p1", "p2", "on", "op"))
    for k in ("p1", "p2", "on", "op"):
        if size[k]["m"] != 1:
            raise InputError(f"{where}: {k} m = {size[k]['m']}: this drawing has one finger of {k}")
    if IN["m"] % 2:
        raise InputError(f"{where}: in m = {IN['m']}: MIN's fingers must be an even number (VGND at both ends)")
    if IN["w"] != ON["w"]:
        raise InputError(f"{where}: in w = {IN['w']}, on w = {ON['w']}: MIN and MON share one island, one width")
    if ON["l"] != OP["l"]:
        raise InputError(f"{where}: on and op share one gate: their l must be equal")
    s, g2c, edge = R["licon.size"], R["licon.gate.space"], R["diff.licon.enclosure_dir"]
    end = edge + s + g2c                 # diffusion edge to the first gate
    ext, psp, pw = R["poly.gate.extension"], R["poly.space"], R["poly.width"]
    lsp, le, lw = R["li.space"], R["li.licon.enclosure_dir"], R["li.width"]
    pd_, pe = R["poly.licon.enclosure_dir"], R["poly.licon.enclosure"]
    dsp, g = R["diff.space"], R.grid
    ms, me, med = R["mcon.size"], R["met1.mcon.enclosure"], R["met1.mcon.enclosure_dir"]
    gc = T.band("gate_contact")
    nd, pd = T.band("ndiff"), T.band("pdiff")

    # --- x plan, relative to the pass island's left edge ---------------------------------------------
    pass_nets = ["A" if i % 2 == 0 else "N2" for i in range(PS["m"] + 1)]
    q_nets = ["N1" if i % 2 else "VGND" for i in range(IN["m"] + 1)] + ["X"]
    p_len = island_length(R, [PS["l"]] * PS["m"])
    q_x0 = p_len + dsp
    q_len = island_length(R, [IN["l"]] * IN["m"] + [ON["l"]])
    slot = ((p_len + q_x0) // 2 - s // 2) // g * g      # the N2 contact between the n islands
    pass_gate_r, q_gate_l = p_len - end, q_x0 + end
    if slot - pd_ - pass_gate_r < psp or q_gate_l - (slot + s + pd_) < psp:
        raise InputError(f"{where}: no room for the N2 contact between the n islands")
    on_x = q_x0 + q_len - end - ON["l"]                  # MON's gate, MOP's above it
    op_x0 = on_x - end
    p2_len, p1_len = island_length(R, [P2["l"]]), island_length(R, [P1["l"]])
    p2_x0 = op_x0 - dsp - p2_len
    p1_x0 = p2_x0 - dsp - p1_len
    d, shift = sized_drawing(spec, drive, R, T, sname, sizing, p1_x0, q_x0 + q_len)
    X = lambda v: v + shift  # noqa: E731

    # --- diffusion islands (n top-aligned at the n band's top, p at the p band's top) ---------------
    p_top = T.band("pin_span")[1] - le
    P = device_row(d, R, X(0), nd[1] - PS["w"], nd[1], pass_nets, [PS["l"]] * PS["m"])
    Q = device_row(d, R, X(q_x0), nd[1] - IN["w"], nd[1], q_nets, [IN["l"]] * IN["m"] + [ON["l"]])
    M1 = device_row(d, R, X(p1_x0), pd[1] - P1["w"], pd[1], ["VPWR", "N1"], [P1["l"]], p_top)
    M2 = device_row(d, R, X(p2_x0), pd[1] - P2["w"], pd[1], ["N2", "VPWR"], [P2["l"]], p_top)
    MO = device_row(d, R, X(op_x0), pd[1] - OP["w"], pd[1], ["VPWR", "X"], [OP["l"]], p_top)
    (mon,) = Q["gates"][-1:]
    assert MO["gates"] == [mon] and MO["cols"][1] == Q["cols"][-1]

    # --- poly ---------------------------------------------------------------------------------------
    def bar_below(gates, w):
        """The gates of an n island joined by a poly bar under its diffusion: the bar's box."""
        y = nd[1] - w - ext
        return d.rect("poly", gates[0][0], y - pw, gates[-1][1], y)
    contact_top = gc + s + pe                         # a gate that carries a contact runs up to here
    for i, (x0, x1) in enumerate(P["gates"]):         # MPASS: gates on VDDL, the first up to its contact
        d.rect("poly", x0, nd[1] - PS["w"] - ext, x1, contact_top if i == 0 else nd[1] + ext)
    bar_below(P["gates"], PS["w"])
    vddl_c = gate_contact(d, R, T, sum(P["gates"][0]) // 2)
    min_gates = Q["gates"][:IN["m"]]                  # MIN: gates on A, the last up to its contact
    for i, (x0, x1) in enumerate(min_gates):
        d.rect("poly", x0, nd[1] - IN["w"] - ext, x1, contact_top if i == len(min_gates) - 1 else nd[1] + ext)
    bar_below(min_gates, IN["w"])
    a_c = gate_contact(d, R, T, sum(min_gates[-1]) // 2)
    # MON and MOP: one gate from the n island up through the p island; its contact (N1) in the row
    d.rect("poly", mon[0], nd[1] - ON["w"] - ext, mon[1], pd[1] + ext)
    n1_c = gate_contact(d, R, T, sum(mon) // 2)
    # MP2's gate (N1): down to a bar under the p diffusions that joins MOP's gate
    (g2,) = M2["gates"]
    n1_bar_top = min(pd[1] - P2["w"], pd[1] - OP["w"]) - ext
    d.rect("poly", g2[0], n1_bar_top - pw, g2[1], pd[1] + ext)
    n1_bar = d.rect("poly", g2[0], n1_bar_top - pw, mon[1], n1_bar_top)
    # MP1's gate (N2): down to a connector, across to a leg down to the slot contact. The connector runs
    # just under MP1's diffusion where it clears MP2's gate, else under the N1 bar (MP2's gate, longer,
    # reaching towards the slot)
    (g1,) = M1["gates"]
    slot_c = gate_contact(d, R, T, X(slot) + s // 2)
    leg = (slot_c[0] - pe, slot_c[2] + pe)
    n1_poly = [n1_bar, (g2[0], n1_bar_top, g2[1], pd[1])]
    x0, x1 = min(g1[0], leg[0]), max(g1[1], leg[1])
    for top in (pd[1] - P1["w"] - ext, n1_bar_top - pw - psp):
        conn = (x0, top - pw, x1, top)
        if min(box_gap(conn, b) for b in n1_poly) >= psp:
            break
    else:
        raise InputError(f"{where}: MP1's gate (N2) comes within poly.space of MP2's (N1)")
    if conn[1] < contact_top + psp:
        raise InputError(f"{where}: MP1's gate connector reaches down to the contact row")
    d.rect("poly", g1[0], conn[1], g1[1], pd[1] + ext)
    d.rect("poly", *conn)
    d.rect("poly", leg[0], gc, leg[1], conn[3])
    npc_around(d, R, [vddl_c, slot_c, a_c, n1_c])

    # --- li1, mcon, met1 ----------------------------------------------------------------------------
    m1 = T.tracks["met1"]
    track = lambda k: m1["offset"] + k * m1["pitch"] - ms // 2   # noqa: E731  (an mcon's bottom on track k)
    y_a = track(2)                                    # A's met1 through the n band
    y_n2 = track(9)                                   # N2's met1 across the p band, under the VPWR rail
    y_n1 = gc + s + le + lsp                          # N1's li1 bar, li.space above the contact row's pads
    pad_lo = gc - le                                  # a gate contact's li1 pad [pad_lo, pad_hi]
    strip = lambda cx, cs, lo=None, hi=None: li_strip(d, R, cx, cs, lo, hi)  # noqa: E731
    # A: MPASS's source columns, mcons onto the A bar; N2: its drain columns up to the N2 bar
    a_m, n2_x = [], []
    for cx, cs, net in zip(P["cols"], P["contacts"], pass_nets):
        if net == "A":
            strip(cx, cs, lo=y_a, hi=y_a + ms)
            a_m.append(mcon_at(d, R, cx, y_a))
        else:
            strip(cx, cs, hi=pad_lo + lw)
            n2_x.append(cx)
    if n2_x[0] < vddl_c[2] + lsp:
        raise InputError(f"{where}: MPASS's first drain column comes within li.space of the VDDL contact")
    d.rect("li", n2_x[0], pad_lo, slot_c[2], pad_lo + lw)             # the N2 bar, into the slot's pad
    # VGND and N1 columns of the MIN/MON island
    n1_x = []
    for cx, cs, net in zip(Q["cols"], Q["contacts"], q_nets):
        if net == "VGND":
            d.rect("li", cx, -T.rail_li // 2, cx + s, cs[-1][3] + le)
        elif net == "N1":
            strip(cx, cs, hi=y_n1 + lw)
            n1_x.append(cx)
    if min(a_c[0] - (max(n1_x) + s), a_c[0] - (slot_c[2])) < lsp:
        raise InputError(f"{where}: the A contact comes within li.space of an N1 column")
    # N1: MP1's drain down to the N1 bar; the bar over MIN's drains to MON's contact pad, which rises to it
    (m1_vpwr, m1_n1), (m1_cs_vpwr, m1_cs_n1) = M1["cols"], M1["contacts"]
    strip(m1_n1, m1_cs_n1, lo=y_n1)
    d.rect("li", min(m1_n1, n1_x[0]), y_n1, n1_c[2], y_n1 + lw)
    d.rect("li", n1_c[0], pad_lo, n1_c[2], y_n1 + lw)
    # VPWR: the p islands' source columns up to the rail
    for cx, cs in ((m1_vpwr, m1_cs_vpwr), (M2["cols"][1], M2["contacts"][1]), (MO["cols"][0], MO["contacts"][0])):
        d.rect("li", cx, cs[0][1] - le, cx + s, T.height + T.rail_li // 2)
    # N2 on met1: the slot contact up to the N2 track, across to MP2's drain column
    m2_n2, m2_cs_n2 = M2["cols"][0], M2["contacts"][0]
    strip(m2_n2, m2_cs_n2, lo=y_n2, hi=y_n2 + ms)
    n2_top = mcon_at(d, R, m2_n2, y_n2)
    n2_low = mcon_at(d, R, slot_c[0], slot_c[1])
    d.rect("met1", n2_low[0] - me, n2_low[1] - med, n2_low[2] + me, y_n2 + ms + me)
    d.rect("met1", n2_low[0] - me, y_n2 - me, n2_top[2] + med, y_n2 + ms + me)
    # A on met1: the bar over the source columns' mcons, on to the A contact and up to its mcon (the pin)
    a_top = mcon_at(d, R, a_c[0], a_c[1])
    bar = met1_bar(d, R, a_m)
    d.shapes.remove(("met1", bar))
    a_bar = (bar[0], bar[1], a_top[2] + me, bar[3])
    a_rise = (a_top[0] - me, bar[1], a_top[2] + me, a_top[3] + med)
    for b in (a_bar, a_rise):
        d.pin("A", "met1", b, direction="INPUT")
    # X: MON's and MOP's drain columns, one strip (the X pin)
    xn, xc = Q["cols"][-1], Q["contacts"][-1]
    d.pin("X", "li", (xn, xc[0][1] - le, xn + s, MO["contacts"][1][-1][3] + le), direction="OUTPUT")
    # VDDL: a via stack from the first pass gate's contact up to the strap
    landing = mcon_at(d, R, vddl_c[0], vddl_c[1])
    _, pad = vddl_strap(d, R, T, spec, landing)
    if pad[2] + R["met1.space"] > n2_low[0] - me or pad[1] - R["met1.space"] < a_bar[3]:
        raise InputError(f"{spec['dir'] / 'cell.toml'}: the VDDL strap's met1 pad reaches another net's met1")
    # antenna figures: A's and X's diffusion
    d.antenna = {"A": ("diff", sum(a for a, n in zip(P["areas"], pass_nets) if n == "A")),
                 "X": ("diff", Q["areas"][-1] + MO["areas"][1])}
    return d


DRAW = {"tap": draw_tap, "inv": draw_inv, "fill": draw_fill, "level_restorer": draw_level_restorer,
        "cross_coupled": draw_cross_coupled}
SIZED = {"level_restorer", "cross_coupled"}      # drawings of a candidate sizing (cells/<name>/candidates.toml)


def draw(name, drive, R, T, sizing=None):
    """Cell `name` at `drive`; for a drawing of candidate sizings, `sizing` names the candidate
    (default: the drive's own)."""
    spec = load_spec(name)
    if drive not in spec["drives"]:
        raise InputError(f"{spec['dir'] / 'cell.toml'}: cell '{name}' has no drive {drive}")
    if spec["draw"] in SIZED:
        return DRAW[spec["draw"]](spec, drive, R, T, sizing)
    if sizing is not None:
        raise InputError(f"{spec['dir'] / 'cell.toml'}: cell '{name}' has no candidate sizings")
    return DRAW[spec["draw"]](spec, drive, R, T)

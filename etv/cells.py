"""Cell data (cells/<name>/cell.toml) and the drawing functions, one per kind of cell."""
import tomllib

from . import LIB, ROOT, InputError
from .layout import Drawing

CELLS_DIR = ROOT / "cells"


def cell_name(name, drive):
    return f"{LIB}__{name}_{drive}"


def load_spec(name):
    path = CELLS_DIR / name / "cell.toml"
    if not path.exists():
        known = ", ".join(sorted(p.name for p in CELLS_DIR.iterdir() if (p / "cell.toml").exists()))
        raise InputError(f"{CELLS_DIR}: unknown cell '{name}' (known: {known})")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{path}: {e}") from None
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
    g2c = R["licon.gate.space"]
    # x of each contact column and gate, left to right
    edge = R["diff.licon.enclosure_dir"]
    width = 2 * (edge + s + g2c) + fingers * L + (fingers - 1) * (2 * g2c + s)
    x = (d.width - width) // 2 // R.grid * R.grid
    assert x >= T.margin, f"{d.name}: {fingers} fingers need {width + 2 * T.margin} nm, cell is {d.width}"
    diff_x0 = x
    cols, gates = [], []
    x += edge
    for f in range(fingers + 1):
        cols.append(x)
        x += s + g2c
        if f < fingers:
            gates.append(x)
            x += L + g2c
    diff_x1 = cols[-1] + s + edge
    for band in (nd, pd):
        d.rect("diff", diff_x0, band[0], diff_x1, band[1])
    # gates, joined by a poly bar in the n-p gap that carries the one gate contact
    ext = R["poly.gate.extension"]
    for g in gates:
        d.rect("poly", g, nd[0] - ext, g + L, pd[1] + ext)
        d.gate_widths += [nd[1] - nd[0], pd[1] - pd[0]]
    gc = T.band("gate_contact")
    penc, penc_dir = R["poly.licon.enclosure"], R["poly.licon.enclosure_dir"]
    gx = gates[0] + (L - s) // 2 // R.grid * R.grid
    d.rect("licon", gx, gc, gx + s, gc + s)
    d.rect("poly", min(gates[0], gx - penc_dir), gc - penc, max(gates[-1] + L, gx + s + penc_dir), gc + s + penc)
    npc = R["npc.polylicon.enclosure"]
    d.rect("npc", gx - npc, gc - npc, gx + s + npc, gc + s + npc)
    # A: an li1 pad over the first gate in the n-p gap, between its source and drain columns; kept
    # short because all of its length couples to the output strip beside it
    lsp = R["li.space"]
    a_box = (cols[0] + s + lsp, T.band("input_pin")[0], cols[1] - lsp, T.band("input_pin")[1])
    assert a_box[0] <= gx and a_box[2] >= gx + s and a_box[1] <= gc - R["li.licon.enclosure_dir"] \
        and a_box[3] >= gc + s + R["li.licon.enclosure_dir"], f"{d.name}: gate contact outside the A pad"
    d.pin("A", "li", a_box, direction="INPUT")
    # sources (even columns) to the rails, drains (odd columns) to Y
    li_enc = R["li.licon.enclosure_dir"]
    y_boxes = []
    for i, cx in enumerate(cols):
        n_c = contact_column(d, R, cx, nd[0] + R["diff.licon.enclosure"], nd[1] - R["diff.licon.enclosure"])
        top = min(pd[1] - R["diff.licon.enclosure"], T.band("pin_span")[1] - li_enc)
        p_c = contact_column(d, R, cx, pd[0] + R["diff.licon.enclosure"], top)
        if i % 2 == 0:
            d.rect("li", cx, -T.rail_li // 2, cx + s, n_c[-1][3] + li_enc)
            d.rect("li", cx, p_c[0][1] - li_enc, cx + s, T.height + T.rail_li // 2)
        else:
            y_boxes.append((cx, n_c[0][1] - li_enc, cx + s, p_c[-1][3] + li_enc))
            # drain diffusion: from the gate on its left to the gate on its right (or the diff edge)
            left = max(g + L for g in gates if g < cx)
            right = min([g for g in gates if g > cx] + [diff_x1])
            d.drain_area += (right - left) * (nd[1] - nd[0] + pd[1] - pd[0])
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


DRAW = {"tap": draw_tap, "inv": draw_inv, "fill": draw_fill}


def draw(name, drive, R, T):
    spec = load_spec(name)
    if drive not in spec["drives"]:
        raise InputError(f"{spec['dir'] / 'cell.toml'}: cell '{name}' has no drive {drive}")
    return DRAW[spec["draw"]](spec, drive, R, T)

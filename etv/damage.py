"""Damaged copies of good cells and views. Each must be caught by the check named beside it;
a damaged copy that passes its check is a defect of the check."""
import json
import re

from . import cdl, cells, gds, lvs, magic, rules, signoff, template, views
from .arrays import between_taps, build as build_array


def _drawing(cell):
    R, T = rules.default(), template.default()
    name, drive = cells.parse_cell(cell)
    return cells.draw(name, drive, R, T), R, T


def _replace(d, layer, old, new_boxes):
    i = d.shapes.index((layer, old))
    d.shapes[i:i + 1] = [(layer, b) for b in new_boxes]


def li_spacing_cut():
    """inv_1 with its A strip widened by one grid step towards the source strip: li.3 one grid short."""
    d, R, T = _drawing("inv_1")
    a = next(p for p in d.pins if p["name"] == "A")
    x0, y0, x1, y1 = a["box"]
    new = (x0 - R.grid, y0, x1, y1)
    _replace(d, "li", a["box"], [new])
    a["box"] = new
    gap = min(new[0] - b[2] for b in d.boxes("li") if b[2] <= new[0] and b[1] < y1 and b[3] > y0)
    assert gap == R["li.space"] - R.grid, gap
    return d, "li.3"


def gate_contact_removed():
    """inv_1 without the only contact of its gate node."""
    d, R, T = _drawing("inv_1")
    gc = T.band("gate_contact")
    lic = [b for b in d.boxes("licon") if b[1] == gc]
    assert len(lic) == 1, lic
    d.shapes.remove(("licon", lic[0]))
    return d


def output_split():
    """inv_2 with its output strip cut in the n-p gap: pull-down drains and pull-up drains apart."""
    d, R, T = _drawing("inv_2")
    y = next(p for p in d.pins if p["name"] == "Y")
    x0, y0, x1, y1 = y["box"]
    nd, pd = T.band("ndiff"), T.band("pdiff")
    mid = (nd[1] + pd[0]) // 2 // R.grid * R.grid
    low, high = (x0, y0, x1, mid - R["li.space"] // 2), (x0, mid + R["li.space"] // 2, x1, y1)
    _replace(d, "li", y["box"], [low, high])
    y["box"] = high      # the pin, and its label, stay on the pull-up half
    return d


def ntap_contact_removed():
    """tap_1 without the contact of its n+ tap: the nwell left floating."""
    d, R, T = _drawing("tap_1")
    nw = T.band("nwell")[0]
    for b in [b for b in d.boxes("licon") if b[1] > nw]:
        d.shapes.remove(("licon", b))
    return d


def check_drc(d, workdir):
    """Faults of every checker on the damaged cell between tap cells."""
    R, T = rules.default(), template.default()
    others = [x for x in gds.drawings(R=R, T=T) if x.name != d.name]
    top = f"{d.name}_damaged"
    path = workdir / f"{top}.gds"
    workdir.mkdir(parents=True, exist_ok=True)
    build_array(between_taps(d.name), others + [d], top).write(str(path))
    return signoff.drc_all(path, top, workdir)


def check_lvs(d, workdir):
    T = template.default()
    path = workdir / f"{d.name}.gds"
    gds.write([d], path)
    layout = magic.extract(path, d.name, workdir, "lvs")
    name, drive = cells.parse_cell(d.name)
    schem = workdir / f"{d.name}.cdl.spice"
    schem.write_text(cdl.netlist(name, drive, T))
    return lvs.compare(layout, schem, d.name, workdir)


def moved_lef_pin(lef_text, cell, pin, dx):
    """The LEF with one pin rectangle moved dx nm sideways."""
    out, macro, in_pin, done = [], None, False, False
    for line in lef_text.splitlines(keepends=True):
        w = line.split()
        if w[:1] == ["MACRO"]:
            macro = w[1]
        elif w[:1] == ["PIN"]:
            in_pin = macro == cell and w[1] == pin
        elif w[:1] == ["RECT"] and in_pin and not done:
            v = [float(x) for x in w[1:5]]
            v[0] += dx / 1000
            v[2] += dx / 1000
            line = line[:line.index("RECT")] + "RECT " + " ".join(f"{x:.3f}" for x in v) + " ;\n"
            done = True
        out.append(line)
    assert done, f"no pin {cell}/{pin} in the LEF"
    return "".join(out)


def halved_delay(lib_text):
    """The Liberty with the first value of the first cell_rise table halved."""
    i = lib_text.index("cell_rise")
    j = lib_text.index("values", i)
    k = lib_text.index('"', j) + 1
    end = min(lib_text.index(",", k), lib_text.index('"', k))
    v = float(lib_text[k:end])
    return lib_text[:k] + f"{v / 2:.6g}" + lib_text[end:]


def run_all(build, lef_text, gds_path):
    """{damage: (caught, detail)} for every damaged cell and view."""
    work = build / "damage"
    out = {}
    d, rule = li_spacing_cut()
    found = check_drc(d, work / "li_spacing_cut")
    by = [k for k, v in found.items() if (k == "magic" and any(f"({rule})" in w for w in v))
          or (k != "magic" and v.get(rule))]
    # caught when the authority (Magic) and at least one KLayout deck name the rule
    out["li_spacing_cut (DRC)"] = ("magic" in by and len(by) >= 2, f"{rule} caught by {by}")
    for name, make in (("gate_contact_removed (LVS)", gate_contact_removed),
                       ("output_split (LVS)", output_split)):
        ok, summary = check_lvs(make(), work / name.split()[0])
        out[name] = (not ok, f"netgen: {summary}")
    spec = cells.load_spec("tap")
    ok, summary = lvs.tie_check(ntap_contact_removed(), spec["ties"], work / "ntap_contact_removed",
                                template.default())
    out["ntap_contact_removed (LVS)"] = (not ok, summary)
    faults = views.lef_pins_on_gds(moved_lef_pin(lef_text, cells.cell_name("inv", 1), "A", 480), gds_path)
    out["lef_pin_moved (view check)"] = (bool(faults), "; ".join(faults) or "not caught")
    from . import char, liberty
    typ = char.corner_names()[0]
    fresh = liberty.step_liberty(typ, build).read_text()
    bad = liberty.compare_views(halved_delay(liberty.committed_path(typ).read_text()), fresh)
    out["liberty_delay_halved (view check)"] = (bool(bad), f"{len(bad)} figure(s) differ: {bad[:1]}")
    work.mkdir(parents=True, exist_ok=True)
    (work / "damage.json").write_text(json.dumps(out, indent=1))
    return out


# --- one grid step off in size: netgen's 1 % tolerance lets these through, lvs.size_faults must not ---

def ndiff_one_grid_wider():
    """inv_1 with its nMOS diffusion one grid step (5 nm) wider, away from the n-p gap: W + 5 nm."""
    d, R, T = _drawing("inv_1")
    nd = T.band("ndiff")
    old = next(b for b in d.boxes("diff") if (b[1], b[3]) == tuple(nd))
    _replace(d, "diff", old, [(old[0], old[1] - R.grid, old[2], old[3])])
    return d


def gate_one_grid_longer():
    """inv_1 with its gate poly one grid step (5 nm) longer, towards the drain: L + 5 nm on both devices."""
    d, R, T = _drawing("inv_1")
    nd = T.band("ndiff")
    old = next(b for b in d.boxes("poly") if b[1] < nd[0])
    _replace(d, "poly", old, [(old[0], old[1], old[2] + R.grid, old[3])])
    return d


# --- Liberty copies with one value moved (liberty.compare_views must see each) ---------------------

NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def liberty_numbers(lib_text, anchor):
    """[(start, end, value)] of every number in the statement after each match of the regex `anchor`
    (up to its ';': a simple attribute's value, or a table's values when the anchor ends at 'values (')."""
    out = []
    for m in re.finditer(anchor, lib_text):
        stop = lib_text.index(";", m.end())
        out += [(n.start(), n.end(), float(n[0])) for n in NUMBER.finditer(lib_text, m.end(), stop)]
    return out


def table_anchor(kind):
    """The regex up to the values of every `kind` table (cell_rise, rise_power, ...)."""
    return rf"\b{kind} \(\"[^\"]*\"\) \{{[^}}]*?values \("


def moved_number(lib_text, span, new):
    """The Liberty with the number at `span` (from liberty_numbers) written as `new`."""
    start, end, _ = span
    return lib_text[:start] + f"{new:.6g}" + lib_text[end:]

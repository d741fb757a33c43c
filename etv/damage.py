"""Damaged copies of good cells and views. Each must be caught by the check named beside it;
a damaged copy that passes its check is a defect of the check."""
import concurrent.futures as cf
import json
import re

from . import candidates, cells, check, gds, magic, rules, template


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


def _gap_middle(R, T):
    """y on the grid halfway across the n-p gap."""
    nd, pd = T.band("ndiff"), T.band("pdiff")
    return (nd[1] + pd[0]) // 2 // R.grid * R.grid


def _cut_output(d, R, T, gap):
    """Cut the Y strip's li1 drawing across the n-p gap, `gap` nm; its (low, high) halves."""
    y = next(p for p in d.pins if p["name"] == "Y")
    x0, y0, x1, y1 = y["box"]
    lo = _gap_middle(R, T) - gap // 2 // R.grid * R.grid
    low, high = (x0, y0, x1, lo), (x0, lo + gap, x1, y1)
    _replace(d, "li", y["box"], [low, high])
    return y, low, high


def output_split():
    """inv_2 with its output strip cut in the n-p gap: pull-down drains and pull-up drains apart."""
    d, R, T = _drawing("inv_2")
    y, low, high = _cut_output(d, R, T, R["li.space"])
    y["box"] = high      # the pin, and its label, stay on the pull-up half
    return d


def pin_cut():
    """inv_1 with its Y strip's li1 drawing cut by li.space across the n-p gap under the intact pin
    box (pin and label kept): Magic reads the pin purpose as li1, so only the pin checks see it."""
    d, R, T = _drawing("inv_1")
    _cut_output(d, R, T, R["li.space"])
    return d


def ntap_contact_removed():
    """tap_1 without the contact of its n+ tap: the nwell left floating."""
    d, R, T = _drawing("tap_1")
    nw = T.band("nwell")[0]
    for b in [b for b in d.boxes("licon") if b[1] > nw]:
        d.shapes.remove(("licon", b))
    return d


def bleed_contact_removed():
    """lsup_pass_1 without the contacts of MBLEED's drain column (the only one of a bleed one contact
    high; every one of a wider bleed's): the bleed's drain cut from PASS."""
    d, R, T = _drawing("lsup_pass_1")
    for c in d.marks["bleed_drain_contacts"]:
        d.shapes.remove(("licon", c))
    return d


def vddl_shorted_to_vpwr():
    """lsup_pass_1 with a via where its VDDL strap crosses the VPWR rail (met2 over the rail's met1):
    VDDL and VPWR one net."""
    d, R, T = _drawing("lsup_pass_1")
    x0, _, x1, _ = d.marks["vddl_strap"]
    vs, ed = R["via.size"], R["met1.via.enclosure_dir"]
    xm, y = (x0 + x1) // 2 // R.grid * R.grid, T.height - T.rail_m1 // 2 + ed
    d.rect("via", xm - vs // 2, y, xm + vs // 2, y + vs)
    d.rect("met2", x0, y - ed, x1, T.height + T.rail_m1 // 2)
    return d


def cross_node_cut():
    """lsup_cross_1 with its N1 bar (li1) cut by li.space between MIN's last drain column and MON's
    contact: the inner node N1 split (MIN's and MP1's drains apart from the gates of MON, MOP, MP2)."""
    d, R, T = _drawing("lsup_cross_1")
    bar = d.marks["n1_bar"]
    left, right = d.marks["n1_split"]
    x = (left + right - R["li.space"]) // 2 // R.grid * R.grid
    assert left <= x and x + R["li.space"] <= right, (left, right)
    _replace(d, "li", bar, [(bar[0], bar[1], x, bar[3]), (x + R["li.space"], bar[1], bar[2], bar[3])])
    return d


def cross_input_thin():
    """lsup_cross_1 with hvi cut away over MIN's gates (from licon.gate.space before the first to
    licon.gate.space past the last, the n band's height and more): MIN drawn as the 1.8 V twin of the
    thick input device, nfet_01v8, its source and drain contacts left in hvi; its drain (N1) swings to
    VPWR. Caught by LVS (the model) and by the SOA check (its drain-source)."""
    d, R, T = _drawing("lsup_cross_1")
    (hvi,) = d.boxes("hvi")
    (x0, _), (_, x1) = d.marks["min_gates"][0], d.marks["min_gates"][-1]
    g2c, e = R["licon.gate.space"], R["hvi.difftap.enclosure"]
    y0, y1 = T.band("ndiff")
    hole = (x0 - g2c, y0 - e, x1 + g2c, y1 + e)
    _replace(d, "hvi", hvi, [(hvi[0], hvi[1], hole[0], hvi[3]), (hole[2], hvi[1], hvi[2], hvi[3]),
                             (hole[0], hvi[1], hole[2], hole[1]), (hole[0], hole[3], hole[2], hvi[3])])
    return d


def cross_gates_swapped_cdl(T=None):
    """lsup_cross_1's CDL with the cross-coupled pair's gates swapped (MP1's gate on N1, MP2's on N2:
    each pMOS tied as a diode to its own drain): LVS of the library's drawing against it must fail.
    The damage is on the schematic side of LVS (the drawing cannot take it: each gate's poly reaches
    its node's contact by a path of its own)."""
    from . import cdl
    text = cdl.netlist("lsup_cross", 1, T or template.default())
    out = re.sub(r"^(XMP1 N1) N2 ", r"\1 N1 ", text, flags=re.M)
    out = re.sub(r"^(XMP2 N2) N1 ", r"\1 N2 ", out, flags=re.M)
    assert out.count("XMP1 N1 N1 ") == 1 and out.count("XMP2 N2 N2 ") == 1, out
    return out


def lvs_against(d, schematic, workdir):
    """(ok, summary) of LVS of drawing `d` (written alone to a GDS in workdir) against the CDL text
    `schematic`."""
    from . import lvs
    from .run import write_text
    path = gds.write([d], workdir / f"{d.name}.gds")
    layout = magic.extract(path, d.name, workdir / "lvs", "lvs")
    schem = write_text(workdir / "lvs" / f"{d.name}.cdl.spice", schematic)
    return lvs.compare(layout, schem, d.name, workdir / "lvs")


def soa_check(d, workdir, cond_name):
    """The SOA faults of one pulse of a shifter drawing at condition `cond_name` and its own VDDL, on
    its R+C extraction by our recipe in workdir (shiftbench.one_pulse)."""
    from . import shiftbench
    path = gds.write([d], workdir / f"{d.name}.gds")
    net = magic.extract(path, d.name, workdir / "rc", "rc")
    return shiftbench.one_pulse(d.name, net, cond_name, shiftbench.condition(cond_name)["vddl"], workdir)[1]


# The pass-to-bleed ratio inverted: one narrow pass finger and one wide bleed finger, (0.42/0.5) /
# (1.69/0.5) = 0.25 where the drawn cell has 6.1 and the open-loop sweep's threshold is ~2.07
# (cells/lsup_pass/ratio-report.md): the bleed overpowers the pass device, PASS never falls below
# the restoring inverter's switching point, X never falls. LVS passes it against its own CDL: only
# the extracted function check catches it.
RATIO_INVERTED = {"pass": {"w": 420, "l": 500, "m": 1}, "bleed": {"w": 1690, "l": 500, "m": 1}}


def ratio_inverted():
    """lsup_pass_1 drawn with RATIO_INVERTED over its own sizing: (drawing, sizes)."""
    spec = cells.load_spec("lsup_pass")
    size = dict(cells.sizing_of(spec, 1)[1], **RATIO_INVERTED)
    return cells.draw("lsup_pass", 1, rules.default(), template.default(), sizing=size), size


def function_check(d, workdir, cond_name, vddl):
    """A shifter drawing's extracted function check (shiftbench.function_faults) at `cond_name` and
    `vddl`, its R+C extraction by our recipe in workdir: the flip faults."""
    from . import shiftbench
    path = gds.write([d], workdir / f"{d.name}.gds")
    net = magic.extract(path, d.name, workdir / "rc", "rc")
    return shiftbench.function_faults(d.name, net, cond_name, vddl, workdir)


def lowest_stated():
    """(the slow corner of the candidates' rule, the lowest VDDL the library states): where the
    ratio must hold."""
    from . import shiftbench
    return candidates.SLOW, shiftbench.config()["vddl_range"][0]


# --- DRC at the limit: one damaged copy of a real cell per kind of rule, drawn at a value v; at the
# rule value the copy is clean, one grid step past it the named rule is flagged ---------------------

def li_spur(v):
    """inv_1 with an li1 spur v nm wide off the right side of its Y strip, across the n-p gap; it ends
    half li.space (up to the grid) short of the cell's edge, so that two spurs facing each other
    across the edge (a flipped neighbour) keep li.space."""
    d, R, T = _drawing("inv_1")
    x0, y0, x1, y1 = next(p for p in d.pins if p["name"] == "Y")["box"]
    lo = _gap_middle(R, T) - v // 2 // R.grid * R.grid
    spur = d.rect("li", x1, lo, d.width - -(-R["li.space"] // 2 // R.grid) * R.grid, lo + v)
    assert spur[3] - spur[1] == v
    return d


def licon_squeezed(v):
    """inv_1 with the upper contact of the pull-down drain column moved down to v nm from the lower."""
    d, R, T = _drawing("inv_1")
    x0, y0, x1, y1 = next(p for p in d.pins if p["name"] == "Y")["box"]
    nd = T.band("ndiff")
    low, up = sorted(b for b in d.boxes("licon") if b[0] == x0 and nd[0] < b[1] < nd[1])
    assert up[1] - low[3] >= v, (low, up)
    _replace(d, "licon", up, [(up[0], low[3] + v, up[2], low[3] + v + R["licon.size"])])
    return d


def hvntm_lowered(v):
    """inv_1 with the top edge of its hvntm band v nm above the n-diffusion."""
    d, R, T = _drawing("inv_1")
    (band,) = d.boxes("hvntm")
    top = T.band("ndiff")[1] + v
    assert top <= band[3], (top, band)
    _replace(d, "hvntm", band, [(band[0], band[1], band[2], top)])
    return d


def endcap_cut(v):
    """inv_1 with its gate poly ending v nm below the n-diffusion."""
    d, R, T = _drawing("inv_1")
    nd = T.band("ndiff")
    (gate,) = [b for b in d.boxes("poly") if b[1] < nd[0] < b[3]]
    assert nd[0] - gate[1] >= v, gate
    _replace(d, "poly", gate, [(gate[0], nd[0] - v, gate[2], gate[3])])
    return d


def ptap_shortened(v):
    """tap_1 with its p+ tap v nm long (its area licon.size x v), its contact left where it was."""
    d, R, T = _drawing("tap_1")
    ptap = min(d.boxes("tap"), key=lambda b: b[1])
    assert ptap[1] + v <= ptap[3], ptap
    _replace(d, "tap", ptap, [(ptap[0], ptap[1], ptap[2], ptap[1] + v)])
    return d


def shortest_tap(R):
    """The shortest p+ tap on the grid, licon.size wide, whose area meets tap.area."""
    return -(-R["tap.area"] // R["licon.size"] // R.grid) * R.grid


def limits(R=None):
    """[(case, kind, rule key, make(v), v at the rule, v one grid step past it)]."""
    R = R or rules.default()
    g = R.grid
    out = [(name, R.rows[key]["kind"], key, make, R[key], R[key] - g)
           for name, key, make in (("li_spur", "li.width", li_spur),
                                   ("licon_squeezed", "licon.space", licon_squeezed),
                                   ("hvntm_lowered", "hvntm.ndiff.enclosure", hvntm_lowered),
                                   ("endcap_cut", "poly.gate.extension", endcap_cut))]
    at = shortest_tap(R)
    assert R["licon.size"] * at >= R["tap.area"] > R["licon.size"] * (at - g)
    return out + [("ptap_shortened", "area", "tap.area", ptap_shortened, at, at - g)]


def is_library(d):
    """Whether the drawing is exactly the library's drawing of its cell."""
    lib, _, _ = _drawing(d.name)
    return sorted(d.shapes) == sorted(lib.shapes) and d.pins == lib.pins


def run_limits(build, jobs=2):
    """{case: {'past': check.Result, 'at': check.Result or 'library'}}: `check` (DRC between taps) on
    each copy one grid step past its rule and on each copy at the rule; a copy at the rule that is
    the library drawing itself is not run again (the library's own sign-off covers it)."""
    work = build / "damage" / "limits"
    runs = {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        for name, kind, key, make, at, past in limits():
            runs[(name, "past")] = ex.submit(check_copy, make(past), work / name / "past", ("drc",))
            d = make(at)
            runs[(name, "at")] = ("library" if is_library(d)
                                  else ex.submit(check_copy, d, work / name / "at", ("drc",)))
        return {name: {side: (j if j == "library" else j.result()) for (n, side), j in runs.items() if n == name}
                for name, *_ in limits()}


def limit_verdicts(results, R=None):
    """{'<case> past' | '<case> at': (as expected, detail)} from run_limits: one grid step past the
    rule, every deck the rule table names for it (source column) flags the rule by its name; at the
    rule, no fault at all."""
    from .probes import sources
    R = R or rules.default()
    out = {}
    def value(kind, key, v):
        if kind == "area":     # v is the p+ tap's length
            return f"{key} {R['licon.size'] * v} nm^2 (p+ tap {v} nm long; rule {R[key]} nm^2)"
        return f"{key} {v} nm (rule {R[key]} nm)"

    for name, kind, key, make, at, past in limits(R):
        r = results[name]["past"].drc["between_taps"]
        named = sources(R.rows[key])
        missed = [f"{deck}: {' or '.join(rules_)}" for deck, rules_ in check.missed(r, named)]
        hits = [(deck, rule) for deck, rule in named if check.flagged(r, deck, rule)]
        out[f"{name} past"] = (not missed, f"{kind} {value(kind, key, past)}: "
                                           + (f"missed by {missed}" if missed else f"flagged by {hits}"))
        a = results[name]["at"]
        out[f"{name} at"] = (a == "library" or a.ok, f"{kind} {value(kind, key, at)}: "
                             + ("the library drawing" if a == "library" else "; ".join(a.faults()) or "clean"))
    return out


def check_copy(d, workdir, parts):
    """`check` (only `parts`) on the damaged drawing `d`, written alone to a GDS in workdir."""
    path = gds.write([d], workdir / f"{d.name}.gds")
    return check.check(path, d.name, workdir / "check", parts)


def run_all(build, lef_text, gds_path):
    """{damage: (caught, detail)} for every damaged cell and view."""
    work = build / "damage"
    out = {}
    d, rule = li_spacing_cut()
    found = check_copy(d, work / "li_spacing_cut", ("drc",)).drc["between_taps"]
    by = [k for k in found if check.flagged(found, k, rule)]
    # caught when the authority (Magic) and at least one KLayout deck name the rule
    out["li_spacing_cut (DRC)"] = ("magic" in by and len(by) >= 2, f"{rule} caught by {by}")
    for name, make in (("gate_contact_removed (LVS)", gate_contact_removed),
                       ("output_split (LVS)", output_split),
                       ("ntap_contact_removed (LVS)", ntap_contact_removed),
                       ("bleed_contact_removed (LVS)", bleed_contact_removed),
                       ("vddl_shorted_to_vpwr (LVS)", vddl_shorted_to_vpwr),
                       ("cross_node_cut (LVS)", cross_node_cut),
                       ("cross_input_thin (LVS)", cross_input_thin)):
        r = check_copy(make(), work / name.split()[0], ("lvs",)).lvs
        out[name] = (not r["ok"], f"netgen: {r['summary']}")
    ok, summary = lvs_against(_drawing("lsup_cross_1")[0], cross_gates_swapped_cdl(), work / "cross_gates_swapped")
    out["cross_gates_swapped (LVS)"] = (not ok, f"netgen: {summary}")
    faults = soa_check(cross_input_thin(), work / "cross_input_thin_soa", candidates.TYPICAL)
    thin = [f for f in faults if "nfet_01v8" in f]
    out["cross_input_thin (SOA)"] = (bool(thin), "; ".join(thin[:2]) or "no 1.8 V device past its limit: not caught")
    d, _ = ratio_inverted()
    faults = function_check(d, work / "ratio_inverted", *lowest_stated())
    out["ratio_inverted (extracted function check)"] = (any(f.startswith("fall:") for f in faults),
                                                        "; ".join(faults) or "X follows A: not caught")
    r = check_copy(pin_cut(), work / "pin_cut", ("pins",))
    # caught when both pin checks see it: the kit's deck and ours
    out["pin_cut (pins)"] = (bool(r.pin_deck) and bool(r.pin_faults), f"kit deck {r.pin_deck}; ours {r.pin_faults}")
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

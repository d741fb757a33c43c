"""The level shifter's invariants on the drawing and the CDL (cheap: no kit tool runs), each with a
damaged case just past it that must fail:
  VDDL is a pin of its own on a met2 strap, the cell's full height, on a met2 track (never one net
  with the VPWR/VGND rails: the fault vddl_shorted_to_vpwr, tests/test_3_faults.py); no pMOS has
  VDDL on a terminal; every device thick-oxide with L >= gate.length (500 nm: 500 passes, 495 fails)."""
import re

import pytest

from etv import InputError, cdl, cells, lef, rules, template, vddl
from etv import spec as etv_spec
from etv.layout import new_layout

R, T = rules.default(), template.default()
SHIFTERS = [(n, k) for n, k in cells.all_cells() if cells.is_level_shifter(cells.load_spec(n))]
NAME, DRIVE = "lsup_pass", 1


def drawing(name=NAME, drive=DRIVE):
    return cells.draw(name, drive, R, T)


def written(d):
    """Drawing d written to a new layout: (layout, cell); the layout kept alive with the cell."""
    lay = new_layout()
    return lay, d.to_cell(lay)


def strap_faults(d, name=NAME):
    lay, cell = written(d)
    return vddl.strap_faults(cell, cells.load_spec(name), T)


def test_library_has_a_shifter():
    assert (NAME, DRIVE) in SHIFTERS


@pytest.mark.parametrize("name,drive", SHIFTERS)
def test_strap_and_netlist_clean(name, drive):
    spec = cells.load_spec(name)
    d = drawing(name, drive)
    assert strap_faults(d, name) == []
    text = cdl.netlist(name, drive, T)
    assert vddl.pmos_faults(text, d.name) == []
    assert vddl.device_faults(text, d.name, R) == []
    assert "VDDL" in text.splitlines()[next(i for i, x in enumerate(text.splitlines()) if x.startswith(".subckt"))]


def moved_strap(dx=0, y1=None, width=None):
    d = drawing()
    p = next(p for p in d.pins if p["name"] == "VDDL")
    x0, y0, x1, top = p["box"]
    if width is not None:
        x0, x1 = (x0 + x1) // 2 - width // 2, (x0 + x1) // 2 + width // 2
    new = (x0 + dx, y0, x1 + dx, top if y1 is None else y1)
    d.shapes[d.shapes.index(("met2", p["box"]))] = ("met2", new)
    p["box"] = new
    return d


@pytest.mark.parametrize("damaged,words", [
    (lambda: moved_strap(dx=R.grid), "centred at"),
    (lambda: moved_strap(y1=T.height - R.grid), "full height"),
    (lambda: moved_strap(width=T.strap_m2 - 2 * R.grid), "wide"),
])
def test_strap_damaged(damaged, words):
    faults = strap_faults(damaged())
    assert any(words in f for f in faults), faults


def test_strap_rule_in_template(tmp_path):
    """The template's strap width holds a via: at via.size + 2 met2.via.enclosure it loads, 5 nm
    less is an error naming the file."""
    text = template.DEFAULT.read_text()
    least = R["via.size"] + 2 * R["met2.via.enclosure"]
    for width, ok in ((least, True), (least - R.grid, False)):
        changed = re.sub(r"met2_width = \d+", f"met2_width = {width}", text)
        path = tmp_path / f"template_{width}.toml"
        path.write_text(changed)
        if ok:
            assert template.load(path, R).strap_m2 == width
        else:
            with pytest.raises(InputError, match="met2 strap holds a via"):
                template.load(path, R)


def cdl_text():
    return cdl.netlist(NAME, DRIVE, T), cells.cell_name(NAME, DRIVE)


def test_pmos_on_vddl_fails():
    """MBLEED's source moved from VPWR to VDDL: a pMOS on VDDL."""
    text, cell = cdl_text()
    bad = re.sub(r"^(XMBLEED \S+ \S+) VPWR", r"\1 VDDL", text, flags=re.M)
    assert bad != text
    assert vddl.pmos_faults(bad, cell) == [f"{cell}: pMOS XMBLEED has VDDL on a terminal (PASS XB VDDL VPB)"]
    # an nMOS on VDDL (the pass device's gate) is no fault
    assert "VDDL" in next(x for x in text.splitlines() if x.startswith("XMPASS"))


@pytest.mark.parametrize("length,ok", [("0.5", True), ("0.495", False)])
def test_gate_length_limit(length, ok):
    text, cell = cdl_text()
    changed = re.sub(r"^(XMRN .*) L=\S+", rf"\1 L={length}", text, flags=re.M)
    faults = vddl.device_faults(changed, cell, R)
    assert (faults == []) == ok, faults
    if not ok:
        assert faults == [f"{cell}: XMRN L = 495 nm, under gate.length 500 nm"]


def test_thin_oxide_fails():
    text, cell = cdl_text()
    changed = text.replace("XMON X XB VGND VNB sky130_fd_pr__nfet_g5v0d10v5", "XMON X XB VGND VNB sky130_fd_pr__nfet_01v8")
    assert changed != text
    faults = vddl.device_faults(changed, cell, R)
    assert len(faults) == 1 and "XMON is sky130_fd_pr__nfet_01v8" in faults[0]


def test_lef_vddl_pin():
    """PIN VDDL: USE POWER, DIRECTION INOUT, one met2 rectangle, the strap's."""
    d = drawing()
    spec = cells.load_spec(NAME)
    text = lef.macro(d, spec, DRIVE, T)
    block = text[text.index("  PIN VDDL"):text.index("  END VDDL")]
    strap = next(p["box"] for p in d.pins if p["name"] == "VDDL")
    assert "USE POWER ;" in block and "DIRECTION INOUT ;" in block
    assert "LAYER met2 ;" in block and lef._rect(strap) in block
    assert block.count(" RECT ") == 1


@pytest.mark.parametrize("name,drive", SHIFTERS)
def test_sites_and_area(name, drive):
    """Drive 1 takes the sites its cell data states, the fewest that fit, within the specification's
    area target."""
    d = drawing(name, drive)
    spec = cells.load_spec(name)
    assert d.width == spec["drives"][drive]["sites"] * T.site
    target = etv_spec.targets_of(cells.cell_name(name, drive), etv_spec.kind_of(name))["area_um2"]
    assert d.width * d.height <= target * 1e6


@pytest.mark.parametrize("name,drive", SHIFTERS)
def test_candidate_sites_stated(name, drive):
    """A candidate drawn as the drive's own must take the sites cell.toml states: one clear error."""
    spec = cells.load_spec(name)
    spec["drives"][drive] = dict(spec["drives"][drive], sites=spec["drives"][drive]["sites"] - 1)
    own = spec["drives"][drive]["sizing"]
    with pytest.raises(InputError, match=rf"cell.toml: drives.1: candidate {own} takes \d+ sites"):
        cells.DRAW[spec["draw"]](spec, drive, R, T)


@pytest.mark.parametrize("name,drive", SHIFTERS)
def test_candidate_unknown(name, drive):
    with pytest.raises(InputError, match="no candidate 'c999'"):
        cells.draw(name, drive, R, T, sizing="c999")


@pytest.mark.parametrize("name,drive", SHIFTERS)
def test_every_candidate_draws(name, drive):
    """Every candidate of candidates.toml draws (the size step draws each), on whole sites, its
    CDL filled from the same candidate."""
    spec = cells.load_spec(name)
    for cand in cells.load_candidates(spec):
        d = cells.draw(name, drive, R, T, sizing=cand)
        assert d.sizing == cand and d.width == d.sites * T.site
        text = cdl.netlist(name, drive, T, sizing=cand)
        assert vddl.pmos_faults(text, d.name) == [] and vddl.device_faults(text, d.name, R) == []


# --- the cross-coupled drawing: a sizing it cannot draw is one clear error; just inside draws -------

CROSS = "lsup_cross"


def cross_size(**changes):
    """lsup_cross_1's own sizing with devices changed: {device: {w, l, m}}."""
    size = {k: dict(v) for k, v in cells.sizing_of(cells.load_spec(CROSS), DRIVE)[1].items()}
    for dev, v in changes.items():
        size[dev].update(v)
    return size


def draw_cross(monkeypatch, **changes):
    """lsup_cross_1 drawn from cross_size(**changes), read as the candidate 'changed'."""
    table = dict(cells.load_candidates(cells.load_spec(CROSS)), changed=cross_size(**changes))
    monkeypatch.setattr(cells, "load_candidates", lambda s: table)
    return cells.draw(CROSS, DRIVE, R, T, sizing="changed")


@pytest.mark.parametrize("changes,words", [
    ({"in": {"m": 3}}, "MIN's fingers must be an even number"),
    ({"on": {"w": 845}}, "MIN and MON share one island, one width"),
    ({"op": {"l": 505}}, "on and op share one gate: their l must be equal"),
    ({"p1": {"m": 2}}, "this drawing has one finger of p1"),
    ({"op": {"m": 2}}, "this drawing has one finger of op"),
])
def test_cross_sizing_it_cannot_draw(monkeypatch, changes, words):
    with pytest.raises(InputError, match=re.escape(words)):
        draw_cross(monkeypatch, **changes)


@pytest.mark.parametrize("changes", [{"in": {"m": 4}}, {"on": {"w": 850}}, {"op": {"l": 500}},
                                     {"p1": {"m": 1}}, {"pass": {"m": 1}}, {"pass": {"m": 6}}])
def test_cross_sizing_just_inside_draws(monkeypatch, changes):
    d = draw_cross(monkeypatch, **changes)
    assert d.sizing == "changed" and d.width == d.sites * T.site


def test_cross_sites_follow_the_pass_fingers(monkeypatch):
    """Each MPASS finger (source and drain column shared) adds one gate pitch: 780 nm at L 500."""
    widths = [draw_cross(monkeypatch, **{"pass": {"m": m}}).width for m in (4, 5)]
    assert widths == [14 * T.site, 16 * T.site]


def test_candidate_too_wide(tmp_path, monkeypatch):
    """A candidate past a band (an nMOS finger 5 nm wider than the n band) is one clear error of the
    candidates' reader, naming the file, line, candidate and device; at the band's width it draws."""
    spec = cells.load_spec(NAME)
    _, size = cells.sizing_of(spec, DRIVE)
    band = T.band("ndiff")[1] - T.band("ndiff")[0]
    path = tmp_path / "candidates.toml"
    for name, w in (("edge", band), ("wide", band + R.grid)):
        devs = dict(size, rn=dict(size["rn"], w=w))
        path.write_text(f"[{name}]\n" + "".join(f"{k} = {{ w = {v['w']}, l = {v['l']}, m = {v['m']} }}\n"
                                                 for k, v in devs.items()))
        if name == "edge":
            table = cells.load_candidates(spec, path)
            monkeypatch.setattr(cells, "load_candidates", lambda s: table)
            assert cells.draw_level_restorer(spec, DRIVE, R, T, "edge").sizing == "edge"
            monkeypatch.undo()
        else:
            with pytest.raises(InputError, match=rf"candidates.toml:3: \[wide\] rn: finger width {w} nm wider"):
                cells.load_candidates(spec, path)

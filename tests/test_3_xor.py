"""Tier 'cell': none of our cells is a near copy of a kit cell (etv/xor.py: diff, poly, li1 and met1
flattened, the kit cell in 8 orientations, ratio = XOR area / OR area below xor.NEAR), against libs.ref
and ../shared/kit-hvl; and the check can fail: a kit cell copied under our own name (flattened into a
temporary GDS, never kept) is flagged exact, with one shape moved 5 nm, in each orientation and with
a small patch; a patch sized to land just inside NEAR is flagged and one just past it is not."""
import json

import klayout.db as db
import pytest

from etv import LIB, ROOT, __main__, flow, kit, xor

HD = ("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds", "sky130_fd_sc_hd__nand2_1")
HVL = ("kit-hvl/cells/sky130_fd_sc_hvl__inv_1.gds", "sky130_fd_sc_hvl__inv_1")
MET1 = xor.LAYERS["met1"]


def kit_file(source):
    return kit.hvl(source.removeprefix("kit-hvl/")) if source.startswith("kit-hvl/") else kit.path(source)


# --- the measure on hand-made regions -----------------------------------------------------------

def boxes(*bs):
    return db.Region([db.Box(*b) for b in bs])


def test_ratio_on_hand_made_regions():
    a, empty = boxes((0, 0, 100, 100)), db.Region()
    assert xor.ratio((a,), (boxes((0, 0, 100, 100)),)) == 0
    assert xor.ratio((a,), (boxes((200, 0, 300, 100)),)) == 1
    assert xor.ratio((a,), (boxes((50, 0, 150, 100)),)) == pytest.approx(2 / 3)   # XOR 10000, OR 15000
    # summed over layers: one layer equal, one disjoint -> XOR 20000 / OR 30000
    assert xor.ratio((a, a), (boxes((0, 0, 100, 100)), boxes((500, 0, 600, 100)))) == pytest.approx(2 / 3)
    assert xor.ratio((a, empty), (a, boxes((0, 0, 10, 10)))) == pytest.approx(100 / 10100)
    # the same from areas: S = 20000, I = 5000
    assert xor.ratio_of(20000, 5000) == pytest.approx(2 / 3)
    assert xor.floor((10000,), (10000,)) == 0 and xor.floor((10000,), (0,)) == 1
    assert xor.floor((10000, 0), (10000, 100)) == pytest.approx(100 / 10100)   # the bound is reached here


def hand_made_cell(tmp_path, shapes):
    """A Cell of a one-cell layout read back from a GDS: shapes {layer name: [boxes]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hand")
    for name, bs in shapes.items():
        for b in bs:
            cell.shapes(layout.layer(*xor.LAYERS[name])).insert(db.Box(*b))
    layout.write(str(tmp_path / "hand.gds"))
    again = xor.read(tmp_path / "hand.gds")
    return xor.Cell(again, again.cell("hand"))


def test_best_match_turns_and_moves(tmp_path):
    # an L of met1 and a poly bar: no symmetry, so only one orientation fits
    shapes = {"met1": [(0, 0, 1000, 200), (0, 0, 200, 600)], "poly": [(400, 300, 500, 900)]}
    theirs = hand_made_cell(tmp_path, shapes)
    ours = theirs.regions()
    for name, turn in xor.ORIENTATIONS.items():
        turned = tuple(r.transformed(turn).moved(3000, -700) for r in ours)
        r, orientation, _ = xor.best_match(turned, theirs)
        assert (r, orientation) == (0, name)
    # the bar of the L moved 5 nm left, out of the met1 box (whose lower-left corner it sets):
    # S = (281000 + 60000) + (280000 + 60000), XOR = 5 * 600 + 5 * 400, OR = (S + XOR) / 2
    moved = (ours[0], ours[1], ours[2], boxes((0, 0, 1000, 200), (-5, 0, 195, 600)))
    assert xor.best_match(moved, theirs)[:2] == (pytest.approx(5000 / 343000), "R0")


# --- our library against the kit ----------------------------------------------------------------

@pytest.fixture(scope="module")
def library_report(gds_lib):
    return xor.step_xor()


def test_no_cell_is_a_near_copy(library_report):
    report = library_report
    assert report["near"] == [], report["near"]
    assert report["compared"]["libs.ref"] > 400, report["compared"]
    assert report["compared"]["kit-hvl"] == 69, report["compared"]
    assert report["cells"], "no cell of ours compared"
    for cell, c in report["cells"].items():
        assert c["closest"]["ratio"] >= xor.NEAR and c["near"] == [], (cell, c)
    assert json.loads((ROOT / "build" / "xor" / "xor.json").read_text())["near"] == []


def test_missing_kit_hvl_says_nokit(pdk, tmp_path):
    with pytest.raises(kit.NoKit, match=f"nokit: {tmp_path}/kit-hvl/cells is missing"):
        xor.kit_gds_files(shared=tmp_path)
    (tmp_path / "kit-hvl" / "cells").mkdir(parents=True)
    with pytest.raises(kit.NoKit, match="nokit: no .gds in"):
        xor.kit_gds_files(shared=tmp_path)


# --- kit cells copied under our name ------------------------------------------------------------

def move_one_shape(layout, cell, dx, dy, layers=tuple(xor.LAYERS), key=lambda box: 0):
    """Move by (dx, dy) nm the first shape, on the named layers, with the smallest key(its box)."""
    shapes = [s for name in layers for s in cell.shapes(layout.find_layer(*xor.LAYERS[name])).each()]
    min(shapes, key=lambda s: key(s.bbox())).transform(db.Trans(dx, dy))


def four_layer_corner(layout, cell):
    box = db.Box()
    for layer in xor.LAYERS.values():
        box += cell.bbox(layout.find_layer(*layer))
    return box.left, box.bottom


def add_box(layout, cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(box)


def copies_under_our_name(source, kit_cell, dest, edits):
    """One GDS with, for each edit, the kit cell flattened under our own name, then edit(layout, cell)."""
    src = db.Layout()
    src.read(str(kit_file(source)))
    assert src.dbu == 0.001
    layout = db.Layout()
    layout.dbu = src.dbu
    for name, edit in edits.items():
        cell = layout.create_cell(f"{LIB}__{name}")
        cell.copy_tree(src.cell(kit_cell))
        cell.flatten(True)
        edit(layout, cell)
    layout.write(str(dest))
    return dest


def damaged(layout, cell):
    """The shape that sets the bottom of the union box moved 5 nm down (the union box's lower-left
    corner with it), and the first poly shape moved 5 nm up."""
    move_one_shape(layout, cell, 0, -5, key=lambda b: b.bottom)
    move_one_shape(layout, cell, 0, 5, layers=("poly",))


def edits():
    def turned(turn, then=None):
        def edit(layout, cell):
            if then:
                then(layout, cell)
            cell.transform(db.Trans(1230, -450) * turn)
        return edit

    out = {"exact": lambda layout, cell: None,
           "moved_left_edge": lambda layout, cell: move_one_shape(layout, cell, -5, 0, key=lambda b: b.left),
           "moved_poly": lambda layout, cell: move_one_shape(layout, cell, 5, 0, layers=("poly",)),
           # a 0.6 x 0.6 um met1 patch in the middle of the cell
           "patch": lambda layout, cell: add_box(layout, cell, MET1, db.Box(-300, -300, 300, 300).moved(
               cell.bbox().center().x, cell.bbox().center().y)),
           # a 0.3 x 0.3 um one beyond the lower-left corner of the four layers' box (it sets the corner)
           "patch_corner": lambda layout, cell: add_box(layout, cell, MET1, db.Box(-300, -300, 0, 0).moved(
               *four_layer_corner(layout, cell)))}
    for name, turn in xor.ORIENTATIONS.items():
        out[f"turned_{name.replace(' ', '_')}"] = turned(turn)
        out[f"turned_damaged_{name.replace(' ', '_')}"] = turned(turn, damaged)
    return out


@pytest.mark.parametrize("source,kit_cell", [HD, HVL], ids=["hd", "hvl"])
def test_a_kit_cell_under_our_name_is_flagged(pdk, tmp_path, source, kit_cell):
    gds = copies_under_our_name(source, kit_cell, tmp_path / "copies.gds", edits())
    report = xor.compare(gds)
    assert set(report["cells"]) == {f"{LIB}__{name}" for name in edits()}
    for name, c in report["cells"].items():
        flagged = [(n["kit_source"], n["kit_cell"]) for n in c["near"]]
        assert (source, kit_cell) in flagged, (name, c)
        assert (c["closest"]["kit_source"], c["closest"]["kit_cell"]) == (source, kit_cell), (name, c)
        if "exact" in name or "turned_R" in name or "turned_M" in name:
            assert c["closest"]["ratio"] == 0, (name, c)
        elif "patch" in name:
            assert 0 < c["closest"]["ratio"] < xor.NEAR, (name, c)
        else:   # the moved shape's own XOR, not a cell misaligned by 5 nm
            assert 0 < c["closest"]["ratio"] < xor.NEAR / 10, (name, c)
        if "turned" in name:
            turn = name.split("turned_")[1].removeprefix("damaged_").replace("_", " ")
            assert c["closest"]["orientation"] == turn, (name, c)


@pytest.mark.parametrize("source,kit_cell", [HD, HVL], ids=["hd", "hvl"])
def test_patch_just_inside_and_just_past_near(pdk, tmp_path, source, kit_cell):
    """A met1 patch beside the copy, apart from it: ratio = P / (A + P) with A the kit cell's summed
    area, P sized to land at 0.95 and 1.05 times NEAR."""
    layout = xor.read(kit_file(source))
    area = sum(xor.Cell(layout, layout.cell(kit_cell)).areas)
    height = 1000
    aims = {"inside": 0.95 * xor.NEAR, "past": 1.05 * xor.NEAR}

    def patch(aim):
        width = round(aim * area / (1 - aim) / height / 5) * 5
        return lambda lay, cell: add_box(lay, cell, MET1, db.Box(0, 0, width, height).moved(
            cell.bbox().right + 1000, cell.bbox().bottom))

    gds = copies_under_our_name(source, kit_cell, tmp_path / "patched.gds",
                                {k: patch(aim) for k, aim in aims.items()})
    report = xor.compare(gds)
    for k, aim in aims.items():
        c = report["cells"][f"{LIB}__{k}"]
        assert (c["closest"]["kit_source"], c["closest"]["kit_cell"]) == (source, kit_cell), c
        assert c["closest"]["ratio"] == pytest.approx(aim, rel=0.01), (k, aim, c)
    assert [n["kit_cell"] for n in report["cells"][f"{LIB}__inside"]["near"]] == [kit_cell]
    assert report["cells"][f"{LIB}__past"]["near"] == []


def test_cli_exit_code(pdk, tmp_path, monkeypatch, library_report, capsys):
    """python -m etv xor: 0 for our library, 1 for a near copy or when nothing was compared."""
    gds = copies_under_our_name(*HVL, tmp_path / "copy.gds", {"exact": lambda layout, cell: None})
    for report, code in [(library_report, 0), (xor.compare(gds), 1),
                         (dict(library_report, compared={}), 1)]:
        monkeypatch.setattr(flow, "step_xor", lambda: report)
        assert __main__.main(["xor"]) == code, capsys.readouterr().out

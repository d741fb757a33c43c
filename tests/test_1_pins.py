"""Tier 'rules' (no kit, seconds): our pin check (etv/pins.py) on library drawings and on drawings
edited here, each limit with a case one grid step past it (flagged) and one at or just inside it
(clean). The fault pin_cut (the cut under an intact pin box) runs in tests/test_3_faults.py."""
import klayout.db as db
import pytest

from etv import cells, pins, rules, template
from etv.layers import LABEL, PIN
from etv.layout import new_layout

R, T = rules.default(), template.default()
G = R.grid


def draw(cell):
    return cells.draw(*cells.parse_cell(cell), R, T)


def faults(d, edit=None):
    """pins.faults of drawing d; edit(layout, cell) may change the written cell first."""
    layout = new_layout()
    cell = d.to_cell(layout)
    if edit:
        edit(layout, cell)
    return pins.faults(cell)


def pin(d, name):
    return next(p for p in d.pins if p["name"] == name)


def grow(box, left=0, bottom=0, right=0, top=0):
    x0, y0, x1, y1 = box
    return (x0 - left, y0 - bottom, x1 + right, y1 + top)


@pytest.mark.parametrize("cell", [cells.cell_name(n, k) for n, k in cells.all_cells()])
def test_library_cell_clean(cell):
    assert faults(draw(cell)) == []


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_pin_box_one_grid_past_its_drawing(side):
    d = draw("inv_1")
    y = pin(d, "Y")
    x0, y0, x1, y1 = y["box"]
    y["box"] = grow(y["box"], **{side: G})
    f = faults(d)
    off = G * (y1 - y0 if side in ("left", "right") else x1 - x0)
    assert len(f) == 1 and "pin Y: li1 pin box" in f[0] and f"off li1 drawing over {off} nm^2" in f[0], f


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_pin_box_one_grid_inside_its_drawing(side):
    d = draw("inv_1")
    y = pin(d, "Y")
    y["box"] = grow(y["box"], **{side: -G})
    assert faults(d) == []


def cut_y(d, pin_boxes):
    """The Y strip of d cut by li.space across the n-p gap (where the fault pin_cut cuts inv_1); the
    Y pin then has the boxes pin_boxes(low, high)."""
    y = pin(d, "Y")
    x0, y0, x1, y1 = y["box"]
    nd, pd = T.band("ndiff"), T.band("pdiff")
    lo = (nd[1] + pd[0]) // 2 // G * G - R["li.space"] // 2 // G * G
    low, high = (x0, y0, x1, lo), (x0, lo + R["li.space"], x1, y1)
    i = d.shapes.index(("li", y["box"]))
    d.shapes[i:i + 1] = [("li", low), ("li", high)]
    d.pins.remove(y)
    for box in pin_boxes(low, high):
        d.pins.append(dict(y, box=box))
    return low, high


def test_cut_beside_the_pin_box_not_flagged():
    """Just inside: the cut leaves the pin box wholly on the upper half, one net (LVS sees the cut)."""
    d = draw("inv_1")
    cut_y(d, lambda low, high: [high])
    assert faults(d) == []


def test_pin_box_one_grid_into_the_cut_flagged():
    d = draw("inv_1")
    cut_y(d, lambda low, high: [grow(high, bottom=G)])
    f = faults(d)
    assert len(f) == 1 and "off li1 drawing" in f[0], f


def halves_with_mcons():
    """inv_1 with its Y strip cut (as pin_cut), a Y pin box on each half and an mcon on each half:
    (drawing, bridge), bridge the box from one mcon to the other."""
    d = draw("inv_1")
    low, high = cut_y(d, lambda low, high: [low, high])
    mcons = []
    for x0, y0, x1, y1 in (low, high):
        cy = (y0 + y1) // 2 // G * G
        mcons.append(d.rect("mcon", x0, cy, x0 + R["mcon.size"], cy + R["mcon.size"]))
    return d, (mcons[0][0], mcons[0][1], mcons[0][2], mcons[1][3])


def test_two_pin_boxes_on_two_nets_flagged():
    d = draw("inv_1")
    cut_y(d, lambda low, high: [low, high])
    f = faults(d)
    assert len(f) == 1 and "pin Y:" in f[0] and "2 separate nets" in f[0], f


def test_two_pin_boxes_joined_by_drawing_not_flagged():
    """Halves joined through mcon and met1 drawing: one net."""
    d, bridge = halves_with_mcons()
    d.rect("met1", *bridge)
    assert faults(d) == []


@pytest.mark.parametrize("bridged", [True, False])
def test_two_pin_boxes_joined_through_via_and_met2(bridged):
    """Each half up through its mcon to its own met1 island, a via on each island; a met2 bridge
    over both vias makes one net, without it the halves stay two."""
    d, (x0, y0, x1, y1) = halves_with_mcons()
    s = R["mcon.size"]
    for y in (y0, y1 - s):
        d.rect("met1", x0, y, x1, y + s)
        d.rect("via", x0, y, x1, y + s)
    if bridged:
        d.rect("met2", x0, y0, x1, y1)
    f = faults(d)
    assert f == [] if bridged else (len(f) == 1 and "2 separate nets" in f[0]), f


def test_two_pin_boxes_joined_only_by_a_pin_shape_flagged():
    """The same halves joined through a met1 pin shape with no met1 drawing: never a connection."""
    d, bridge = halves_with_mcons()
    d.pins.append(dict(pin(d, "Y"), layer="met1", box=bridge))
    f = faults(d)
    assert any("pin Y:" in x and "2 separate nets" in x for x in f), f
    assert any("met1 pin box" in x and "off met1 drawing" in x for x in f), f


def move_label(name, layer, to):
    """An edit: the label-purpose text `name` on `layer` moved to point `to`."""
    def edit(layout, cell):
        shapes = cell.shapes(layout.layer(*LABEL[layer]))
        (s,) = [s for s in shapes.each() if s.is_text() and s.text_string == name]
        s.text = db.Text(name, db.Trans(*to))
    return edit


def test_label_on_the_edge_of_its_drawing_not_flagged():
    d = draw("inv_1")
    x0, y0, x1, y1 = pin(d, "A")["box"]
    assert faults(d, move_label("A", "li", (x0, (y0 + y1) // 2))) == []


def test_label_one_grid_off_its_drawing_flagged():
    d = draw("inv_1")
    x0, y0, x1, y1 = pin(d, "A")["box"]
    f = faults(d, move_label("A", "li", (x0 - G, (y0 + y1) // 2)))
    assert len(f) == 1 and "label A" in f[0] and "on no li1 drawing" in f[0], f


def test_unlabelled_pin_box_flagged():
    d = draw("inv_1")
    a = pin(d, "A")["box"]

    def edit(layout, cell):
        cell.shapes(layout.layer(*PIN["li"])).insert(db.Box(*a))
        for purpose in (PIN, LABEL):    # drop every text of A
            shapes = cell.shapes(layout.layer(*purpose["li"]))
            for s in [s for s in shapes.each() if s.is_text() and s.text_string == "A"]:
                shapes.erase(s)
    f = faults(d, edit)
    assert f and all("carries no label" in x for x in f), f


@pytest.mark.parametrize("name,side", [("VNB", "top"), ("VPB", "bottom")])
def test_well_pin_one_grid_into_the_other_well_flagged(name, side):
    """VNB lies off nwell (the substrate), VPB on nwell; one grid across the nwell edge is flagged."""
    d = draw("inv_1")
    p = pin(d, name)
    p["box"] = grow(p["box"], **{side: G})
    f = faults(d)
    assert len(f) == 1 and f"pin {name}" in f[0] and "off" in f[0], f

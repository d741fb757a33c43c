"""Not a kit cell: each of our cells XORed against every cell of every kit GDS (libs.ref/**/*.gds)
on diff, poly, li1 and met1, both flattened and aligned at their origins. A pair is equal when all
four XORs are empty.

Two regions whose XOR is empty have the same bounding box, so a kit cell whose per-layer bounding
boxes differ from ours on any of the four layers has a non-empty XOR without drawing it out; only
the cells whose four bounding boxes all match are flattened and XORed shape by shape.

    step_xor(build) -> (equal_pairs, n_compared)
"""
import functools
import json

import klayout.db as db

from . import ROOT, LIB, kit

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
BUILD = ROOT / "build"


def kit_gds_files():
    files = sorted(kit.path("libs.ref").rglob("*.gds"))
    if not files:
        raise kit.NoKit(f"nokit: no .gds under {kit.path('libs.ref')}")
    return files


def read(path):
    """A layout with only the four layers, as layer indexes 0..3 in LAYERS order."""
    opts = db.LoadLayoutOptions()
    lm = db.LayerMap()
    for i, (layer, dt) in enumerate(LAYERS.values()):
        lm.map(db.LayerInfo(layer, dt), i)
    opts.layer_map = lm
    opts.create_other_layers = False
    layout = db.Layout()
    layout.read(str(path), opts)
    for i, (layer, dt) in enumerate(LAYERS.values()):   # a layer missing from the file still gets its index
        if layout.find_layer(layer, dt) is None:
            layout.insert_layer_at(i, db.LayerInfo(layer, dt))
    return layout


def _nm(layout):
    """Transformation from the layout's database units to nm."""
    return db.ICplxTrans(layout.dbu / 0.001)


def signature(layout, cell):
    """Per-layer bounding boxes in nm (None for an empty layer), hierarchy included."""
    out = []
    t = _nm(layout)
    for i, (layer, dt) in enumerate(LAYERS.values()):
        li = layout.find_layer(layer, dt)
        b = cell.bbox(li) if li is not None else db.Box()
        if b.empty():
            out.append(None)
        else:
            b = b.transformed(t)
            out.append((b.left, b.bottom, b.right, b.top))
    return tuple(out)


def region(layout, cell, name):
    layer, dt = LAYERS[name]
    li = layout.find_layer(layer, dt)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).transformed(_nm(layout)).merged()


def xor_empty(la, ca, lb, cb):
    """True when all four XORs of the flattened cells are empty."""
    return all((region(la, ca, n) ^ region(lb, cb, n)).is_empty() for n in LAYERS)


@functools.lru_cache(maxsize=None)
def _kit(path):
    layout = read(path)
    return layout, [(c, signature(layout, c)) for c in layout.each_cell()]


def compare(ours_gds, kit_files=None):
    """(equal_pairs [(our cell, kit file, kit cell)], number of kit cells compared)."""
    ours = read(ours_gds)
    mine = [(c, signature(ours, c)) for c in ours.each_cell()]
    equal, n = [], 0
    root = kit.pdk_root()
    for path in kit_files or kit_gds_files():
        layout, cells = _kit(path)
        n += len(cells)
        for kc, ksig in cells:
            for oc, osig in mine:
                if osig == ksig and xor_empty(ours, oc, layout, kc):
                    rel = str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
                    equal.append((oc.name, rel, kc.name))
    return equal, n


def step_xor(build=BUILD, ours=None):
    """Our library GDS against every kit cell; writes build/xor/xor.json."""
    ours = ours or build / "gds" / f"{LIB}.gds"
    if not ours.exists():
        raise FileNotFoundError(f"{ours}: run 'python3 -m etv gds' first")
    files = kit_gds_files()
    equal, n = compare(ours, files)
    out = build / "xor"
    out.mkdir(parents=True, exist_ok=True)
    tmp = out / "xor.json.tmp"
    tmp.write_text(json.dumps(dict(ours=str(ours), kit_files=[str(f) for f in files], n_compared=n,
                                   layers=LAYERS, equal_pairs=equal), indent=1))
    tmp.replace(out / "xor.json")
    return equal, n

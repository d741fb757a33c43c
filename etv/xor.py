"""Not a near copy of a kit cell: each of our cells against every cell of every kit GDS, those under
$PDK_ROOT/sky130A/libs.ref (**/*.gds) and the kit's thick-oxide library in ../shared/kit-hvl/cells
(*.gds, read at run time; see kit.hvl).

The measure. Both cells are flattened on diff, poly, li1 and met1 (LAYERS), in nm, each layer merged.
For each of the 8 orientations of the kit cell (ORIENTATIONS) and each candidate translation (below),

    ratio = sum over layers of area(ours XOR kit) / sum over layers of area(ours OR kit)

0 for an exact copy, 1 when nothing overlaps. With S the summed areas of both cells and I the summed
area they share, XOR = S - 2I and OR = S - I, so only I is drawn out (ratio_of). The pair's ratio is
the smallest over orientations and translations; a pair is a NEAR COPY when it is below NEAR.

Alignment, robust to a shape moved or a patch added: such a change moves at most one or two of the
edges of one layer's bounding box, so the translation is, per axis, the median of the offsets between
the per-layer bounding-box edges of the two cells (left and right for x, bottom and top for y, every
layer drawn in both); both middle values are tried when they differ. (The lower-left corner of the
union box alone is not robust: moving the shape that sets it misaligns the whole cell.)

The prefilter, from areas alone and never wrong: I_i <= min(A_i, B_i) per layer, so
ratio >= ratio_of(S, sum min(A_i, B_i)) (floor()). A kit cell bigger than WINDOW_NM on a side is first
measured only inside a WINDOW_NM square at its centre, a lower bound L of its summed area, which gives
ratio >= 1 - S_ours / L; it is flattened whole only when that cannot settle it. Kit cells are taken in
increasing order of that floor and XORed until the floor reaches both NEAR and the best ratio found,
so every near copy is found and the closest kit cell is exact (within our candidate translations).
Inside a pair, a placement is given up as soon as the area its layers could still share cannot bring
it under the level that matters (best_match's `beat`).

NEAR = 0.10, measured. Kit against kit (every kit-hvl cell and 43 hd cells, each against every kit
cell of another name; 112 cells): the 17 whose nearest lies at 0 to 0.089 are cells the kit derived
from one another (hd nor2b_2 = lpflow_isobufsrc_2 renamed, 0; hvl buf_8/probe_p_8 0.006; hd sdfstp_1/sdfstp_2
0.045; hd dlxtp_1/dlxtn_1 0.089); next come 0.106 and 0.109 (hvl level-shifter and clock-gate variants),
then distinct cells drawn in one style (hvl inv_2/nand2_1 0.129, hd inv_2/nand2_1 0.135); median 0.25.
How near an edited copy stays: a kit cell with any one shape moved 5 nm, in any orientation, stays
below 0.009 (every shape of 129 kit cells); a 0.6 x 0.6 um met1 patch gives 0.037 (hvl inv_1) to
0.053 (hd nand2_1). Our
cells are all above 0.36 (build/xor/xor.json), 3.6 times NEAR.

    compare(ours_gds) -> report; step_xor(build) writes build/xor/xor.json and returns the report
"""
import functools
import json

import klayout.db as db

from . import ROOT, LIB, InputError, kit

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
# the 8 orientations (DEF names) as Trans(quarter turns, mirror): klayout mirrors at the x axis first,
# then turns; MX R90 is a mirror at the 45 degree diagonal, MY R90 at the 135 degree one
ORIENTATIONS = {"R0": db.Trans(0, False, 0, 0), "R90": db.Trans(1, False, 0, 0),
                "R180": db.Trans(2, False, 0, 0), "R270": db.Trans(3, False, 0, 0),
                "MX": db.Trans(0, True, 0, 0), "MX R90": db.Trans(1, True, 0, 0),
                "MY": db.Trans(2, True, 0, 0), "MY R90": db.Trans(3, True, 0, 0)}
NEAR = 0.10           # a pair whose ratio is below this is a near copy (why 0.10: module text)
WINDOW_NM = 20_000    # kit cells larger than this on a side are first bounded inside such a square
BUILD = ROOT / "build"


def kit_gds_files(shared=None):
    """[(source, path)]: every GDS under libs.ref, then every cell GDS of kit-hvl."""
    root = kit.pdk_root()
    ref = [(str(p.relative_to(root)), p) for p in sorted(kit.path("libs.ref").rglob("*.gds"))]
    cells = kit.hvl("cells", shared)
    hvl = [(f"kit-hvl/cells/{p.name}", p) for p in sorted(cells.glob("*.gds"))]
    if not ref:
        raise kit.NoKit(f"nokit: no .gds under {kit.path('libs.ref')}")
    if not hvl:
        raise kit.NoKit(f"nokit: no .gds in {cells}")
    return ref + hvl


def read(path):
    """A layout with only the four layers, its database unit made 1 nm."""
    opts = db.LoadLayoutOptions()
    lm = db.LayerMap()
    for i, (layer, dt) in enumerate(LAYERS.values()):
        lm.map(db.LayerInfo(layer, dt), i)
    opts.layer_map = lm
    opts.create_other_layers = False
    layout = db.Layout()
    layout.read(str(path), opts)
    if layout.dbu != 0.001:
        layout.transform(db.ICplxTrans(layout.dbu / 0.001))
        layout.dbu = 0.001
    return layout


class Cell:
    """One cell of a layout read(), seen flat on the four layers in nm: per-layer bounding boxes and
    areas, and the area it shares with a region (a window query on the hierarchy: a large cell is
    never flattened for it)."""

    def __init__(self, layout, cell):
        self.layout, self.cell, self.name = layout, cell, cell.name
        self.layers = [layout.find_layer(layer, dt) for layer, dt in LAYERS.values()]
        self.boxes = tuple(cell.bbox(li) if li is not None else db.Box() for li in self.layers)
        self._areas = None

    def region(self, i, window=None):
        """Layer i flattened and merged; with a window (Box), only what lies inside it."""
        li = self.layers[i]
        if li is None:
            return db.Region()
        if window is None:
            return db.Region(self.cell.begin_shapes_rec(li)).merged()
        return db.Region(self.cell.begin_shapes_rec_touching(li, window)) & db.Region(window)

    def regions(self):
        return tuple(self.region(i) for i in range(len(LAYERS)))

    @property
    def areas(self):
        if self._areas is None:
            self._areas = tuple(r.area() for r in self.regions())
        return self._areas

    def bound(self, window):
        """A lower bound of sum(areas): what lies inside the window."""
        return sum(self.region(i, window).area() for i in range(len(LAYERS)))

    def shared(self, i, region):
        """area(region AND layer i), region in this cell's frame."""
        li = self.layers[i]
        if li is None or region.is_empty():
            return 0
        return (db.Region(self.cell.begin_shapes_rec_touching(li, region.bbox())) & region).area()


def ratio(a, b):
    """sum area(a XOR b) / sum area(a OR b) over the layers (tuples of Regions); 1 when both are empty."""
    union = sum((ra | rb).area() for ra, rb in zip(a, b))
    return sum((ra ^ rb).area() for ra, rb in zip(a, b)) / union if union else 1.0


def ratio_of(total, shared):
    """ratio() from S = the summed areas of both cells and I = the summed area they share:
    XOR = S - 2I and OR = S - I."""
    return (total - 2 * shared) / (total - shared) if total > shared else 1.0


def floor(a_areas, b_areas, b_exact=True):
    """A lower bound of ratio() from layer areas alone (see the module text). When b_exact is False,
    b_areas is a lower bound of the kit cell's areas (its centre window)."""
    sa, sb = sum(a_areas), sum(b_areas)
    if not b_exact:
        return max(0.0, 1 - sa / sb) if sb else 0.0
    return ratio_of(sa + sb, sum(min(x, y) for x, y in zip(a_areas, b_areas)))


def _union_box(boxes):
    out = db.Box()
    for b in boxes:
        out += b
    return out


def _middles(values):
    values = sorted(values)
    return {values[(len(values) - 1) // 2], values[len(values) // 2]}


def translations(ours, theirs):
    """Candidate (dx, dy) moving boxes `theirs` onto boxes `ours` (per-layer bounding boxes, see the
    module text); [] when no layer is drawn in both (then nothing can overlap and the ratio is 1)."""
    pairs = [(a, b) for a, b in zip(ours, theirs) if not a.empty() and not b.empty()]
    if not pairs:
        return []
    xs = _middles([d for a, b in pairs for d in (a.left - b.left, a.right - b.right)])
    ys = _middles([d for a, b in pairs for d in (a.bottom - b.bottom, a.top - b.top)])
    return sorted((x, y) for x in xs for y in ys)


def best_match(ours, theirs, beat=1.0):
    """(ratio, orientation name, (dx, dy)): the orientation and translation of Cell `theirs` closest to
    `ours` (a tuple of merged Regions in nm). Exact when below `beat`; a placement that cannot get
    below it (by the shared area bounded layer by layer) is given up, and then the answer is
    (1.0, "R0", (0, 0)) or some ratio >= beat."""
    mine = [r.area() for r in ours]
    total = sum(mine) + sum(theirs.areas)
    most = [min(a, b) for a, b in zip(mine, theirs.areas)]   # the most each layer can share
    layers = sorted(range(len(ours)), key=lambda i: -most[i])
    best = (1.0, "R0", (0, 0))
    for name, turn in ORIENTATIONS.items():
        turned = [b.transformed(turn) for b in theirs.boxes]
        for dx, dy in translations([r.bbox() for r in ours], turned):
            level = min(beat, best[0])
            room = [min(most[i], (ours[i].bbox() & turned[i].moved(dx, dy)).area()) for i in range(len(ours))]
            back = (db.Trans(dx, dy) * turn).inverted()   # our frame -> theirs
            shared, left = 0, sum(room)
            for i in layers:
                if ratio_of(total, shared + left) >= level:
                    break
                left -= room[i]
                shared += theirs.shared(i, ours[i].transformed(back)) if room[i] else 0
            else:
                r = ratio_of(total, shared)
                if r < best[0]:
                    best = (r, name, (dx, dy))
    return best


@functools.lru_cache(maxsize=None)
def _kit(path):
    """[(Cell, exact, areas)] of one kit GDS, cells with nothing on the four layers left out; areas is
    exact, or for a cell larger than WINDOW_NM its centre window's total (a lower bound). Kept per
    process."""
    layout = read(path)
    cells = []
    for c in layout.each_cell():
        kc = Cell(layout, c)
        box = _union_box(kc.boxes)
        if box.empty():
            continue
        if box.width() <= WINDOW_NM and box.height() <= WINDOW_NM:
            cells.append((kc, True, kc.areas))
        else:
            half = WINDOW_NM // 2
            window = db.Box(-half, -half, half, half).moved(box.center().x, box.center().y)
            cells.append((kc, False, (kc.bound(window),)))
    return cells


def kit_cells(files):
    """[(source, Cell, exact, areas)] over every kit GDS."""
    return [(src, *c) for src, path in files for c in _kit(path)]


def closest(ours, kits):
    """(near copies, closest) of one of our cells (its merged regions) among kit_cells(); each entry
    (ratio, orientation, source, kit cell name). Kit cells go in increasing order of floor(), and stop
    once the floor reaches both NEAR and the best ratio so far."""
    mine = tuple(r.area() for r in ours)
    order = sorted(((floor(mine, a, exact), src, kc.name, n) for n, (src, kc, exact, a) in enumerate(kits)))
    near, best = [], None
    for low, src, name, n in order:
        if low >= NEAR and best is not None and low >= best[0]:
            break
        r, orient, _ = best_match(ours, kits[n][1], max(NEAR, best[0]) if best else 1.0)
        hit = (r, orient, src, name)
        if r < NEAR:
            near.append(hit)
        if best is None or r < best[0]:
            best = hit
    return near, best


def _entry(r, orientation, source, cell):
    return dict(kit_source=source, kit_cell=cell, ratio=round(r, 4), orientation=orientation)


def compare(ours_gds, files=None):
    """Each cell of ours_gds against every kit cell: {"near_below": NEAR, "cells": {our cell: {closest,
    near}}, "near": [(our cell, kit source, kit cell, ratio)], "compared": {source folder: kit cells}}."""
    files = files or kit_gds_files()
    kits = kit_cells(files)
    layout = read(ours_gds)
    report = {"near_below": NEAR, "cells": {}, "near": [], "compared": {}}
    for src, *_ in kits:
        group = src.split("/")[0]
        report["compared"][group] = report["compared"].get(group, 0) + 1
    for c in layout.each_cell():
        near, best = closest(Cell(layout, c).regions(), kits)
        report["cells"][c.name] = dict(closest=_entry(*best) if best else None,
                                       near=[_entry(*n) for n in near])
        report["near"] += [(c.name, s, k, round(r, 4)) for r, o, s, k in near]
    return report


def step_xor(build=BUILD, ours=None):
    """Our library GDS against every kit cell; writes build/xor/xor.json."""
    ours = ours or build / "gds" / f"{LIB}.gds"
    if not ours.exists():
        raise InputError(f"{ours}: missing, run 'python3 -m etv gds' first")
    files = kit_gds_files()
    report = compare(ours, files)
    out = build / "xor"
    out.mkdir(parents=True, exist_ok=True)
    tmp = out / "xor.json.tmp"
    tmp.write_text(json.dumps(dict(ours=str(ours), kit_files=[s for s, _ in files], layers=LAYERS, **report),
                              indent=1))
    tmp.replace(out / "xor.json")
    return report

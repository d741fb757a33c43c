"""Deliberate test faults for LVS: copies of a library cell that the LVS step must fail. Nothing here
is part of the library; the tests apply each fault to a copy and run the check that must catch it.

  wl_past_tolerance(cell, "W"|"L", out, gds_path)
                                         a copy of the cell from the library GDS with one device's W
                                         (or L) grown by the first 5 nm step strictly beyond the
                                         tolerance of the kit's netgen set-up: netgen's own verdict
                                         must be "no match"
  wl_inside_tolerance(...)               the same device one grid step short of that (inside the
                                         tolerance): netgen matches it, our exact-size check must not
  one_grid(...)                          the same device one grid step (5 nm) larger: netgen matches it,
                                         our exact-size check must not
  ports_swapped(cdl_text, cell)          the CDL with two ports of the cell's .subckt line swapped,
                                         the body unchanged: our port-order check must fail it

GDS copies are edited with klayout.db; the shapes are found by geometry and layer alone: a gate is a
piece of poly AND diff; a gate inside the nwell is a pMOS. Which gates make up a CDL device is read
from their size: a device is chosen only when no other CDL device has its model, W and L, and the
GDS holds exactly m gates of that model, W and L (its m fingers).

The size netgen compares (the kit's set-up, the MOS devices' block: parallel {l critical} {w add},
tolerance {w 0.01} {l 0.01}): for W the combined width of the device's parallel fingers, W x m (netgen
adds the widths of parallel devices of one L before it compares); for L the gate length. Measured
(tests/test_3_lvs_cases.py): on inv_2 (its pMOS, two fingers of 1690 nm) one finger widened by
35 nm (2.1 % of a finger, 1.04 % of the 3380 nm pair) fails netgen's verdict and one widened by 30 nm
(1.8 % of a finger, 0.89 % of the pair) passes it, so netgen's 1 % is of the combined width.

W is grown on one finger only: its diffusion is widened under its gate and beside it (to half way to
the next gate, or to the diffusion's end), on the side of the gate where the widened piece stays in
the gate's implant, hvi and well, clear of the tap and of every other poly, and inside the gate's
poly end cap. L is grown on every finger of the device: each gate's poly is widened over its
diffusion only, on the side farther from its nearest contact.

Measured on every cell (tests/test_3_lvs_cases.py): netgen matches a step of exactly 1 % (5 nm on
L = 500 nm; 35 nm on lsup_pass_1's MRP, L = 3500 nm) and fails the next grid step."""
import dataclasses
import decimal
import re

import klayout.db as db

from etv import cdl, cells, kit, lvs, rules, template
from tests.faults import layout


# --- the kit's tolerance ---------------------------------------------------------------------

def netgen_tolerance(model):
    """{'w': Decimal, 'l': Decimal}: the relative tolerance the kit's netgen set-up gives `model` (the
    first `tolerance` line after the `lappend devices <model>` that lists it)."""
    text = kit.netgen_setup().read_text()
    at = re.search(rf"^\s*lappend devices {re.escape(model)}\s*$", text, re.M)
    assert at, f"{kit.netgen_setup()}: {model} is not in a device list"
    m = re.compile(r"tolerance\s+((?:\{\w+ [0-9.]+\}\s*)+)").search(text, at.end())
    assert m, f"{kit.netgen_setup()}: no tolerance after {model}"
    return {k: decimal.Decimal(v) for k, v in re.findall(r"\{(\w+) ([0-9.]+)\}", m[1])}


def first_step_past(size_nm, tolerance, grid):
    """The least multiple of `grid` strictly greater than tolerance x size (exact arithmetic)."""
    limit = decimal.Decimal(size_nm) * tolerance
    return int((limit // grid + 1) * grid)


# --- devices of a cell: CDL and GDS -------------------------------------------------------------

@dataclasses.dataclass
class Device:
    name: str           # the CDL instance, e.g. XMP
    model: str
    w: int              # nm, one finger
    l: int
    m: int
    gates: list         # its gates in the GDS: [db.Box]

    def netgen_size(self, what):
        """The size netgen compares: W x m (parallel fingers add) or L."""
        return self.w * self.m if what == "W" else self.l


def cdl_text(cell):
    name, drive = cells.parse_cell(cell)
    return cdl.netlist(name, drive, template.default())


def cdl_devices(cell):
    """[(instance, model, W nm, L nm, m)] of the cell's CDL, in its order."""
    full = cells.cell_name(*cells.parse_cell(cell))
    _, body = lvs.subckt_lines(cdl_text(cell), full)
    out = []
    for line in body:
        words = line.split()
        params = {k.lower(): v for k, _, v in (w.partition("=") for w in words[1:] if "=" in w)}
        model = [w for w in words[1:] if "=" not in w][-1]
        out.append((words[0], model, int(lvs.size_nm(params["w"])), int(lvs.size_nm(params["l"])),
                    int(params.get("m", "1"))))
    return out


def gates(copy):
    """[(db.Box, is_p)] of every gate (poly AND diff) of a layout.Copy."""
    return [(d.gate, d.kind == "pfet") for d in layout.devices(copy)]


def gate_size(box, copy):
    """(W, L) in nm of a gate drawn as poly running in y over diffusion running in x (the only way the
    library draws them; anything else is refused)."""
    poly = copy.region("poly").interacting(db.Region(box)).bbox()
    diff = copy.region("diff").interacting(db.Region(box)).bbox()
    assert poly.bottom < box.bottom and poly.top > box.top, f"{copy.name}: gate {box}: poly does not cross in y"
    assert diff.left < box.left and diff.right > box.right, f"{copy.name}: gate {box}: diff does not cross in x"
    return box.height(), box.width()


def choose_device(copy, cell, what):
    """The device faulted: the CDL devices grouped by (model, W, L), a group usable when its devices
    have one finger count m (so its netgen size is the same whichever of them a gate belongs to) and
    the GDS holds exactly their fingers' gates of that size; of those, the one of the largest netgen
    size of `what` (for W the combined W x m, for L the gate length, then the combined W), the first
    in the CDL on a tie: the one whose tolerance is the most grid steps wide. A group of more than
    one device is named by all of them (e.g. XMPASS/XMRN): the fault grows one gate (W) or every
    gate of the group (L)."""
    spec = cells.load_spec(cells.parse_cell(cell)[0])
    pfet = spec["devices"]["pfet"]
    found = {}
    for box, is_p in gates(copy):
        w, l = gate_size(box, copy)
        found.setdefault((is_p, w, l), []).append(box)
    groups = {}
    for name, model, w, l, m in cdl_devices(cell):
        groups.setdefault((model, w, l), []).append((name, m))
    usable = []
    for (model, w, l), members in groups.items():
        boxes = found.get((model == pfet, w, l), [])
        if len({m for _, m in members}) == 1 and len(boxes) == sum(m for _, m in members):
            usable.append(Device("/".join(n for n, _ in members), model, w, l, members[0][1], boxes))
    assert usable, f"{cell}: no CDL device whose gates can be told apart by their size"
    return max(usable, key=lambda d: (d.netgen_size(what), d.w * d.m))     # max keeps the first of equals


# --- the edits --------------------------------------------------------------------------------

def _inside(box, region):
    return (db.Region(box) - region).is_empty()


def widen(copy, gate, is_p, step):
    """Grow one gate's W by `step` nm: its diffusion widened under the gate and beside it (to half way
    to the next gate over the same diffusion, or to the diffusion's end)."""
    diff = copy.region("diff")
    piece = diff.interacting(db.Region(gate)).bbox()
    others = [g for g, _ in gates(copy) if g != gate and piece.overlaps(g)]
    left = max([piece.left] + [(g.right + gate.left) // 2 for g in others if g.right <= gate.left])
    right = min([piece.right] + [(g.left + gate.right) // 2 for g in others if g.left >= gate.right])
    grid = rules.default().grid
    left, right = -(-left // grid) * grid, right // grid * grid
    poly = copy.region("poly")
    own_poly = poly.interacting(db.Region(gate)).merged()
    other_poly = poly.merged() - own_poly
    implant = copy.region("psdm" if is_p else "nsdm")
    nwell, hvi, tap = copy.region("nwell"), copy.region("hvi"), copy.region("tap")
    for added in (db.Box(left, gate.bottom - step, right, gate.bottom), db.Box(left, gate.top, right, gate.top + step)):
        cap = db.Box(gate.left, added.bottom - 1, gate.right, added.top + 1)   # poly past it (1 nm units)
        in_well = _inside(added, nwell) if is_p else (db.Region(added) & nwell).is_empty()
        if (_inside(added, implant) and _inside(added, hvi) and in_well and _inside(cap, own_poly)
                and (db.Region(added) & other_poly).is_empty()
                and (db.Region(added.enlarged(1, 1)) & tap).is_empty()):
            copy.add("diff", added)
            return added
    raise AssertionError(f"{copy.name}: gate {gate}: no side where its diffusion can grow {step} nm")


def lengthen(copy, gate, step):
    """Grow one gate's L by `step` nm: its poly widened over its diffusion only, on the side farther from
    the nearest contact (and clear of it and of every other poly)."""
    licon = copy.region("licon")
    poly = copy.region("poly")
    other_poly = poly.merged() - poly.interacting(db.Region(gate)).merged()
    sides = [db.Box(gate.left - step, gate.bottom, gate.left, gate.top),
             db.Box(gate.right, gate.bottom, gate.right + step, gate.top)]
    row = [c.bbox() for c in licon.each() if c.bbox().top > gate.bottom and c.bbox().bottom < gate.top]

    def room(side):
        """The distance from the grown piece to the nearest contact on its side, in the gate's rows."""
        if side.left < gate.left:
            return min([side.left - c.right for c in row if c.right <= side.left] or [10 ** 9])
        return min([c.left - side.right for c in row if c.left >= side.right] or [10 ** 9])
    ok = [s for s in sides if (db.Region(s) & licon).is_empty() and (db.Region(s) & other_poly).is_empty()]
    assert ok, f"{copy.name}: gate {gate}: no side where its poly can grow {step} nm"
    added = max(ok, key=room)
    copy.add("poly", added)
    return added


@dataclasses.dataclass
class Case:
    cell: str
    what: str               # "W" or "L"
    device: Device
    size: int               # the size netgen compares, nm
    step: int               # nm added
    gds: object             # the written copy
    grown: int              # the faulted finger's new W or L, nm (what our size check reports)

    def describe(self):
        return (f"{self.cell} {self.device.name} ({self.device.model.split('__')[-1]}, W={self.device.w} nm "
                f"x m={self.device.m}, L={self.device.l} nm): netgen {self.what}={self.size} nm, +{self.step} nm")


def _changed(cell, what, out, gds_path, step_of):
    assert what in ("W", "L"), what
    copy = layout.Copy(cell, gds_path)
    dev = choose_device(copy, cell, what)
    size = dev.netgen_size(what)
    step = step_of(dev, size)
    pfet = cells.load_spec(cells.parse_cell(cell)[0])["devices"]["pfet"]
    if what == "W":
        widen(copy, dev.gates[0], dev.model == pfet, step)
        grown = dev.w + step
    else:
        for g in dev.gates:
            lengthen(copy, g, step)
        grown = dev.l + step
    tag = f"{what.lower()}_{step}nm"
    return Case(cell, what, dev, size, step, copy.write(out / f"{copy.name}_{tag}.gds"), grown)


def past_step(dev, size, what):
    return first_step_past(size, netgen_tolerance(dev.model)[what.lower()], rules.default().grid)


def wl_past_tolerance(cell, what, out, gds_path):
    """The cell with its chosen device's W or L grown by the first grid step strictly beyond the kit's
    netgen tolerance of that device's netgen size (module docstring): a GDS copy in `out`."""
    return _changed(cell, what, out, gds_path, lambda dev, size: past_step(dev, size, what))


def wl_inside_tolerance(cell, what, out, gds_path):
    """As wl_past_tolerance, one grid step less (inside the tolerance); a step of 0 is refused: then
    no grid step fits inside the tolerance."""
    def step(dev, size):
        s = past_step(dev, size, what) - rules.default().grid
        assert s > 0, f"{cell}: no grid step fits inside the tolerance of {what}={size} nm"
        return s
    return _changed(cell, what, out, gds_path, step)


def one_grid(cell, what, out, gds_path):
    """The cell with its chosen device's W or L one grid step (5 nm) larger."""
    return _changed(cell, what, out, gds_path, lambda dev, size: rules.default().grid)


# --- CDL text ---------------------------------------------------------------------------------

def ports_swapped(cdl_text_, cell, i=0, j=1):
    """The CDL with ports i and j of cell's .subckt line swapped; nothing else changed."""
    full = cells.cell_name(*cells.parse_cell(cell))
    lines = cdl_text_.split("\n")
    at = [k for k, x in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(full)}\s", x, re.I)]
    assert len(at) == 1, f"{full}: {len(at)} .subckt lines"
    words = lines[at[0]].split()
    ports = words[2:]
    assert len(ports) > max(i, j) and ports[i] != ports[j], ports
    ports[i], ports[j] = ports[j], ports[i]
    lines[at[0]] = " ".join(words[:2] + ports)
    return "\n".join(lines)

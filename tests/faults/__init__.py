"""Deliberate test faults: damaged copies of the library's cells and views, each made by a test from a
copy (a GDS edited with klayout.db, shapes found by geometry, layer and label; a CDL text; a patched
copy of the cell data) and each caught by the check named beside it. A damaged copy that passes its
check is a defect of the check. Nothing here is part of the product: etv never imports it.

  layout.py     GDS edits of library cells (spacing, contacts, nodes, pins, VDDL, hvi, npc; DRC limits)
  sizing.py     the pass-to-bleed ratio inverted: a candidate added to a copy of the cell data
  generator.py  a copy of the product whose npc_around draws nothing
  deck.py       a copy of our deck whose licon.15 keeps only its enclosure check
  netlist.py    CDL text faults (the cross-coupled pair's gates swapped)
  lvs_cases.py  one device's W or L just past netgen's tolerance, and one grid step off (GDS edits);
                two ports swapped in a CDL's .subckt line
  views.py      Liberty and LEF text faults (a delay halved, a pin moved; the re-simulation's copies)
  block.py      copies of the routed block (a via removed, the VDDL via of a level-shifter column
                removed, two bits swapped, a met2 sliver, a DEF edited) and power_grid.tcl, the
                power-grid cuts (a strap, a rail, a level shifter moved off its VDDL column)
The specification (spec/etv130_hv.toml [faults]) lists the damaged copies, the cells each is made of
and the checks that must catch it; this catalogue checks that section (check_spec) and gives UNMET.md
its rows of the copies not built (unbuilt; `python -m tests.faults FILE`, which `make unmet` runs).
"""

import re

from etv import InputError, cells, spec

# The product's checks a damaged copy may name (each serves the role "fault"): {name: (("fault",),
# the run that makes it, what it is)}. The specification's other checks are etv/spec.py CHECKS.
CHECKS = {
    "drc": (("fault",), "make drc", "Magic drc(full) and the KLayout decks"),
    "lvs": (("fault",), "make lvs", "Magic extraction and netgen, with the exact size check"),
    "lvs.netgen": (("fault",), "make lvs", "netgen's own verdict"),
    "lvs.port_order": (("fault",), "make lvs", "the CDL's port order against the library's pin order"),
    "pins": (("fault",), "make pins", "the kit's pin deck and ours"),
    "view.lef": (("fault",), "make views", "LEF pins on the GDS pins"),
    "view.liberty": (("fault",), "make views", "the committed Liberty against the regenerated one"),
    "function": (("fault",), "make shiftbench", "the extracted function check"),
    "soa": (("fault",), "make shiftbench", "the safe operating area of every device"),
    "strap": (("fault",), "make test", "the VDDL strap (etv/vddl.py)"),
    "block.lvs": (("fault",), "make block", "the block's LVS"),
    "block.drc": (("fault",), "make block", "the block's DRC"),
    "block.sdc": (("fault",), None, "the block's SDC against its spec"),
}
# the words [faults.<id>] on may use besides a list of cells: which library cells each takes
TAKES = {"all": lambda s: True,
         "devices": lambda s: "devices" in s,
         "contacts": lambda s: "devices" in s or any(len(g) > 1 for g in s.get("ties", {}).values()),
         "outputs": lambda s: "output" in s.get("pins", {}).values()}
SECTION = "faults"


def check_spec(data, path):
    """InputError naming `path` and the item at the first flaw of the specification's [faults]: each
    entry names one check of CHECKS or a list of them (a check of the product's other roles, or none
    known, is refused as etv/spec.py refuses it), `on` one of TAKES' words, 'block:<name>' of a block
    the specification lists or a list of cells name_drive, and `patch`, where given,
    tests/faults/<file>.py:<function>."""
    if SECTION not in data:
        raise InputError(f"{path}: no [{SECTION}] section")
    known = {**spec.CHECKS, **CHECKS}
    for name, f in data[SECTION].items():
        item = f"{SECTION}.{name}"
        spec.check_names(path, item, f, ("fault",), known, several=True)
        on = f.get("on")
        if not ((isinstance(on, str) and on in TAKES) or (isinstance(on, str) and on.startswith("block:"))
                or (isinstance(on, list) and on and all(isinstance(x, str) and re.fullmatch(r"\w+_\d+", x) for x in on))):
            raise InputError(f"{path}: [{item}] on must be one of {', '.join(TAKES)}, 'block:<name>' or a list of "
                             f"cells name_drive, not {on!r}")
        if isinstance(on, str) and on.startswith("block:") and on[6:] not in data["blocks"]:
            raise InputError(f"{path}: [{item}] on names the block '{on[6:]}' the specification does not list")
        if "patch" in f and not re.fullmatch(r"tests/faults/\w+\.py:\w+", f["patch"]):
            raise InputError(f"{path}: [{item}] patch must be tests/faults/<file>.py:<function>, not {f['patch']!r}")


def unbuilt(data, built, blocks):
    """(item, what, reason) of each damaged copy of the specification's [faults] not built: its block
    or cells are not built (`built`: [(name, drive)] of the library's cells; `blocks`: the names
    built), or its entry names no patch yet. UNMET.md's rows (python -m tests.faults)."""
    out = []
    built_short = {f"{n}_{k}" for n, k in built}
    for name, f in data[SECTION].items():
        on = f["on"]
        item = f"damaged copy {name}"
        if isinstance(on, str) and on.startswith("block:"):
            if on[6:] not in blocks:
                out.append((item, f["what"], f"its block {on[6:]} is not built"))
                continue
        elif isinstance(on, list):
            missing = [x for x in on if x not in built_short]
            if missing:
                out.append((item, f["what"], "its cells are not built: " + ", ".join(missing)))
                if len(missing) == len(on):
                    continue
        if "patch" not in f:
            out.append((item, f["what"], f"no patch in tests/faults yet (check: {', '.join(checks_of(f))})"))
    return out


def checks_of(entry):
    """The checks that must each catch the damaged copy `entry` (the specification's [faults.<id>]),
    as a list."""
    return entry["check"] if isinstance(entry["check"], list) else [entry["check"]]


def cells_of(entry, built=None):
    """[(name, drive)] of the library's cells (`built`, default every one) that the damaged copy
    `entry` is made of; a block's: []. Besides a list of cells, `on` names every cell ("all"), every
    cell with devices ("devices"), every cell with a contact: devices, or a tap that ties a body to
    its rail ("contacts"), every cell with an output pin ("outputs")."""
    built = cells.all_cells() if built is None else built
    on = entry["on"]
    if isinstance(on, list):
        return [c for c in built if f"{c[0]}_{c[1]}" in on]
    if on.startswith("block:"):
        return []
    specs = {n: cells.load_spec(n) for n in {n for n, _ in built}}
    takes = TAKES[on]
    return [c for c in built if takes(specs[c[0]])]

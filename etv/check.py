"""Sign-off of one cell of any GDS file, e.g. a cell edited by hand: DRC of the cell between tap cells
and beside every library cell in the abutment array (Magic drc(full) + the three KLayout decks; the
cell from the file replaces the library cell of its name, the others are the library's drawings),
LVS against the cell's CDL (the tie check for cells without devices), and the pin checks (the kit's
pin-over-drawing deck and ours, etv/pins.py).

    check(gds, cell[, out, parts]) -> Result        python -m etv check --gds FILE --cell NAME

Every instance of the checked cell in the placements is the file's: the tap cells too when the cell
is the tap, the separators of the abutment array when it is inv_1. Everything is written under out
(default build/check/<cell>/); bad input raises InputError or NoKit before anything is written."""
import dataclasses
import json
import pathlib

from . import ROOT, arrays, cdl, cells, gds, kit, lvs, magic, pins, ports, rules, signoff, template
from .run import write_text

PARTS = ("drc", "abutment", "lvs", "pins")


@dataclasses.dataclass
class Result:
    cell: str
    gds: str
    drc: dict = dataclasses.field(default_factory=dict)   # placement -> {'magic': [...], deck: {rule: n}}
    lvs: dict = None            # {'ok': bool, 'summary': str}
    pin_deck: dict = None       # the kit's pin deck: {category: count}
    pin_faults: list = None     # ours

    def faults(self):
        """Every fault, one line each."""
        out = []
        for place, r in self.drc.items():
            out += [f"DRC {place} magic: {w}" for w in r["magic"]]
            out += [f"DRC {place} {deck}: {rule} ({n})" for deck, v in r.items() if deck != "magic"
                    for rule, n in sorted(v.items())]
        if self.lvs is not None and not self.lvs["ok"]:
            out.append(f"LVS: {self.lvs['summary']}")
        out += [f"pins, kit deck: {cat} ({n})" for cat, n in sorted((self.pin_deck or {}).items())]
        out += [f"pins: {f}" for f in self.pin_faults or []]
        return out

    @property
    def ok(self):
        return not self.faults()


def flagged(drc_result, deck, rule):
    """Whether `deck` ('magic', 'mr', 'lydrc' or 'etv') names `rule` in one DRC result."""
    if deck == "magic":
        return any(f"({rule}) @ " in w for w in drc_result["magic"])
    return drc_result[deck].get(rule, 0) > 0


def missed(drc_result, named):
    """Of `named` [(deck, rule)] (a rule table row's source), the decks that flag none of the rules
    named for them: [(deck, [rules])]."""
    by_deck = {}
    for deck, rule in named:
        by_deck.setdefault(deck, []).append(rule)
    return [(d, rs) for d, rs in by_deck.items() if not any(flagged(drc_result, d, r) for r in rs)]


def default_out(full):
    return ROOT / "build" / "check" / full


def check(gds_path, cell, out=None, parts=PARTS):
    """Check cell `cell` ('inv_1' or its full name) of the GDS file `gds_path`; only `parts`."""
    assert set(parts) <= set(PARTS), parts
    R, T = rules.default(), template.default()
    name, drive = cells.parse_cell(cell)          # an unknown library cell: InputError
    full = cells.cell_name(name, drive)
    src = gds.read_cell(gds_path, full, R, T)     # no file, no such cell, no boundary: InputError
    gds_path = pathlib.Path(gds_path).resolve()
    _kit_ready(parts)                             # NoKit before anything is written
    out = out or default_out(full)
    out.mkdir(parents=True, exist_ok=True)
    (out / "result.json").unlink(missing_ok=True)
    res = Result(cell=full, gds=str(gds_path))
    if "drc" in parts or "abutment" in parts:
        ds = [src if d.name == full else d for d in gds.drawings(R=R, T=T)]
        if "drc" in parts:
            res.drc["between_taps"] = signoff.drc_placement(
                arrays.between_taps(full), ds, f"{full}_between_taps", out / "drc_between_taps")
        if "abutment" in parts:
            res.drc["abutment"] = signoff.drc_placement(
                arrays.abutment_rows([d.name for d in ds], beside=full, widths={d.name: d.width for d in ds}), ds,
                f"{full}_abutment",
                out / "drc_abutment")
    if "lvs" in parts:
        ok, summary = lvs_cell(gds_path, full, out / "lvs", T)
        res.lvs = dict(ok=ok, summary=summary)
    if "pins" in parts:
        res.pin_deck = pins.kit_deck(gds_path, full, out / "pins")
        res.pin_faults = pins.faults(src.source)
    write_text(out / "result.json", json.dumps(dict(dataclasses.asdict(res), faults=res.faults()), indent=1))
    return res


def lvs_cell(gds_path, full, work, T, sizing=None):
    """(ok, summary) of cell `full` of a GDS file: netgen against the CDL (of candidate `sizing` for a
    cell drawn from candidate sizings, default the drive's own), or for a cell without devices the tie
    check on a copy with its wells labelled; for either, the CDL's .subckt line must list the ports in
    the library's pin order (etv/ports.py). The kit is looked for first (a missing kit says nokit
    before a missing file)."""
    kit.magicrc()
    name, drive = cells.parse_cell(full)
    spec = cells.load_spec(name)
    text = cdl.netlist(name, drive, T, sizing)
    if "ties" in spec:
        ok, summary = lvs.tie_check(gds.read_cell(gds_path, full, T=T), spec["ties"], work, T)
    else:
        layout = magic.extract(gds_path, full, work, "lvs")
        ok, summary = lvs.compare(layout, write_text(work / f"{full}.cdl.spice", text), full, work)
    fault = lvs.port_order_fault(text, full, ports.order(spec))
    return (False, f"{fault}; {summary}") if fault else (ok, summary)


def _kit_ready(parts):
    kit.pdk_root()
    if {"drc", "abutment"} & set(parts):
        kit.magicrc()
        kit.path("libs.tech/klayout/drc/sky130A_mr.drc")
        kit.path("libs.tech/klayout/drc/sky130A.lydrc")
        kit.tool("magic")
        kit.tool("klayout")
    if "lvs" in parts:
        kit.magicrc()
        kit.netgen_setup()
        kit.tool("magic")
        kit.tool("netgen")
    if "pins" in parts:
        kit.path(pins.KIT_DECK)
        kit.tool("klayout")

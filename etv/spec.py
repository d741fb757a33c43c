"""The library's specification (spec/etv130_hv.toml): what the library must hold and meet. Read once,
checked whole: a missing or garbled file, an item without a check or with a check it does not know
(CHECKS), an unknown kind or an ill-formed field is an InputError naming the file and the item."""
import functools
import re

from . import ROOT, InputError, read_toml

PATH = ROOT / "spec" / "etv130_hv.toml"

KINDS = ("physical", "tie", "row", "up_shifter", "down_shifter", "isolation", "enable_shifter", "flop")
RELEASES = ("first", "next")
VIEWS = ("gds", "cdl", "lef", "verilog", "liberty", "datasheet")
# [limits]: each key and its fields (None: one number)
LIMITS = {"soa_V": ("lv", "hv"),
          "resim": ("delay_rel", "delay_floor_ps", "power_rel", "power_floor_fJ", "capacitance_rel", "leakage_rel",
                    "max_capacitance_rel"),
          "view_compare": ("rel", "delay_floor_ps"),
          "opensta_run_s": None,
          "opensta_leakage_rel": None,
          "extraction_cap_rel": None,
          "vddl_range_delay_rel": None,
          "tap_reach_um": None}
# the sections the product reads (the specification's other sections are the test suite's: tests/
# reads and checks them)
SECTIONS = ("library", "cells", "views", "blocks", "proofs", "input_drive", "targets", "limits", "listed_misses")

# The checks an item may name: {name: (the items it may serve, the run that makes it, what it is)}.
# A proof check that no step runs yet has run None: UNMET.md lists it as not built.
CHECKS = {
    "cell": (("cell",), "make lib", "drawn by the generator (cells/<name>/cell.toml drives), its views in lib/"),
    "block": (("block",), "make block", "blocks/<name>/ placed, routed and signed off"),
    "shiftbench.delay": (("proof",), "make shiftbench", "both output edges at each bench condition"),
    "shiftbench.static": (("proof",), "make shiftbench", "static current, input held high and held low"),
    "shiftbench.min_vddl": (("proof",), "make shiftbench", "the lowest VDDL that still flips"),
    "liberty.input_cap": (("proof",), "make liberty", "the input capacitance in each corner's Liberty"),
    "weakest_driver": (("proof",), None, "each input behind the weakest driver, and OpenSTA's path delay"),
    "logical_effort": (("proof",), None, "logical effort g and parasitic delay p per input"),
    "size_sweep": (("proof",), "make candidates", "the size sweep with the Elmore estimate beside"),
    "kitbench": (("proof", "target"), "make kitbench", "beside the kit's hvl cell on our bench"),
    "shiftbench": (("target",), "make shiftbench", "the shifter bench's figures"),
}


def load(path=None):
    """The specification (default PATH), checked (see check); read once."""
    return _load(path or PATH)


@functools.cache
def _load(path):
    _, data = read_toml(path, "the library's specification")
    check(data, path)
    return data


def check_names(path, item, entry, allowed, checks=None, several=False):
    """InputError naming `path` and `item` unless `entry` names a known check (of `checks`, default
    CHECKS) that serves one of the roles `allowed`; `several`: it may name a list of checks, each of
    which must hold."""
    checks = CHECKS if checks is None else checks
    named = entry.get("check") if isinstance(entry, dict) else None
    if isinstance(named, list) and several:
        named = named or None
    else:
        named = [named] if named else None
    if not named:
        raise InputError(f"{path}: [{item}] names no check")
    for c in named:
        if c not in checks:
            raise InputError(f"{path}: [{item}] names the unknown check '{c}' (known: {', '.join(sorted(checks))})")
        if not set(checks[c][0]) & set(allowed):
            raise InputError(f"{path}: [{item}] check '{c}' serves {', '.join(checks[c][0])}, not {', '.join(allowed)}")


def check(data, path):
    """InputError naming `path` and the item at the first flaw of the specification `data` (the sections
    the product reads, SECTIONS)."""
    missing = [s for s in SECTIONS if s not in data]
    if missing:
        raise InputError(f"{path}: no [{missing[0]}] section")

    def fail(item, what):
        raise InputError(f"{path}: [{item}] {what}")

    lib = data["library"]
    rng = lib.get("vddl_range")
    if not (isinstance(rng, list) and len(rng) == 2 and all(isinstance(v, (int, float)) for v in rng)
            and 0 < rng[0] < rng[1]):
        fail("library", f"vddl_range must be [low, high] V with 0 < low < high, not {rng!r}")
    if not (isinstance(lib.get("liberty_corners"), list) and lib["liberty_corners"]):
        fail("library", "liberty_corners must be a list of corner names")
    for name, c in data["cells"].items():
        item = f"cells.{name}"
        check_names(path, item, c, ("cell",))
        if c.get("kind") not in KINDS:
            fail(item, f"kind '{c.get('kind')}' is not one of {', '.join(KINDS)}")
        if c.get("release") not in RELEASES:
            fail(item, f"release '{c.get('release')}' is not one of {', '.join(RELEASES)}")
        drives = c.get("drives")
        if not (isinstance(drives, list) and drives and all(isinstance(k, int) and k > 0 for k in drives)):
            fail(item, f"drives must be a list of positive integers, not {drives!r}")
        for k in c.get("waived", {}):
            if not k.isdigit() or int(k) not in drives:
                fail(item, f"waived drive {k} is not one of its drives")
            if not str(c["waived"][k]).strip():
                fail(item, f"waived drive {k} gives no reason")
    for kind, views in data["views"].items():
        if kind not in KINDS:
            fail(f"views.{kind}", "is not a kind")
        bad = [v for v in views if v not in VIEWS]
        if bad:
            fail(f"views.{kind}", f"view '{bad[0]}' is not one of {', '.join(VIEWS)}")
    for kind in {c["kind"] for c in data["cells"].values()} - set(data["views"]):
        fail(f"views", f"no views for kind '{kind}'")
    for name, b in data["blocks"].items():
        check_names(path, f"blocks.{name}", b, ("block",))
    for name, p in data["proofs"].items():
        check_names(path, f"proofs.{name}", p, ("proof",))
        bad = [k for k in p.get("kinds", []) if k not in KINDS]
        if not p.get("kinds") or bad:
            fail(f"proofs.{name}", f"kinds must name kinds of cells, not {p.get('kinds')!r}")
    if not isinstance(data["input_drive"].get("vpwr"), str):
        fail("input_drive", "names no driver for vpwr")
    low = data["input_drive"].get("vddl")
    if not isinstance(low, dict) or not all(isinstance(low.get(k), str) for k in ("cell", "output", "toggled")) \
            or not isinstance(low.get("held"), dict) or not all(v in ("VDDL", "VGND") for v in low["held"].values()):
        fail("input_drive.vddl", "must name the driver's cell, output and toggled input, and each held input "
             "on VDDL or VGND")
    for name, t in data["targets"].items():
        item = f"targets.{name}"
        check_names(path, item, t, ("target",))
        if name not in KINDS and not re.fullmatch(r"\w+_\d+", name):
            fail(item, "is neither a kind nor a cell name_drive")
    lim = data["limits"]
    positive = lambda v: isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0
    for key, fields in LIMITS.items():
        v = lim.get(key)
        if fields is None:
            if not positive(v):
                fail("limits", f"{key} must be a positive number, not {v!r}")
        elif not (isinstance(v, dict) and set(v) == set(fields) and all(positive(x) for x in v.values())):
            fail("limits", f"{key} must be {{{', '.join(fields)}}}, each positive, not {v!r}")
    for test, reason in data["listed_misses"].items():
        if "::" not in test or not str(reason).strip():
            fail(f"listed_misses", f"'{test}' must be a pytest node id (file::test) with a reason")


def vddl_range(data=None):
    """[low, high] V: the VDDL range the library states."""
    return [float(v) for v in (data or load())["library"]["vddl_range"]]


def targets_of(full, kind, data=None):
    """The targets of cell `full` (name_drive, or the library's full name): its kind's, then its own
    over them."""
    from . import LIB
    t = (data or load())["targets"]
    short = full.removeprefix(LIB + "__")
    out = {k: v for k, v in t.get(kind, {}).items() if k != "check"}
    out.update({k: v for k, v in t.get(short, {}).items() if k != "check"})
    return out


def kind_of(name, data=None):
    """The kind of cell `name` (short name), or None when the specification does not list it."""
    c = (data or load())["cells"].get(name)
    return c["kind"] if c else None


def limit(key, data=None):
    """One entry of the specification's [limits]."""
    return (data or load())["limits"][key]

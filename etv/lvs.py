"""LVS: netgen (the kit's sky130A_setup.tcl) between Magic's extraction and our CDL."""
from . import kit
from .magic import TCL
from .run import run


def compare(layout_spice, schematic_spice, cell, workdir):
    """(ok, summary). ok only when netgen says the circuits match uniquely AND no property errors:
    netgen can print the first and then the second."""
    out = workdir / "lvs.report"
    if out.exists():
        out.unlink()
    text = run([kit.tool("netgen"), "-batch", "source", str(TCL / "lvs.tcl")], workdir, "netgen.log",
               env={"ETV_LAYOUT": str(layout_spice), "ETV_SCHEM": str(schematic_spice), "ETV_CELL": cell,
                    "ETV_SETUP": str(kit.netgen_setup()), "ETV_OUT": str(out)})
    report = out.read_text() if out.exists() else ""
    return verdict(text + report)


def verdict(text):
    """(ok, summary) from netgen's output: ok only when netgen says the circuits match uniquely, with
    no property errors (netgen can print both), no mismatch and no netgen error (e.g. an instance pin
    its cell lacks)."""
    matched = "Circuits match uniquely." in text
    prop_err = "Property errors were found" in text
    mismatch = ("Netlists do not match" in text or "Circuits match with" in text or "NOT match" in text
                or "do not match" in text or "failed pin matching" in text)
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    ok = matched and not prop_err and not mismatch and not errors
    summary = ("match" if ok else "property errors" if matched and prop_err
               else f"netgen errors: {errors[0]}" if matched and errors else "mismatch")
    return ok, summary


def tie_groups(layout_spice, cell, groups):
    """A cell without devices (a tap): Magic names each extracted node once, so the cell is right when
    its ports are exactly one name from each group, i.e. each body is tied to its rail and no two
    rails are shorted."""
    from .magic import subckt_ports
    ports = subckt_ports(layout_spice, cell)
    if ports is None:
        return False, "no subcircuit extracted"
    owner = {n: g for g, names in groups.items() for n in names}
    found = [owner.get(p) for p in ports]
    if None in found or sorted(found) != sorted(groups):
        return False, f"mismatch: extracted nodes {ports}, expected one of each of {list(groups.values())}"
    return True, "match"


def tie_check(d, ties, work, T):
    """A cell without devices: label its wells on a copy (a tap has no body pins of its own), extract,
    and check that Magic's nodes are exactly the groups in `ties`."""
    from . import cells, gds, magic
    if not any(p["name"] == "VPB" for p in d.pins):
        cells.body_pins(d, T)
    path = gds.write([d], work / f"{d.name}_labelled.gds")
    return tie_groups(magic.extract(path, d.name, work, "lvs"), d.name, ties)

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
    both = text + report
    matched = "Circuits match uniquely." in both
    prop_err = "Property errors were found" in both
    mismatch = "Netlists do not match" in both or "Circuits match with" in both or "NOT match" in both
    ok = matched and not prop_err and not mismatch
    summary = ("match" if ok else
               "property errors" if matched and prop_err else "mismatch")
    return ok, summary


def ties(layout_spice, cell, groups):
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

"""Deliberate test fault: a CDL text of a library cell changed, for the schematic side of LVS.

cross_gates_swapped: lsup_cross_1's CDL with the cross-coupled pair's gates swapped (MP1's gate on N1,
MP2's on N2: each pMOS tied as a diode to its own drain). LVS of the library's drawing against it must
fail. The fault is on the schematic side (the drawing cannot take it: each gate's poly reaches its
node's contact by a path of its own)."""
import re

from etv import cdl, template

CELL, DRIVE = "lsup_cross", 1


def cross_gates_swapped(T=None):
    """The CDL text of lsup_cross_1 with MP1's and MP2's gates swapped."""
    text = cdl.netlist(CELL, DRIVE, T or template.default())
    out = re.sub(r"^(XMP1 N1) N2 ", r"\1 N1 ", text, flags=re.M)
    out = re.sub(r"^(XMP2 N2) N1 ", r"\1 N2 ", out, flags=re.M)
    assert out.count("XMP1 N1 N1 ") == 1 and out.count("XMP2 N2 N2 ") == 1, out
    return out


def lvs_against(gds_path, cell, schematic, work):
    """(ok, summary) of LVS of `cell` of a GDS file against the CDL text `schematic`."""
    from etv import lvs, magic
    from etv.run import write_text
    layout = magic.extract(gds_path, cell, work, "lvs")
    schem = write_text(work / f"{cell}.cdl.spice", schematic)
    return lvs.compare(layout, schem, cell, work)

"""Tier 'cell': every cell DRC clean between tap cells and in the abutment array, LVS clean,
LEF equal to the committed one and on its GDS pins. The deliberate faults run in test_3_faults.py."""
import pytest

from etv import cells, flow, lvs, rules, template, views
from tests.faults import lvs_cases

CELLS = [cells.cell_name(n, k) for n, k in cells.all_cells()]


@pytest.mark.parametrize("cell", CELLS + ["abutment"])
def test_drc_zero(library_drc, cell):
    r = library_drc[cell]
    assert set(r) == {"magic", "mr", "lydrc", "etv"}
    assert flow.drc_total(r) == 0, r


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(library_lvs, cell):
    ok, summary = library_lvs[cell]
    assert ok, f"{cell}: {summary}"


def one_grid_more(what):
    """'W=<nm>nm' / 'L=<nm>nm': inv_1's nMOS width (the template's ndiff band) or gate length, + 5 nm."""
    nd = template.load().band("ndiff")
    nm = nd[1] - nd[0] if what == "W" else cells.load_spec("inv")["devices"]["l"]
    return f"{what}={nm + rules.load().grid}nm"


@pytest.mark.parametrize("make,what", [("ndiff_one_grid_wider", "W"), ("gate_one_grid_longer", "L")])
def test_lvs_exact_on_sizes(gds_lib, tmp_path, make, what):
    """inv_1 one grid step (5 nm) off in W or L: netgen alone (1 % tolerance) passes it, lvs.compare
    does not, and says which device differs."""
    size = one_grid_more(what)
    d = getattr(lvs_cases, make)()
    res = lvs_cases.check_copy(d, tmp_path, ["lvs"])
    assert not res.lvs["ok"] and size in res.lvs["summary"], res.lvs
    work = tmp_path / "check" / "lvs"
    layout, schem = work / f"{d.name}.lvs.spice", work / f"{d.name}.cdl.spice"
    assert lvs.verdict(lvs.netgen(layout, schem, d.name, tmp_path)) == (True, "match")


CDL = """.subckt c A Y VPWR VGND VPB VNB
XMN Y A VGND VNB nfet W=0.85 L=0.5 m=2
XMP Y A VPWR VPB pfet W=1.69 L=0.5 m=2
.ends c
"""


@pytest.mark.parametrize("layout,faults", [
    # Magic writes fingers as separate devices, source and drain either way round, nm exact
    ("X0 Y A VGND VNB nfet w=0.85 l=0.5\nX1 VGND A Y VNB nfet w=0.850 l=0.50\n"
     "X2 Y A VPWR VPB pfet w=1.69 l=0.5\nX3 VPWR A Y VPB pfet w=1.69 l=0.5", 0),
    ("X0 Y A VGND VNB nfet w=0.85 l=0.5 m=2\nX2 Y A VPWR VPB pfet w=1.69 l=0.5 m=2", 0),
    ("X0 Y A VGND VNB nfet w=0.855 l=0.5 m=2\nX2 Y A VPWR VPB pfet w=1.69 l=0.5 m=2", 2),
    ("X0 Y A VGND VNB nfet w=0.85 l=0.505 m=2\nX2 Y A VPWR VPB pfet w=1.69 l=0.5 m=2", 2),
    ("X0 Y A VGND VNB nfet w=0.85 l=0.5 m=1\nX2 Y A VPWR VPB pfet w=1.69 l=0.5 m=2", 1),
    ("X0 Y A VGND VNB nfet w=0.85 l=0.5 m=2\nX2 Y A VPWR VPB nfet w=1.69 l=0.5 m=2", 2),
    ("X0 Y A VGND VNB nfet w=0.85 l=0.5 m=2\nX2 Y A VPWR VNB pfet w=1.69 l=0.5 m=2", 2),
    ("X0 Y A VGND VNB nfet w=0.85u l=0.5 m=2\nX2 Y A VPWR VPB pfet w=1.69 l=0.5 m=2", 2),
])
def test_size_faults(layout, faults):
    text = f".subckt c VGND VPWR VPB VNB A Y\n{layout}\n.ends\n"
    assert len(lvs.size_faults(text, CDL, "c")) == faults


def test_lef_committed_equals_regenerated(gds_lib):
    regenerated = flow.step_lef().read_text()
    committed = (flow.VIEWS / "etv130_hv.lef").read_text()
    assert views.text_diff(committed, regenerated, "lib/etv130_hv.lef") == []


def test_lef_pins_on_gds_pins(gds_lib):
    lef = (flow.VIEWS / "etv130_hv.lef").read_text()
    assert views.lef_pins_on_gds(lef, gds_lib) == []
    # every logic pin of every cell is in the LEF
    pins = views.parse_lef_pins(lef)
    for c in CELLS:
        spec = cells.load_spec(cells.parse_cell(c)[0])
        assert set(spec["pins"]) | set(spec["supplies"]) <= set(pins[c]), c

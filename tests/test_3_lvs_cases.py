"""Tier 'cell', the LVS cases netgen's tolerance and pin matching let through (tests/faults/lvs_cases.py):
on every cell with devices, one device's W and, separately, L grown by the first grid step beyond the
kit's netgen tolerance fail netgen's own verdict; one grid step less passes netgen and fails our exact
size check. On every cell, two ports swapped in the CDL's .subckt line fail the LVS step (netgen
matches pins by name: the port order is ours to hold). And the library's views list every cell's pins
in one order."""
import re

import pytest

from etv import cdl, cells, flow, lvs, magic, ports, verilog, views
from tests.faults import lvs_cases

CELLS = [cells.cell_name(n, k) for n, k in cells.all_cells()]
WITH_DEVICES = [c for c in CELLS if cells.load_spec(cells.parse_cell(c)[0]).get("devices")]


def netgen_alone(case, work):
    """(netgen's own verdict, our size faults) of a GDS copy against the cell's CDL."""
    full = cells.cell_name(*cells.parse_cell(case.cell))
    work.mkdir(parents=True, exist_ok=True)
    layout = magic.extract(case.gds, full, work, "lvs")
    schem = work / f"{full}.cdl.spice"
    schem.write_text(lvs_cases.cdl_text(case.cell))
    return (lvs.verdict(lvs.netgen(layout, schem, full, work)),
            lvs.size_faults(layout.read_text(), schem.read_text(), full))


def test_every_cell_with_devices_is_faulted():
    assert set(WITH_DEVICES) >= {cells.cell_name("inv", 1), cells.cell_name("lsup_pass", 1)}
    assert set(CELLS) - set(WITH_DEVICES) >= {cells.cell_name("tap", 1)}


@pytest.mark.parametrize("what", ["W", "L"])
@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_wl_past_tolerance_fails_netgen(gds_lib, tmp_path, cell, what):
    """The first grid step past the kit's tolerance: netgen's verdict alone says no match, and the
    extracted device is the grown one."""
    case = lvs_cases.wl_past_tolerance(cell, what, tmp_path, gds_lib)
    (ok, summary), faults = netgen_alone(case, tmp_path / "lvs")
    assert not ok, f"{case.describe()}: netgen says {summary}"
    assert any(f"{what}={case.grown}nm" in f for f in faults), (case.describe(), faults)


@pytest.mark.parametrize("what", ["W", "L"])
@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_wl_inside_tolerance_passes_netgen_fails_ours(gds_lib, tmp_path, cell, what):
    """One grid step short of it: netgen matches, the LVS step does not, and names the grown size."""
    case = lvs_cases.wl_inside_tolerance(cell, what, tmp_path, gds_lib)
    assert 0 < case.step < lvs_cases.past_step(case.device, case.size, what)
    verdict, _ = netgen_alone(case, tmp_path / "netgen")
    assert verdict == (True, "match"), case.describe()
    ok, summary = flow.step_lvs(cell, build=tmp_path / "build", gds_path=case.gds)
    assert not ok and f"{what}={case.grown}nm" in summary, (case.describe(), summary)


@pytest.mark.parametrize("what", ["W", "L"])
def test_one_grid_step_caught_by_exact_sizes(gds_lib, tmp_path, what):
    """inv_1 one grid step (5 nm) off in W or L: netgen alone passes it, the LVS step does not."""
    case = lvs_cases.one_grid("inv_1", what, tmp_path, gds_lib)
    assert case.step == 5
    verdict, _ = netgen_alone(case, tmp_path / "netgen")
    assert verdict == (True, "match"), case.describe()
    ok, summary = flow.step_lvs("inv_1", build=tmp_path / "build", gds_path=case.gds)
    assert not ok and f"{what}={case.grown}nm" in summary, (case.describe(), summary)


def test_netgen_compares_the_combined_width(gds_lib, tmp_path):
    """inv_2's pMOS is two fingers of 1690 nm: its netgen W is their sum, 3380 nm, so the step past 1 %
    is 35 nm (2.1 % of one finger) and the one inside is 30 nm (1.8 % of one finger)."""
    past = lvs_cases.wl_past_tolerance("inv_2", "W", tmp_path / "past", gds_lib)
    inside = lvs_cases.wl_inside_tolerance("inv_2", "W", tmp_path / "inside", gds_lib)
    assert (past.device.w, past.device.m, past.size, past.step, inside.step) == (1690, 2, 3380, 35, 30)
    assert netgen_alone(past, tmp_path / "past" / "lvs")[0][0] is False
    assert netgen_alone(inside, tmp_path / "inside" / "lvs")[0] == (True, "match")


@pytest.mark.parametrize("cell", CELLS)
def test_ports_swapped_fails_lvs(gds_lib, tmp_path, monkeypatch, cell):
    """Two ports of the CDL's .subckt line swapped, body unchanged: the LVS step fails and its summary
    names the cell and both orders; the CDL as it is passes."""
    name, drive = cells.parse_cell(cell)
    spec = cells.load_spec(name)
    own = cdl.netlist(name, drive, flow.ctx()[1])
    swapped = lvs_cases.ports_swapped(own, cell)
    changed = [(a, b) for a, b in zip(own.splitlines(), swapped.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][0].startswith(".subckt"), changed
    expected = ports.order(spec)
    assert lvs.subckt_lines(own, cell)[0] == expected
    ok, summary = flow.step_lvs(cell, build=tmp_path / "own")
    assert (ok, summary) == (True, "match")
    monkeypatch.setattr(cdl, "netlist", lambda *a, **k: swapped)
    ok, summary = flow.step_lvs(cell, build=tmp_path / "swapped")
    got = changed[0][1].split()[2:]
    assert not ok and summary.startswith(f"port order: {cell}'s") and " ".join(got) in summary \
        and " ".join(expected) in summary and "\n" not in summary, summary


# --- one pin order in every view ---------------------------------------------------------------

def verilog_ports(text, full):
    """The ports of module `full` in the Verilog header, with USE_POWER_PINS defined."""
    m = re.search(rf"^module {re.escape(full)} \((.*?)\);", text, re.M | re.S)
    assert m, f"no module {full}"
    header = re.sub(r"`\w+( \w+)?", "", m[1])
    return [p for p in re.split(r"[\s,]+", header) if p]


@pytest.mark.parametrize("cell", CELLS)
def test_views_list_the_library_pin_order(cell):
    """The committed Verilog module, LEF macro and CDL .subckt line, and the regenerated CDL, list the
    cell's pins in the library's order."""
    spec = cells.load_spec(cells.parse_cell(cell)[0])
    expected = ports.order(spec)
    assert set(expected) == set(spec["pins"]) | set(spec["supplies"])
    lib = flow.VIEWS
    assert verilog_ports(verilog.committed_path().read_text(), cell) == expected
    assert list(views.parse_lef_pins((lib / "etv130_hv.lef").read_text())[cell]) == expected
    assert lvs.subckt_lines((lib / "etv130_hv.cdl").read_text(), cell)[0] == expected
    assert lvs.subckt_lines(flow.cdl_text(), cell)[0] == expected


def test_port_order_fault():
    good = ".subckt c Y A VPWR VGND\nX0 Y A VGND VGND nfet W=1 L=0.5\n.ends c\n"
    assert lvs.port_order_fault(good, "c", ["Y", "A", "VPWR", "VGND"]) is None
    fault = lvs.port_order_fault(good, "c", ["A", "Y", "VPWR", "VGND"])
    assert fault == "port order: c's CDL .subckt lists Y A VPWR VGND, the library's pin order is A Y VPWR VGND"
    assert lvs.port_order_fault(good, "d", ["Y"]) == "port order: no .subckt d in the CDL"
    assert lvs.port_order_fault(good.replace("VGND\n", "VGND VNB\n", 1), "c", ["Y", "A", "VPWR", "VGND"])


# --- our exact size check alone (moved from tests/test_3_cell.py) ---------------------------------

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

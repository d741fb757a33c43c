"""The level shifter on the kit's tools: the invariants on Magic's extraction of the drawn cell, and
LVS of a candidate's drawing. The shifters' deliberate faults run in test_3_faults.py."""
import pytest

from etv import cells, magic, rules, template, vddl

R, T = rules.default(), template.default()
SHIFTERS = [cells.cell_name(n, k) for n, k in cells.all_cells() if cells.is_level_shifter(cells.load_spec(n))]


@pytest.mark.parametrize("full", SHIFTERS)
def test_extracted_devices(gds_lib, full, tmp_path):
    """No pMOS on VDDL and every device thick-oxide at L >= gate.length in Magic's extraction; VDDL a
    port of its own."""
    spice = magic.extract(gds_lib, full, tmp_path, "lvs")
    text = spice.read_text()
    assert vddl.pmos_faults(text, full) == []
    assert vddl.device_faults(text, full, R) == []
    assert {"VDDL", "VPWR", "VGND", "A", "X"} <= set(magic.subckt_ports(spice, full))


def test_lvs_of_a_candidate(pdk, tmp_path, monkeypatch):
    """A candidate's drawing against its own CDL matches; against a candidate 5 nm narrower in one
    device it does not (the size step checks each candidate this way)."""
    from etv import check, gds
    spec = cells.load_spec("lsup_pass")
    name, size = cells.sizing_of(spec, 1)
    table = dict(cells.load_candidates(spec), narrower=dict(size, rn=dict(size["rn"], w=size["rn"]["w"] - R.grid)))
    monkeypatch.setattr(cells, "load_candidates", lambda s: table)
    d = cells.draw("lsup_pass", 1, R, T, sizing=name)
    path = gds.write([d], tmp_path / "cand.gds")
    assert check.lvs_cell(path, d.name, tmp_path / "own", T, sizing=name) == (True, "match")
    ok, summary = check.lvs_cell(path, d.name, tmp_path / "other", T, sizing="narrower")
    assert not ok and "W=845nm" in summary, summary

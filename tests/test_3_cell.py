"""Tier 'cell': every cell DRC clean between tap cells and in the abutment array, LVS clean,
LEF equal to the committed one and on its GDS pins. The deliberate faults run in test_3_faults.py, the
LVS cases of sizes and port order in test_3_lvs_cases.py."""
import pytest

from etv import cells, flow, views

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

"""The committed survey of the kit's 1.8 V cells as drivers (rules/driver-report.md, make drivers)
against a simulation made again here: at every Liberty corner, the specification's weakest driver,
the report's next two rows and the hd inv_1, each cell's weakest pull-down state, what it sinks and
what its toggled flip sources, within drivers.TOLERANCE of the report. An error of 2x, a swapped
state or a sink taken for a source is caught."""
import pytest

from etv import drivers

REPORT, _ = drivers.parse(drivers.REPORT.read_text())
CHECKED = sorted({c for rows in REPORT.values() for c, _ in rows[:3]}
                 | {drivers.spec_driver()["cell"], "sky130_fd_sc_hd__inv_1"})


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    res, lib, _ = drivers.survey(CHECKED, build=tmp_path_factory.mktemp("drivers"), jobs=2)
    return res


@pytest.mark.parametrize("corner", list(REPORT))
def test_report_figures_simulated_again(simulated, corner):
    rows = dict(REPORT[corner])
    for cell in CHECKED:
        want, got = rows[cell], simulated[corner][cell]
        assert got is not None, f"{corner} {cell}: no pull-down state simulated"
        assert (got["vector"], got["output"], got["toggled"]) == (want["vector"], want["output"], want["toggled"]), cell
        assert got["sinks_uA"] == pytest.approx(want["sinks_uA"], rel=drivers.TOLERANCE), cell
        if want["sources_uA"] is not None:
            assert got["sources_uA"] == pytest.approx(want["sources_uA"], rel=drivers.TOLERANCE), cell

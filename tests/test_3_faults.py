"""Tier 'cell': the deliberate faults of tests/faults/ on the cells, each copy made and checked once a
session (two runs at a time), each caught by the check named for it; the undamaged cell through each
same path passes (the library's own sign-off where it is the same run: DRC between taps, LVS, pins).
A copy of the product whose npc_around draws nothing draws the npc_removed copies of every cell."""
import concurrent.futures as cf
import json
import time

import pytest

from etv import cells, check, flow, gds, kdrc, template, vddl
from tests.faults import generator, layout, netlist, sizing

T = template.default()
CASES = [(f, c, chk) for f, c in layout.cases() for chk in layout.checks_of(f)]
# the faults made of a copy of the cell data or of a CDL text: (fault, cell, check)
OTHER = [("ratio_inverted", cells.cell_name(sizing.CELL, sizing.DRIVE), "function"),
         ("cross_gates_swapped", cells.cell_name(netlist.CELL, netlist.DRIVE), "lvs")]
# the undamaged runs no library sign-off makes: (check, cell)
UNDAMAGED = [("function", cells.cell_name(sizing.CELL, sizing.DRIVE))] + sorted(
    {("soa", c) for f, c, chk in CASES if chk == "soa"})


def _run(fn, *args):
    """(result, None) or (None, the error): a check that cannot run fails its test, never passes."""
    try:
        return fn(*args), None
    except Exception as e:       # noqa: BLE001 -- reported by the test that reads it
        return None, f"{type(e).__name__}: {e}"


@pytest.fixture(scope="session")
def faults(gds_lib, tmp_path_factory):
    """{(fault, cell, check): ((caught, detail), error)}, {(check, cell): (result, error)} of the
    undamaged runs, the ratio-inverted copy's cell data and GDS, and the wall time (s)."""
    work = tmp_path_factory.mktemp("faults")
    start = time.monotonic()
    cells_dir, inverted = sizing.ratio_inverted(work / "ratio_inverted")   # before any run reads cells/
    made = {(f, c): layout.FAULTS[f](c, work / layout.short(c)) for f, c in layout.cases()}
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        jobs = {(f, c, chk): ex.submit(_run, layout.check_of(chk, f), made[(f, c)], c, work / layout.short(c) / f / chk)
                for f, c, chk in CASES}
        fn, cell, _ = OTHER[0]
        jobs[OTHER[0]] = ex.submit(_run, layout.check_function, inverted, cell, work / fn / "function")
        fn, cell, _ = OTHER[1]
        jobs[OTHER[1]] = ex.submit(_run, lambda: (lambda r: (not r[0], f"netgen: {r[1]}"))(netlist.lvs_against(
            gds_lib, cell, netlist.cross_gates_swapped(T), work / fn / "lvs")))
        own = {("function", c): ex.submit(_run, layout.function_faults, gds_lib, c, work / "undamaged" / "function")
               for chk, c in UNDAMAGED if chk == "function"}
        own.update({("soa", c): ex.submit(_run, layout.soa_faults, gds_lib, c, work / "undamaged" / "soa")
                    for chk, c in UNDAMAGED if chk == "soa"})
        results = {k: j.result() for k, j in jobs.items()}
        undamaged = {k: j.result() for k, j in own.items()}
    wall = time.monotonic() - start
    (work / "faults.json").write_text(json.dumps(
        {"wall_s": round(wall, 1), "runs": {" ".join(k): v for k, v in results.items()}}, indent=1, default=str))
    print(f"\nfaults: {len(results)} runs of damaged copies and {len(undamaged)} undamaged in {wall:.0f} s")
    return dict(results=results, undamaged=undamaged, cells_dir=cells_dir, inverted=inverted, wall=wall)


def _id(case):
    return f"{case[0]}-{layout.short(case[1])}-{case[2]}"


@pytest.mark.parametrize("case", CASES + OTHER, ids=_id)
def test_fault_caught(faults, case):
    verdict, error = faults["results"][case]
    assert error is None, f"{_id(case)}: the check did not run: {error}"
    caught, detail = verdict
    assert caught, f"{_id(case)} not caught: {detail}"


def test_every_fault_id_runs():
    """Every fault of the layout table runs on at least one cell; spacing_cut on every library cell."""
    assert {f for f, _ in layout.cases()} == set(layout.FAULTS)
    assert {c for f, c in layout.cases() if f == "spacing_cut"} == set(layout.library_cells())


# --- the undamaged cells through the same paths pass ---------------------------------------------

@pytest.mark.parametrize("cell", sorted({c for f, c, chk in CASES if chk == "drc"}))
def test_undamaged_drc(library_drc, cell):
    assert flow.drc_total(library_drc[cell]) == 0, library_drc[cell]


@pytest.mark.parametrize("cell", sorted({c for f, c, chk in CASES + OTHER if chk == "lvs"}))
def test_undamaged_lvs(library_lvs, cell):
    assert library_lvs[cell] == (True, "match"), library_lvs[cell]


@pytest.mark.parametrize("cell", sorted({c for f, c, chk in CASES if chk == "pins"}))
def test_undamaged_pins(library_pins, cell):
    assert library_pins[cell] == [], library_pins[cell]


@pytest.mark.parametrize("cell", sorted({c for f, c, chk in CASES if chk == "strap"}))
def test_undamaged_strap(gds_lib, cell):
    src = gds.read_cell(gds_lib, cell)       # holds the file's layout while the check reads it
    assert vddl.strap_faults(src.source, cells.load_spec(cells.parse_cell(cell)[0]), T) == []


@pytest.mark.parametrize("run", UNDAMAGED, ids=lambda r: f"{r[0]}-{layout.short(r[1])}")
def test_undamaged_simulated(faults, run):
    """The library cell's own SOA run and function check: no fault."""
    result, error = faults["undamaged"][run]
    assert error is None, f"{run}: the check did not run: {error}"
    assert result == [], result


# --- what each fault is ----------------------------------------------------------------------------

def test_ratio_inverted_is_lvs_clean_against_its_own_cdl(faults, tmp_path):
    """The fault is in the sizing, not the wiring: LVS against the inverted candidate's own CDL (read
    from the same copy of the cell data) matches, so only the function check can catch it."""
    cell = OTHER[0][1]
    with sizing.reading(faults["cells_dir"]):
        assert check.lvs_cell(faults["inverted"], cell, tmp_path, T, sizing=sizing.NAME) == (True, "match")


def test_ratio_inverted_is_inverted():
    """The inverted candidate's pass-to-bleed ratio is below 1, the drawn one above the sweep's
    threshold; the numbers the fault's docstring quotes are these."""
    own = cells.sizing_of(cells.load_spec(sizing.CELL), sizing.DRIVE)[1]
    assert round(sizing.ratio(own), 2) == 9.11 and round(sizing.ratio(sizing.inverted_size()), 2) == 0.25
    assert sizing.ratio(sizing.inverted_size()) < 1 < sizing.ratio(own)


def test_cross_input_thin_soa_names_both_fingers(faults):
    """The input device drawn as the 1.8 V twin: the SOA check names both of its fingers, each past
    3 V between drain and source (N1 swings to VPWR)."""
    (caught, detail), error = faults["results"][("cross_input_thin", cells.cell_name("lsup_cross", 1), "soa")]
    assert error is None, error
    found = detail.split("; ")
    assert len(found) == 2 and all("(sky130_fd_pr__nfet_01v8)" in f for f in found), found
    volts = [float(f.split(" sees ")[1].split()[0]) for f in found]
    assert all(v > 3.0 for v in volts) and all(" d-s " in f or " s-d " in f for f in found), found


@pytest.mark.parametrize("cell", sorted({c for f, c, chk in CASES if f == "pin_cut"}), ids=layout.short)
def test_pin_cut_named_by_our_check(faults, cell):
    """Our pin check names both ways the cut shows: the pin box off its li1 drawing, and the drawing
    under it two nets."""
    (caught, detail), error = faults["results"][("pin_cut", cell, "pins")]
    assert error is None, error
    assert "li1 pin box" in detail and "off li1 drawing" in detail and "2 separate nets" in detail, detail


def test_generator_without_npc_is_caught(gds_lib, tmp_path):
    """A copy of the product whose npc_around draws nothing (tests/faults/generator.py): each cell it
    draws is the library cell with every npc shape removed and nothing else changed, i.e. the damaged
    copy npc_removed whose DRC runs are above; our deck, run on the copy's GDS, puts a licon.15 marker
    on each poly contact of every cell with devices, one each."""
    path = generator.npc_not_drawn(tmp_path)
    with_devices = {c for f, c in layout.cases() if f == "npc_removed"}
    assert with_devices
    for cell in layout.library_cells():
        c = layout.Copy(cell, path)
        assert c.boxes("npc") == [] and c.same_as_library(but=("npc",)), f"{cell}: not the library less its npc"
        assert (cell in with_devices) == bool(layout.Copy(cell).boxes("npc")), cell
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        reports = {c: ex.submit(kdrc.run_report, "etv", path, c, tmp_path / layout.short(c)) for c in sorted(with_devices)}
        for cell, job in reports.items():
            c = layout.Copy(cell, path)
            assert layout.poly_licons(c), cell
            assert layout.unmarked(job.result(), c, "licon.15") == ([], 0), cell

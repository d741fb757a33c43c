"""Tier 'rules' (no kit, seconds): the library's specification (spec/etv130_hv.toml, etv/spec.py) and
the sections of UNMET.md it gives (etv/unmet.py): a missing or garbled file, an item naming no check
or an unknown one, each one clear error naming the file and the item; a built cell taken out of the
build makes its rows appear; the input capacitance target just past and just inside, the greatest
of a pin's capacitances judged whichever it is."""
import copy
import os
import re
import subprocess
import sys

import pytest

from etv import InputError, LIB, ROOT, cells, spec, unmet
from tests import faults

SPEC = spec.load()


def check_all(data, path):
    """The specification checked whole: the product's sections (etv/spec.py) and the test suite's
    [faults] (tests/faults check_spec)."""
    spec.check(data, path)
    faults.check_spec(data, path)


def write(tmp_path, text):
    p = tmp_path / "spec.toml"
    p.write_text(text)
    return p


def test_the_committed_spec_loads():
    faults.check_spec(SPEC, spec.PATH)
    assert spec.vddl_range() == [1.60, 1.98]
    assert {n for n, _ in cells.all_cells()} <= set(SPEC["cells"])


def test_missing_spec_is_one_error(tmp_path):
    with pytest.raises(InputError, match=rf"^{re.escape(str(tmp_path / 'none.toml'))}: the library's specification not found$"):
        spec.load(tmp_path / "none.toml")


def test_garbled_spec_is_one_error(tmp_path):
    p = write(tmp_path, spec.PATH.read_text().replace('[cells.inv]', '[cells.inv', 1))
    with pytest.raises(InputError, match=rf"^{re.escape(str(p))}: "):
        spec.load(p)


@pytest.mark.parametrize("section", spec.SECTIONS + (faults.SECTION,))
def test_a_missing_section_is_one_error(tmp_path, section):
    data = copy.deepcopy(SPEC)
    del data[section]
    with pytest.raises(InputError, match=rf"^x\.toml: no \[{section}\] section$"):
        check_all(data, "x.toml")


ITEMS = [("cells", "inv"), ("blocks", "bus8"), ("proofs", "shifter_delay"), ("faults", "spacing_cut"),
         ("targets", "up_shifter")]


@pytest.mark.parametrize("section,item", ITEMS)
def test_an_item_naming_no_check_is_one_error(section, item):
    data = copy.deepcopy(SPEC)
    del data[section][item]["check"]
    with pytest.raises(InputError, match=rf"^x\.toml: \[{section}\.{item}\] names no check$"):
        check_all(data, "x.toml")


@pytest.mark.parametrize("section,item", ITEMS)
def test_an_item_naming_an_unknown_check_is_one_error(section, item):
    data = copy.deepcopy(SPEC)
    data[section][item]["check"] = "nosuchcheck"
    with pytest.raises(InputError, match=rf"^x\.toml: \[{section}\.{item}\] names the unknown check 'nosuchcheck'"):
        check_all(data, "x.toml")


def test_a_check_of_another_role_is_one_error():
    data = copy.deepcopy(SPEC)
    data["faults"]["spacing_cut"]["check"] = "shiftbench.delay"
    with pytest.raises(InputError, match=r"\[faults\.spacing_cut\] check 'shiftbench.delay' serves proof, not fault"):
        check_all(data, "x.toml")


@pytest.mark.parametrize("edit,words", [
    (lambda d: d["cells"]["inv"].update(kind="gate"), r"\[cells\.inv\] kind 'gate'"),
    (lambda d: d["cells"]["inv"].update(drives=[1, 0]), r"\[cells\.inv\] drives must be"),
    (lambda d: d["cells"]["fill"]["waived"].update({"5": "x"}), r"\[cells\.fill\] waived drive 5"),
    (lambda d: d["cells"]["fill"]["waived"].update({"1": " "}), r"\[cells\.fill\] waived drive 1 gives no reason"),
    (lambda d: d["faults"]["spacing_cut"].update(on="some"), r"\[faults\.spacing_cut\] on must be"),
    (lambda d: d["faults"]["bits_swapped"].update(on="block:bus9"), r"\[faults\.bits_swapped\] on names the block 'bus9'"),
    (lambda d: d["faults"]["spacing_cut"].update(patch="etv/damage.py:x"), r"\[faults\.spacing_cut\] patch must be tests/faults/"),
    (lambda d: d["library"].update(vddl_range=[1.98, 1.6]), r"\[library\] vddl_range"),
    (lambda d: d["limits"].pop("tap_reach_um"), r"\[limits\] tap_reach_um must be a positive number"),
    (lambda d: d["limits"].update(extraction_cap_rel=0), r"\[limits\] extraction_cap_rel must be a positive number"),
    (lambda d: d["limits"].pop("opensta_run_s"), r"\[limits\] opensta_run_s must be a positive number"),
    (lambda d: d["limits"].update(opensta_leakage_rel=0), r"\[limits\] opensta_leakage_rel must be a positive number"),
    (lambda d: d["limits"]["resim"].pop("delay_rel"), r"\[limits\] resim must be \{delay_rel, "),
    (lambda d: d["limits"]["view_compare"].update(rel=-0.01), r"\[limits\] view_compare must be"),
    (lambda d: d["limits"]["soa_V"].update(mv=1.0), r"\[limits\] soa_V must be \{lv, hv\}"),
    (lambda d: d["input_drive"].update(vddl="sky130_fd_sc_hd__inv_1"), r"\[input_drive\.vddl\] must name"),
    (lambda d: d["input_drive"]["vddl"].pop("toggled"), r"\[input_drive\.vddl\] must name"),
    (lambda d: d["input_drive"]["vddl"]["held"].update(B1="VPWR"), r"\[input_drive\.vddl\] must name"),
    (lambda d: d["input_drive"].update(vpwr=1), r"\[input_drive\] names no driver for vpwr"),
    (lambda d: d["listed_misses"].update({"tests/test_x.py": "why"}), r"\[listed_misses\] 'tests/test_x.py'"),
    (lambda d: d["listed_misses"].update({"tests/test_x.py::t": ""}), r"\[listed_misses\] 'tests/test_x.py::t'"),
])
def test_an_ill_formed_item_is_one_error(edit, words):
    data = copy.deepcopy(SPEC)
    edit(data)
    with pytest.raises(InputError, match=r"^x\.toml: " + words):
        check_all(data, "x.toml")


# --- not built -------------------------------------------------------------------------------------

BUILT = cells.all_cells()


def everything_built_views(built):
    names = {cells.cell_name(n, k) for n, k in built}
    return {v: set(names) for v in spec.VIEWS}


def not_built(built=BUILT, views=None, blocks=frozenset({"bus8"}), proofs=lambda *a: None, data=SPEC):
    """UNMET.md's rows of items not built: the product's (etv/unmet.py) and the test suite's damaged
    copies (tests/faults unbuilt), as `make unmet` puts them together."""
    return (unmet.not_built(data, built, views if views is not None else everything_built_views(built), blocks, proofs)
            + faults.unbuilt(data, built, blocks))


def items(rows):
    return {(r[0], r[1]) for r in rows}


def test_a_built_cell_removed_makes_its_rows_appear():
    full = f"{LIB}__inv_2"
    what = "cell (first release): 3.3 V inverter"
    assert (full, what) not in items(not_built())
    rows = not_built([c for c in BUILT if c != ("inv", 2)])
    assert (full, what) in items(rows)


@pytest.mark.parametrize("view", ["cdl", "lef", "verilog", "liberty", "datasheet", "gds"])
def test_a_view_removed_makes_its_row_appear(view):
    views = everything_built_views(BUILT)
    views[view].discard(f"{LIB}__inv_1")
    assert items(not_built(views=views)) - items(not_built()) == {(f"{LIB}__inv_1", f"view {view}")}


def test_a_physical_cell_owes_no_datasheet():
    views = everything_built_views(BUILT)
    views["datasheet"].discard(f"{LIB}__tap_1")
    assert items(not_built(views=views)) == items(not_built())


def test_an_unbuilt_block_and_its_faults_are_rows():
    rows = items(not_built(blocks=set()))
    assert ("block bus8", "block") in rows
    assert {("damaged copy " + f, SPEC["faults"][f]["what"]) for f in
            ("bits_swapped", "vddl_cut", "via_removed", "met2_sliver", "sdc_period_off")} <= rows


def test_a_copy_without_a_patch_is_a_row():
    data = copy.deepcopy(SPEC)
    del data["faults"]["spacing_cut"]["patch"]
    hit = [r for r in not_built(data=data) if r[0] == "damaged copy spacing_cut"]
    assert hit == [("damaged copy spacing_cut", SPEC["faults"]["spacing_cut"]["what"],
                    "no patch in tests/faults yet (check: drc)")]
    assert not [r for r in not_built() if r[0] == "damaged copy spacing_cut"]


def test_a_proof_not_made_is_a_row():
    rows = not_built(proofs=lambda check, full, name: "why" if (check, name) == ("shiftbench.delay", "lsup_cross") else None)
    assert [r for r in rows if r[1].startswith("proof ")] == [(f"{LIB}__lsup_cross_1", "proof shifter_delay", "why")]


def test_a_target_no_run_measures_is_a_row(monkeypatch):
    """Every target of the specification has a run (no row); one whose run is taken away is a row
    on each cell that owes it."""
    assert not [r for r in not_built() if r[1].startswith("target ")]
    monkeypatch.setitem(unmet.TARGET_RUNS, "path_delay_ps", None)
    rows = [r for r in not_built() if r[1].startswith("target ")]
    shifters = sorted(cells.cell_name(n, k) for n, k in BUILT if SPEC["cells"][n]["kind"] == "up_shifter")
    assert sorted(r[0] for r in rows) == shifters and {r[1] for r in rows} == {"target path_delay_ps"}


def test_a_waived_drive_is_skipped_not_unbuilt():
    assert f"{LIB}__fill_1" not in {r[0] for r in not_built()}
    assert [r[:2] for r in unmet.skipped(SPEC)] == [(f"{LIB}__fill_1", "cell (first release): filler, waived")]


def test_listed_misses_are_rows():
    data = copy.deepcopy(SPEC)
    data["listed_misses"] = {"tests/test_b.py::t[x]": "why b", "tests/test_a.py::t": "why a"}
    assert unmet.failing_tests(data) == [("tests/test_a.py::t", "why a"), ("tests/test_b.py::t[x]", "why b")]


# --- input capacitance: the greatest of a pin's capacitances, just past and just inside ------------

def lib_with(caps):
    pin = dict(direction="input", **caps)
    return {"c": {"cells": {"cell": {"pins": {"A": pin, "X": {"direction": "output"}}}}}}


@pytest.mark.parametrize("rise,fall", [(0.004, 0.0051), (0.0051, 0.004)])
def test_input_cap_greatest_judged_both_orders(rise, fall):
    rows = unmet.input_cap_rows(lib_with(dict(capacitance=0.0045, rise_capacitance=rise, fall_capacitance=fall)),
                                {"cell": {"input_cap_fF": 5.0}})
    assert [(r[1], r[3]) for r in rows] == [("c input capacitance of A", "5.10 fF")]


@pytest.mark.parametrize("value,row", [(0.00501, True), (0.005, False), (0.00499, False)])
def test_input_cap_just_past(value, row):
    rows = unmet.input_cap_rows(lib_with(dict(capacitance=value)), {"cell": {"input_cap_fF": 5.0}})
    assert bool(rows) == row


def test_input_cap_none_stated_is_a_row():
    rows = unmet.input_cap_rows(lib_with({}), {"cell": {"input_cap_fF": 5.0}})
    assert [r[3] for r in rows] == ["none stated"]


def test_committed_unmet_has_every_section():
    text = (ROOT / "UNMET.md").read_text()
    for title, _ in unmet.SECTIONS:
        assert re.search(rf"^## {title} \(\d+\)$", text, re.M), title


# --- listed misses run as strict xfail (tests/conftest.py) ------------------------------------------

class Item:
    def __init__(self, nodeid):
        self.nodeid, self.markers = nodeid, []

    def add_marker(self, m):
        self.markers.append(m)


def test_a_listed_miss_is_marked_strict_xfail():
    from conftest import VerdictMiss, mark_listed_misses
    items = [Item("tests/test_a.py::t[1]"), Item("tests/test_a.py::t[2]")]
    mark_listed_misses(items, {"tests/test_a.py::t[2]": "too slow"}, "spec.toml")
    assert items[0].markers == []
    (m,) = items[1].markers
    assert m.name == "xfail" and m.kwargs["strict"] is True and "too slow" in m.kwargs["reason"]
    assert m.kwargs["raises"] is VerdictMiss


def test_a_listed_miss_naming_no_case_is_an_error():
    from conftest import mark_listed_misses
    with pytest.raises(pytest.UsageError, match=r"^spec\.toml: \[listed_misses\] 'tests/test_a\.py::u' names no test case$"):
        mark_listed_misses([Item("tests/test_a.py::t")], {"tests/test_a.py::u": "why"}, "spec.toml")
    mark_listed_misses([Item("tests/test_b.py::t")], {"tests/test_a.py::u": "why"}, "spec.toml")   # its file not run


# A pytest run of its own on these tests, the listed ones marked by the project's mark_listed_misses:
# only a listed test whose verdict fails (VerdictMiss) is the listed miss; one that cannot run (an
# input it cannot read, a tool that crashes, a plain assertion) fails the run, as does one that passes.
LISTED_RUN = {
    "test_verdict_fails": ("verdict(False, 'X never falls')", "XFAIL"),
    "test_bad_input": ("float('hot')", "FAILED"),
    "test_tool_crashes": ("raise RuntimeError('ngspice: crashed')", "FAILED"),
    "test_plain_assertion": ("assert False, 'SOA'", "FAILED"),
    "test_missing_file": ("open('no-such-driver.spice')", "FAILED"),
    "test_passes": ("pass", "FAILED"),
}


def test_only_a_failed_verdict_is_the_listed_miss(tmp_path):
    (tmp_path / "pytest.ini").write_text("[pytest]\naddopts = -p no:cacheprovider\n")
    listed = {f"test_listed.py::{t}": "why" for t in LISTED_RUN}
    (tmp_path / "conftest.py").write_text(
        "import importlib.util, sys\n"
        f"spec = importlib.util.spec_from_file_location('project_conftest', {str(ROOT / 'tests' / 'conftest.py')!r})\n"
        "project = importlib.util.module_from_spec(spec)\n"
        "sys.modules['project_conftest'] = project\n"
        "spec.loader.exec_module(project)\n\n\n"
        "def pytest_collection_modifyitems(config, items):\n"
        f"    project.mark_listed_misses(items, {listed!r}, 'spec.toml')\n")
    (tmp_path / "test_listed.py").write_text(
        "from project_conftest import verdict\n"
        + "".join(f"\n\ndef {t}():\n    {body}\n" for t, (body, _) in LISTED_RUN.items())
        + "\n\ndef test_unlisted_verdict():\n    verdict(False, 'X never falls')\n")
    env = {**os.environ, "PYTHONPATH": str(ROOT), "COLUMNS": "400"}     # the summary's lines in full
    run = subprocess.run([sys.executable, "-m", "pytest", "-rA", "-q"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env=env)
    got = {t: outcome for outcome, t in re.findall(r"^(PASSED|FAILED|XFAIL|XPASS|ERROR|SKIPPED) test_listed\.py::(\w+)",
                                                   run.stdout, re.M)}
    want = {t: w for t, (_, w) in LISTED_RUN.items()} | {"test_unlisted_verdict": "FAILED"}
    assert got == want, run.stdout + run.stderr
    assert run.returncode == 1, run.stdout
    assert re.search(r"^FAILED test_listed\.py::test_bad_input - ValueError: could not convert string to float: 'hot'",
                     run.stdout, re.M), run.stdout


# --- the damaged copies: each patch the specification names is there, and runs on its cells --------

PATCHED = {f: e for f, e in SPEC["faults"].items() if "patch" in e}


@pytest.mark.parametrize("fault", sorted(PATCHED))
def test_every_patch_named_exists(fault):
    """The function the specification names is in its module, and the module's first lines say it is
    a deliberate test fault."""
    import importlib
    path, _, func = PATCHED[fault]["patch"].partition(":")
    module = importlib.import_module(path.removesuffix(".py").replace("/", "."))
    assert callable(getattr(module, func, None)), PATCHED[fault]["patch"]
    assert module.__doc__.startswith("Deliberate test fault"), path


def test_the_layout_runner_takes_the_spec_list():
    """tests/faults/layout.py makes exactly the specification's faults whose patch is in it, each on the
    cells the specification applies it to, checked by the checks it names."""
    from tests.faults import layout
    mine = {f for f, e in PATCHED.items() if e["patch"].startswith("tests/faults/layout.py:")}
    assert set(layout.FAULTS) == mine
    for f in mine:
        assert layout.FAULTS[f].__name__ == PATCHED[f]["patch"].split(":")[1]
        assert {c for g, c in layout.cases() if g == f} == {cells.cell_name(n, k) for n, k in faults.cells_of(PATCHED[f])}
        assert all(callable(layout.check_of(chk, f)) for chk in layout.checks_of(f))
    assert {c for g, c in layout.cases() if g == "spacing_cut"} == {cells.cell_name(n, k) for n, k in BUILT}


@pytest.mark.parametrize("on,want", [
    ("all", BUILT),
    ("devices", [c for c in BUILT if c[0] in ("inv", "lsup_cross", "lsup_pass")]),
    ("contacts", [c for c in BUILT if c[0] in ("inv", "lsup_cross", "lsup_pass", "tap")]),
    ("outputs", [c for c in BUILT if c[0] in ("inv", "lsup_cross", "lsup_pass")]),
    (["inv_2", "isoand_1"], [("inv", 2)]),
    ("block:bus8", []),
])
def test_fault_cells(on, want):
    assert faults.cells_of({"on": on}, BUILT) == want


def test_every_selector_word_is_read():
    """The words the specification allows in [faults.<id>] on are the ones tests/faults resolves."""
    for word in faults.TAKES:
        faults.cells_of({"on": word}, BUILT)
    with pytest.raises(KeyError):
        faults.cells_of({"on": "nosuchword"}, BUILT)


ROWS = "damaged copy x\ta copy\tits block b is not built\n"


@pytest.mark.parametrize("text", ["", "[library\n", spec.PATH.read_text().replace('check = "shiftbench.delay"', 'check = "shiftbenchz"')])
def test_make_unmet_on_a_bad_spec_is_one_error_line(tmp_path, monkeypatch, capsys, text):
    """python -m etv unmet with a missing, garbled or wrong specification: exit 2, one error line
    naming the file, UNMET.md untouched."""
    from etv import __main__
    bad = tmp_path / "spec.toml"
    if text:
        bad.write_text(text)
    monkeypatch.setattr(spec, "PATH", bad)
    rows = tmp_path / "rows.tsv"
    rows.write_text(ROWS)
    before = (ROOT / "UNMET.md").stat().st_mtime_ns
    assert __main__.main(["unmet", "--rows", str(rows)]) == 2
    out, err = capsys.readouterr()
    assert len(err.strip().splitlines()) == 1 and err.startswith(f"etv: {bad}"), err
    assert (ROOT / "UNMET.md").stat().st_mtime_ns == before


@pytest.mark.parametrize("rows,words", [(None, "needs --rows FILE"), ("missing", "rows.tsv: the test suite's rows not found"),
                                        (ROWS.replace("\t", " ", 1), "rows.tsv:1: not three tab-separated fields"),
                                        (ROWS + "a\tb\t\n", "rows.tsv:2: not three tab-separated fields")])
def test_make_unmet_without_or_with_garbled_rows_is_one_error_line(tmp_path, capsys, rows, words):
    """python -m etv unmet without the test suite's rows, or with a file missing or garbled: exit 2,
    one error line naming it, UNMET.md untouched."""
    from etv import __main__
    path = tmp_path / "rows.tsv"
    if rows not in (None, "missing"):
        path.write_text(rows)
    before = (ROOT / "UNMET.md").stat().st_mtime_ns
    assert __main__.main(["unmet"] + ([] if rows is None else ["--rows", str(path)])) == 2
    out, err = capsys.readouterr()
    assert len(err.strip().splitlines()) == 1 and words in err, err
    assert (ROOT / "UNMET.md").stat().st_mtime_ns == before


def test_read_rows(tmp_path):
    p = tmp_path / "rows.tsv"
    p.write_text(ROWS)
    assert unmet.read_rows(p) == [("damaged copy x", "a copy", "its block b is not built")]


@pytest.mark.parametrize("text", ["", "[library\n", spec.PATH.read_text().replace('check = "lvs.netgen"', 'check = "lvz"')])
def test_test_rows_on_a_bad_spec_is_one_error_line(tmp_path, monkeypatch, capsys, text):
    """python -m tests.faults (the test suite's rows for make unmet) with a missing, garbled or wrong
    specification: exit 2, one error line naming the file, the rows file not written."""
    from tests.faults import __main__ as rows_main
    bad = tmp_path / "spec.toml"
    if text:
        bad.write_text(text)
    monkeypatch.setattr(spec, "PATH", bad)
    out_path = tmp_path / "rows.tsv"
    assert rows_main.main([str(out_path)]) == 2
    out, err = capsys.readouterr()
    assert len(err.strip().splitlines()) == 1 and err.startswith(f"tests.faults: {bad}"), err
    assert not out_path.exists()


def test_test_rows_are_the_unbuilt_copies(tmp_path):
    """python -m tests.faults writes the damaged copies not built, as UNMET.md lists them."""
    from tests.faults import __main__ as rows_main
    from etv import flow
    out_path = tmp_path / "rows.tsv"
    assert rows_main.main([str(out_path)]) == 0
    assert unmet.read_rows(out_path) == faults.unbuilt(SPEC, cells.all_cells(), flow.blocks_built())
    text = (ROOT / "UNMET.md").read_text()
    assert all(f"| {r[0]} | {r[1]} | {r[2]} |" in text for r in unmet.read_rows(out_path))

"""Shared fixtures. Tiers run in file order: rules, probes (device), cell, block: cheap ones first."""
import concurrent.futures as cf

import pytest

from etv import ROOT, __main__, cells, flow, kit, kitbench

TABLE = ROOT / "rules" / "sky130.tsv"


# One cell of a row of the real table changed (key, column, new text) and the words its error must hold
BROKEN_ROWS = [
    ("li.space", 4, "", "missing source"),
    ("li.space", 4, "klayout-mx: li.3", "bad source item"),
    ("li.space", 4, "magic: li.3", "names no KLayout deck"),
    ("poly.space", 3, "-210", "must be positive"),
    ("poly.space", 3, "0", "must be positive"),
    ("nwell.difftap_lv.exclusion", 3, "1", "must be 0"),
    ("diff.width", 3, "292", "off the 5 nm grid"),
    ("diff.width", 3, "0.29", "not an integer"),
    ("licon.size", 1, "diameter", "unknown kind"),
    ("tap.licon.count", 3, "0", "must be positive"),
]


def edit_table(tmp_path, key, col, value):
    """The real rule table with one column of one row changed: (path, line number of that row)."""
    lines = TABLE.read_text().splitlines()
    for i, line in enumerate(lines):
        cols = line.split("\t")
        if cols[0] == key:
            cols[col] = value
            lines[i] = "\t".join(cols)
            path = tmp_path / "broken.tsv"
            path.write_text("\n".join(lines) + "\n")
            return path, i + 1
    raise AssertionError(f"no row {key}")


@pytest.fixture(scope="session")
def pdk():
    """The kit, or a failure that starts with 'nokit' and says what is missing."""
    try:
        return kit.pdk_root()
    except kit.NoKit as e:
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(scope="session")
def gds_lib(pdk):
    return flow.step_gds()


def each_cell(step, **extra):
    """{cell: step(cell)} over every library cell, and {name: job()} of `extra`, two runs at a time."""
    names = [cells.cell_name(n, k) for n, k in cells.all_cells()]
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        jobs = {c: ex.submit(step, c) for c in names}
        jobs.update({k: ex.submit(job) for k, job in extra.items()})
        return {k: j.result() for k, j in jobs.items()}


@pytest.fixture(scope="session")
def library_drc(gds_lib):
    """DRC of every library cell between tap cells, and of the abutment array: {cell or 'abutment': result}."""
    return each_cell(flow.step_drc, abutment=flow.step_abutment)


@pytest.fixture(scope="session")
def library_lvs(gds_lib):
    """LVS of every library cell (the tie check for a cell without devices): {cell: (ok, summary)}."""
    return each_cell(flow.step_lvs)


@pytest.fixture(scope="session")
def library_pins(gds_lib):
    """The pin checks (the kit's deck and ours) of every library cell: {cell: faults}."""
    return each_cell(flow.step_pins)


@pytest.fixture(scope="session")
def kit_bench(gds_lib):
    """Our cells and the kit's hvl cells of the same drive on one bench (etv/kitbench.py), once a
    session: build/kitbench/result.json's content."""
    return kitbench.step_kitbench(flow.BUILD)


@pytest.fixture(scope="session")
def resim_benches(gds_lib):
    """The independent bench (etv/resim.py) of every logic cell at every corner that offers it, for the
    committed Liberty, two runs at a time, once a session: {(cell, corner): its measurements}."""
    import concurrent.futures
    from etv import char, liberty, resim
    points = [(c, k) for c in char.logic_cells() for k in char.offered_corners(c)]
    texts = {k: liberty.committed_path(k).read_text() for k in char.corner_names()}
    for c in char.logic_cells():
        char.netlist(c, flow.BUILD)
    with concurrent.futures.ThreadPoolExecutor(2) as ex:
        done = list(ex.map(lambda p: resim.simulate(p[0], p[1], texts[p[1]], flow.BUILD), points))
    return dict(zip(points, done))


@pytest.fixture(scope="session")
def shift_bench(gds_lib):
    """Every level shifter (ours and the kit's) on the shifter bench (etv/shiftbench.py), once a
    session: build/shiftbench/result.json's content (run unless fresh)."""
    from etv import shiftbench
    return shiftbench.results(flow.BUILD)


def check_nokit(tmp_path, monkeypatch, capsys, step, call):
    """A step that reads ../shared/kit-hvl, with it missing: call(build, shared) raises NoKit
    ('nokit: ... kit-hvl') before anything under build/ exists, and python -m etv <step> gives one
    error line starting 'etv: nokit:' that names the missing folder, exit code 2."""
    build = tmp_path / "build"
    with pytest.raises(kit.NoKit, match=r"^nokit: .*kit-hvl"):
        call(build, tmp_path)
    assert not build.exists(), "nothing under build/ before the kit is found"
    monkeypatch.setattr(kit, "ROOT", tmp_path / "repo")     # ../shared beside it: an empty folder
    assert __main__.main([step]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("etv: nokit:") and str(tmp_path / "shared") in err[0]


def pytest_configure(config):
    config.addinivalue_line("markers", "block: the routed block (OpenROAD, merge, Magic/KLayout DRC, LVS)")


class VerdictMiss(AssertionError):
    """A test case's stated verdict failed (the cell ran and does not do what the case asks). Only a
    test's verdict raises it (verdict()); a listed miss is this and nothing else."""


def verdict(ok, message):
    """The stated verdict of a test case: VerdictMiss(message) unless `ok`."""
    if not ok:
        raise VerdictMiss(message)


def mark_listed_misses(items, listed, where):
    """Mark each test case of `listed` ({node id: reason}) among `items` xfail, strict, raising
    VerdictMiss: it runs and its verdict must fail. Any other exception (an input that cannot be read,
    a tool that crashes or times out, a missing file) fails the run, and so does a listed case that
    passes, until it is taken off the list. A listed case whose file was collected but that names no
    collected test is a UsageError naming `where`."""
    ids = {item.nodeid: item for item in items}
    files = {item.nodeid.split("::")[0] for item in items}
    for test, reason in listed.items():
        if test in ids:
            ids[test].add_marker(pytest.mark.xfail(reason=f"listed miss (the specification): {reason}", strict=True,
                                                   raises=VerdictMiss))
        elif test.split("::")[0] in files:
            raise pytest.UsageError(f"{where}: [listed_misses] '{test}' names no test case")


def pytest_collection_modifyitems(config, items):
    """The specification's listed misses (spec/etv130_hv.toml [listed_misses]) run as strict xfail on
    their verdict (VerdictMiss) alone."""
    from etv import spec
    mark_listed_misses(items, spec.load()["listed_misses"], spec.PATH)

"""Tier 'rules' (no kit, seconds): the rule table loads and every row is well formed; each kind of bad
input gives one clear error naming the file and the line; a failing run leaves build/ as it was."""
import pytest
from conftest import BROKEN_ROWS, edit_table

from etv import InputError, ROOT, cells, gds, kdrc, probes, rules, template

TABLE = ROOT / "rules" / "sky130.tsv"


# --- the real table ----------------------------------------------------------------------------

def test_table_loads_and_every_row_is_valid():
    R = rules.load(TABLE)
    assert len(R.rows) >= 50
    for key, row in R.rows.items():
        assert row["kind"] in rules.KINDS, key
        assert row["value"] > 0 or (row["kind"] == "exclusion" and row["value"] == 0), key
        if row["kind"] not in rules.OFF_GRID_KINDS:
            assert row["value"] % R.grid == 0, key
        srcs = probes.sources(row)
        assert srcs, key
        assert {d for d, _ in srcs} & {"mr", "lydrc", "etv"}, f"{key}: no KLayout deck in its source"
        assert all(name for _, name in srcs), key


def test_magic_poly_contact_to_pdiff_is_the_sum_of_the_true_rules():
    """Magic has no psdm: it checks poly contact to p+ diffusion at licon.9 + psdm.5a. The row it is probed by
    and the size the template uses (derived from licon.9 and the implant enclosure) must agree."""
    R = rules.load(TABLE)
    assert R.polylicon_pdiff_space == R["polylicon.psdm.space"] + R["implant.diff.enclosure"]
    assert R.polylicon_pdiff_space == R["polylicon.pdiff.space"]


def test_every_row_has_a_probe():
    R = rules.load(TABLE)
    assert set(R.rows) <= set(probes.PROBES), set(R.rows) - set(probes.PROBES)


def test_own_deck_limits_equal_the_table():
    """drc/etv130_hv.drc states its limits itself; each equals every table row that names its rule."""
    R = rules.load(TABLE)
    limits = kdrc.own_limits()
    assert kdrc.limit_faults(R, limits) == []
    etv_rows = [k for k, r in R.rows.items() if any(d == "etv" for d, _ in probes.sources(r))]
    assert etv_rows and all(any(n in limits for _, n in probes.sources(R.rows[k])) for k in etv_rows)


@pytest.mark.parametrize("key", [k for k, r in rules.load(TABLE).rows.items()
                                 if any(d == "etv" for d, _ in probes.sources(r))])
def test_own_deck_catches_a_table_one_step_off(tmp_path, key):
    """Each row our deck checks, one grid step (area: one grid^2; count: one) off either way: a fault naming
    it (a count of none is no rule and no table loads it)."""
    R = rules.load(TABLE)
    step = {"area": R.grid ** 2, "count": 1}.get(R.rows[key]["kind"], R.grid)
    for value in [v for v in (R[key] - step, R[key] + step) if v > 0]:
        path, _ = edit_table(tmp_path, key, 3, str(value))
        faults = kdrc.limit_faults(rules.load(path))
        assert len(faults) >= 1 and all(f.startswith(f"{key} = {value} ") for f in faults), faults


# --- broken tables: one error, naming the file and the line -------------------------------------

def _line_of(key):
    for i, line in enumerate(TABLE.read_text().splitlines()):
        if line.split("\t")[0] == key:
            return i + 1
    raise AssertionError(key)


def _error(path):
    with pytest.raises(InputError) as e:
        rules.load(path)
    msg = str(e.value)
    assert "\n" not in msg.strip(), msg
    return msg


@pytest.mark.parametrize("key,col,value,words", BROKEN_ROWS)
def test_bad_cell_value(tmp_path, key, col, value, words):
    path, line = edit_table(tmp_path, key, col, value)
    msg = _error(path)
    assert msg.startswith(f"{path}:{line}:") and key in msg and words in msg, msg


def test_duplicate_key(tmp_path):
    lines = TABLE.read_text().splitlines()
    row = next(l for l in lines if l.startswith("poly.width\t"))
    path = tmp_path / "dup.tsv"
    path.write_text("\n".join(lines + [row]) + "\n")
    msg = _error(path)
    assert msg.startswith(f"{path}:{len(lines) + 1}:") and "poly.width" in msg and "repeated" in msg, msg
    assert f"line {_line_of('poly.width')}" in msg, msg


def test_bad_header(tmp_path):
    lines = TABLE.read_text().splitlines()
    n = next(i for i, l in enumerate(lines) if l.startswith("key\t"))
    lines[n] = lines[n].replace("value", "nm")
    path = tmp_path / "header.tsv"
    path.write_text("\n".join(lines) + "\n")
    msg = _error(path)
    assert msg.startswith(f"{path}:{n + 1}:") and "header" in msg, msg


def test_missing_column(tmp_path):
    path, line = edit_table(tmp_path, "met1.area", 4, "x")
    path.write_text(path.read_text().replace("83000\tx", "83000"))
    msg = _error(path)
    assert msg.startswith(f"{path}:{line}:") and "columns" in msg, msg


def test_missing_table(tmp_path):
    msg = _error(tmp_path / "none.tsv")
    assert str(tmp_path / "none.tsv") in msg and "not found" in msg


# --- unknown cell or drive ----------------------------------------------------------------------

def test_unknown_cell():
    with pytest.raises(InputError) as e:
        cells.parse_cell("foo_1")
    msg = str(e.value)
    assert str(cells.CELLS_DIR) in msg and "'foo'" in msg and "\n" not in msg, msg


def test_unknown_drive():
    with pytest.raises(InputError) as e:
        cells.parse_cell("inv_7")
    msg = str(e.value)
    assert str(cells.CELLS_DIR / "inv" / "cell.toml") in msg and "7" in msg and "\n" not in msg, msg


# --- nothing half-written -----------------------------------------------------------------------

class _Breaks:
    """A drawing that fails while the library GDS is being written."""
    name = "broken"

    def to_cell(self, layout):
        layout.create_cell(self.name)
        raise RuntimeError("drawing failed half-way")


def _snapshot(folder):
    return {p.name: p.read_bytes() for p in sorted(folder.iterdir())} if folder.exists() else {}


def test_failing_runs_leave_files_untouched(tmp_path):
    real = ROOT / "build" / "gds"
    real_before = {p.name: p.stat().st_mtime_ns for p in real.glob("*")} if real.exists() else {}
    out = tmp_path / "gds" / "etv130_hv.gds"
    good = gds.drawings()
    gds.write(good, out)                      # an existing, whole file
    before = _snapshot(out.parent)

    # 1. a broken table stops the run at loading
    path, _ = edit_table(tmp_path, "li.space", 3, "-170")
    with pytest.raises(InputError):
        rules.load(path)
    # 2. a table that loads but breaks the row template: stopped before any drawing is written
    path, _ = edit_table(tmp_path, "li.space", 3, "400")
    R2 = rules.load(path)
    with pytest.raises(InputError) as e:
        template.load(R=R2)
    assert "breaks the rule table" in str(e.value)
    # 3. a drawing that fails half-way through the writer: the old file stays, no temporary is left
    with pytest.raises(RuntimeError):
        gds.write(good + [_Breaks()], out)
    assert _snapshot(out.parent) == before
    assert not list(out.parent.glob("*.tmp*"))
    # the real build/ was not touched by any of this
    assert real_before == ({p.name: p.stat().st_mtime_ns for p in real.glob("*")} if real.exists() else {})
    # and a good run replaces the file whole
    gds.write(good[:1], out)
    assert _snapshot(out.parent) != before and not list(out.parent.glob("*.tmp*"))

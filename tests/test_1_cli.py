"""Tier 'rules': bad inputs give one clear error line naming the file and row, and leave build/ as it was."""
import os
import subprocess
import sys

import pytest
from conftest import BROKEN_ROWS, edit_table

from etv import ROOT, rules, template

def run_etv(args, **env):
    return subprocess.run([sys.executable, "-m", "etv", *args], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, **env))


@pytest.mark.parametrize("key,col,value,words", BROKEN_ROWS)
def test_broken_rule_table(tmp_path, key, col, value, words):
    path, line = edit_table(tmp_path, key, col, value)
    gds = ROOT / "build" / "gds" / "etv130_hv.gds"
    before = gds.stat().st_mtime_ns if gds.exists() else None
    r = run_etv(["gds"], ETV_RULES=str(path))
    assert r.returncode == 2
    err = r.stderr.strip().splitlines()
    assert len(err) == 1, r.stderr
    assert f"{path}:{line}:" in err[0] and words in err[0] and key in err[0], err[0]
    after = gds.stat().st_mtime_ns if gds.exists() else None
    assert before == after, "a failing run touched build/gds"
    assert not list((ROOT / "build" / "gds").glob("*.tmp*")) if (ROOT / "build" / "gds").exists() else True


def test_template_breaking_a_rule(tmp_path):
    text = (ROOT / "rules" / "template.toml").read_text()
    bad = text.replace("nwell = [", "nwell = [1", 1)   # nwell band moved onto the n-diffusion
    path = tmp_path / "template.toml"
    path.write_text(bad)
    r = run_etv(["gds"], ETV_TEMPLATE=str(path))
    assert r.returncode == 2 and str(path) in r.stderr and "breaks the rule table" in r.stderr, r.stderr


@pytest.mark.parametrize("cell,words", [("foo_1", "unknown cell 'foo'"), ("inv_7", "has no drive 7"),
                                        ("inv", "expected <name>_<drive>")])
def test_unknown_cell_or_drive(cell, words):
    r = run_etv(["lvs", "--cell", cell])
    assert r.returncode == 2 and words in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr


def test_missing_kit_says_nokit():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = subprocess.run([sys.executable, "-m", "etv", "lvs", "--cell", "inv_1"], cwd=ROOT, capture_output=True,
                       text=True, env=env)
    assert r.returncode == 2 and "nokit" in r.stderr and "PDK_ROOT" in r.stderr, r.stderr
    r = run_etv(["lvs", "--cell", "inv_1"], PDK_ROOT="/nonexistent")
    assert r.returncode == 2 and "nokit" in r.stderr and "/nonexistent" in r.stderr, r.stderr


# --- check: bad input is one error line, exit 2, and nothing written under build/check ---------

def library_cell_gds(tmp_path, cell="inv_1"):
    """A GDS holding one library drawing (written here, no kit needed)."""
    from etv import cells, gds
    return gds.write([cells.draw(*cells.parse_cell(cell), rules.default(), template.default())],
                     tmp_path / f"{cell}.gds")


def check_bad(args, tmp_path, **env):
    out = tmp_path / "out"
    r = run_etv(["check", *args, "--out", str(out)], **env)
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    err = r.stderr.strip().splitlines()
    assert len(err) == 1, r.stderr
    assert not out.exists(), "a failing check wrote results"
    return err[0]


def test_check_missing_file(tmp_path):
    err = check_bad(["--gds", str(tmp_path / "none.gds"), "--cell", "inv_1"], tmp_path)
    assert "none.gds" in err and "no such GDS file" in err, err


def test_check_unreadable_file(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    err = check_bad(["--gds", str(bad), "--cell", "inv_1"], tmp_path)
    assert str(bad) in err and "not a readable GDS file" in err, err


def test_check_no_such_cell_in_file(tmp_path):
    path = library_cell_gds(tmp_path, "inv_1")
    err = check_bad(["--gds", str(path), "--cell", "inv_2"], tmp_path)
    assert str(path) in err and "no cell 'etv130_hv__inv_2'" in err and "etv130_hv__inv_1" in err, err


def test_check_unknown_library_cell(tmp_path):
    path = library_cell_gds(tmp_path, "inv_1")
    err = check_bad(["--gds", str(path), "--cell", "nand_1"], tmp_path)
    assert "unknown cell 'nand'" in err, err


def test_check_kit_missing(tmp_path):
    path = library_cell_gds(tmp_path, "inv_1")
    err = check_bad(["--gds", str(path), "--cell", "inv_1"], tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert err.startswith("etv: nokit") and "nokit" in err, err


def test_check_needs_gds_and_cell(tmp_path):
    err = check_bad(["--cell", "inv_1"], tmp_path)
    assert "--gds FILE" in err, err


def test_make_help_lists_check():
    r = subprocess.run(["make", "-s", "help"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and "make check" in r.stdout and "GDS=FILE CELL=NAME" in r.stdout, r.stdout


def test_check_cell_without_boundary(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("etv130_hv__inv_1")
    cell.shapes(layout.layer(67, 20)).insert(db.Box(0, 0, 170, 170))
    path = tmp_path / "noboundary.gds"
    layout.write(str(path))
    err = check_bad(["--gds", str(path), "--cell", "inv_1"], tmp_path)
    assert str(path) in err and "no prBoundary" in err, err

"""Tier 'rules': bad inputs give one clear error line naming the file and row, and leave build/ as it was."""
import os
import subprocess
import sys

import pytest
from conftest import edit_table

from etv import ROOT

def run_etv(args, **env):
    return subprocess.run([sys.executable, "-m", "etv", *args], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, **env))


@pytest.mark.parametrize("key,col,value,words", [
    ("li.space", 4, "", "missing source"),
    ("poly.space", 3, "-210", "must be positive"),
    ("diff.width", 3, "292", "off the 5 nm grid"),
    ("licon.size", 1, "diameter", "unknown kind"),
])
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

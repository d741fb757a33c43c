"""The kit bench (etv/kitbench.py): the kit's hvl cells from ../shared/kit-hvl, extracted by our
recipe and simulated in the same deck as ours; the UNMET rows it gives."""
import copy
import hashlib
import itertools
import re
import subprocess

import pytest
from conftest import check_nokit

from etv import InputError, cells, char, datasheet, flow, kit, kitbench, magic, spec, unmet
from tests import faults

CORNERS = char.corner_names()
PAIRS = kitbench.pairs()
FIGURES = [n for n, _ in kitbench.figures()]

# Sanity band: the kit's cells against ../shared/notes/reference-figures.md, table "Same bench,
# today's models (2026-12-16)", tt at 5 fF, rise/fall ps, measured on an earlier bench with the same
# recipe (our cells there are of an earlier n-p split: see rules/split-report.md for today's).
NOTES_TT_5FF = {"sky130_fd_sc_hvl__inv_1": (138, 110), "sky130_fd_sc_hvl__inv_2": (105, 77)}
BAND = 0.10
SPLIT_REPORT = kitbench.ROOT / "rules" / "split-report.md"
SPLIT_BAND = 0.01     # the report was measured on this bench: it must agree to 1 %


def test_pairs_from_reference():
    """Every logic cell has the kit cell of its drive beside it, of sites from reference.toml."""
    assert [(full, ref["cell"]) for full, ref in PAIRS] == \
        [("etv130_hv__inv_1", "sky130_fd_sc_hvl__inv_1"), ("etv130_hv__inv_2", "sky130_fd_sc_hvl__inv_2")]


def test_nokit(tmp_path, monkeypatch, capsys):
    """../shared/kit-hvl missing: one 'nokit' error, nothing under build/."""
    check_nokit(tmp_path, monkeypatch, capsys, "kitbench",
                lambda build, shared: kitbench.step_kitbench(build, shared=shared))


def fake_kit(tmp_path, content, sums_line):
    cells = tmp_path / "kit-hvl" / "cells"
    cells.mkdir(parents=True)
    (cells / "sky130_fd_sc_hvl__inv_1.gds").write_bytes(content)
    (tmp_path / "kit-hvl" / kitbench.SUMS).write_text("0" * 64 + "  sky130_fd_sc_hvl__other.gds\n" + sums_line)
    return tmp_path


def test_checksum_gate(tmp_path):
    """A GDS whose SHA-256 is the one SHA256SUMS.cells lists passes; one byte else, or no line, fails
    naming the file and its line."""
    content = b"a made-up file, not a kit cell"
    good = hashlib.sha256(content).hexdigest()
    bad = hashlib.sha256(content + b"!").hexdigest()
    ok = fake_kit(tmp_path / "ok", content, f"{good}  sky130_fd_sc_hvl__inv_1.gds\n")
    assert kitbench.kit_gds("sky130_fd_sc_hvl__inv_1", ok).read_bytes() == content
    wrong = fake_kit(tmp_path / "wrong", content, f"{bad}  sky130_fd_sc_hvl__inv_1.gds\n")
    with pytest.raises(InputError, match=r"SHA256SUMS.cells: line 2: sky130_fd_sc_hvl__inv_1.gds"):
        kitbench.kit_gds("sky130_fd_sc_hvl__inv_1", wrong)
    none = fake_kit(tmp_path / "none", content, "")
    with pytest.raises(InputError, match=r"SHA256SUMS.cells: no line for sky130_fd_sc_hvl__inv_1.gds"):
        kitbench.kit_gds("sky130_fd_sc_hvl__inv_1", none)


def devices(spice_text):
    """Sorted (model, w, l) in um of every transistor of a netlist (Magic's 'w=1.5' or the kit's
    'w=1.5e+06u')."""
    out = []
    for line in spice_text.splitlines():
        m = re.match(r"^X\S*\s.*?(sky130_fd_pr__\w+).*\sw=(\S+)\s+l=(\S+)", line, re.I)
        if m:
            num = [float(v[:-1]) * 1e-6 if v.endswith("u") else float(v) for v in m.group(2, 3)]
            out.append((m.group(1), round(num[0], 4), round(num[1], 4)))
    return sorted(out)


@pytest.mark.parametrize("ours,ref", PAIRS, ids=[p[0] for p in PAIRS])
def test_kit_netlist_from_shared_gds(kit_bench, ours, ref):
    """The kit cell's netlist is Magic's extraction of its GDS in ../shared (checksum as listed), with
    the devices of the kit's own netlist; nothing of it is in the repository."""
    cell = ref["cell"]
    pair = next(p for p in kit_bench["pairs"] if p["ours"] == ours)
    assert pair["kit"] == cell and pair["kit_gds"] == f"kit-hvl/cells/{cell}.gds"
    sums = kit.hvl(kitbench.SUMS).read_text().split()
    assert sums[sums.index(f"{cell}.gds") - 1] == pair["kit_sha256"]
    net = kitbench.bench_dir(flow.BUILD) / cell / "rc" / f"{cell}.rc.spice"
    text = net.read_text()
    assert text.startswith(f"* SPICE3 file created from {cell}.ext")
    got = devices(text)
    assert got and got == devices(kit.hvl(f"cells/{cell}.spice").read_text())
    assert set(magic.subckt_ports(net, cell)) == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}
    tracked = subprocess.run(["git", "ls-files"], cwd=kitbench.ROOT, capture_output=True, text=True,
                             check=True).stdout
    assert "sky130_fd_sc_hvl" not in tracked


@pytest.mark.parametrize("ours,ref", PAIRS, ids=[p[0] for p in PAIRS])
@pytest.mark.parametrize("corner", CORNERS)
def test_same_deck(kit_bench, ours, ref, corner):
    """deck.sp the same text for ours and the kit's; dut.spice differs in the cell name, its netlist
    and the order of its pins only, each pin mapped by name."""
    runs = {c: kitbench.bench_dir(flow.BUILD) / c / corner for c in (ours, ref["cell"])}
    decks = {c: (w / "deck.sp").read_text() for c, w in runs.items()}
    assert decks[ours] == decks[ref["cell"]]
    assert ours not in decks[ours] and ".include dut.spice" in decks[ours]
    wraps = {}
    for c, w in runs.items():
        lines = (w / "dut.spice").read_text().splitlines()
        assert f".include {c}.rc.spice" in lines and (w / f"{c}.rc.spice").exists()
        x0 = next(x.split() for x in lines if x.startswith("X0 "))
        assert x0[-1] == c
        assert x0[1:-1] == magic.subckt_ports(w / f"{c}.rc.spice", c)
        wraps[c] = [x.replace(c, "CELL") for x in lines if not x.startswith("X0 ")]
    assert wraps[ours] == wraps[ref["cell"]]


def test_results(kit_bench):
    """Every cell (ours and the kit's) at every corner, every figure and edge, a delay > 0; one run
    folder per cell and corner; the FO4 definition in the result."""
    cells = {c for p in kit_bench["pairs"] for c in (p["ours"], p["kit"])}
    assert set(kit_bench["runs"]) == cells and len(cells) == 2 * len(PAIRS)
    for c, corner in itertools.product(cells, CORNERS):
        d = kit_bench["runs"][c][corner]["delays"]
        assert list(d) == FIGURES == ["5 fF", "20 fF", "FO4"]
        assert all(d[f][e] > 0 for f in FIGURES for e in kitbench.EDGES)
        assert d["20 fF"]["rise"] > d["5 fF"]["rise"] and d["20 fF"]["fall"] > d["5 fF"]["fall"]
        assert (kitbench.bench_dir(flow.BUILD) / c / corner / "result.json").exists()
    assert "four copies" in kit_bench["fo4"] and kitbench.result_path(flow.BUILD).exists()


@pytest.mark.parametrize("cell", sorted(NOTES_TT_5FF))
def test_sanity_band(kit_bench, cell):
    """tt at 5 fF within 10 % of the notes' figures (the same recipe, an earlier bench)."""
    got = kit_bench["runs"][cell]["tt_025C_3v30"]["delays"]["5 fF"]
    for edge, want in zip(kitbench.EDGES, NOTES_TT_5FF[cell]):
        assert char.within(got[edge], want, BAND), f"{cell} {edge}: {got[edge]} ps, notes {want} ps"


def split_report_rows(path=SPLIT_REPORT):
    """{(split nm, cell, corner): [fall 5 fF, fall 20 fF, fall FO4, rise 5 fF, rise 20 fF, rise FO4]}
    of the report's table of all figures, hvl's rows under the split 'hvl'."""
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"\| (hvl|\d+) \| [\d.]+ / [\d.]+ \| (inv_\d), (\w+) \|(.*)\|$", line)
        if m:
            vals = [float(v.split()[0]) for v in m.group(4).split("|")]
            out[(m.group(1), m.group(2), m.group(3))] = vals
    return out


def test_split_report_is_todays_bench(kit_bench):
    """rules/split-report.md's figures for today's split (the template's ndiff top) and for hvl equal
    this bench's within 1 %: the report that chose the split still holds."""
    from etv import template
    split = str(template.load().band("ndiff")[1])
    rows = split_report_rows()
    order = [(e, f) for e in ("fall", "rise") for f in FIGURES]
    checked = 0
    for full, ref in PAIRS:
        short = full.removeprefix("etv130_hv__")
        for corner in CORNERS:
            for who, key in ((full, split), (ref["cell"], "hvl")):
                want = rows[(key, short, corner)]
                got = [kit_bench["runs"][who][corner]["delays"][f][e] for e, f in order]
                for g, w, (e, f) in zip(got, want, order):
                    assert char.within(g, w, SPLIT_BAND), f"{who} {corner} {e} {f}: {g} ps, report {w} ps"
                    checked += 1
    assert checked == len(PAIRS) * len(CORNERS) * 2 * 6


def test_split_report_reader_sees_a_changed_figure(tmp_path):
    """The reader returns a figure changed in a copy of the report (the comparison cannot pass blind)."""
    text = SPLIT_REPORT.read_text()
    line = next(x for x in text.splitlines() if x.startswith("| hvl | 0.75 / 1.5 | inv_1, tt_025C_3v30 |"))
    bad = line.replace("| 106.4 |", "| 107.6 |", 1)
    assert bad != line
    path = tmp_path / "split-report.md"
    path.write_text(text.replace(line, bad))
    assert split_report_rows(path)[("hvl", "inv_1", "tt_025C_3v30")][0] == 107.6
    assert not char.within(107.6, 106.4, SPLIT_BAND) and char.within(107.4, 106.4, SPLIT_BAND)


# --- UNMET from the bench's figures ------------------------------------------------------------

def slower(bench):
    """Recomputed from the result alone: {(cell, corner, figure, edge): (kit ps, ours ps)} of every
    edge where ours is slower than the kit cell on our bench, and {cell: (ours, kit)} sites over."""
    edges, sites = {}, {}
    for p in bench["pairs"]:
        for corner, f, e in itertools.product(CORNERS, FIGURES, kitbench.EDGES):
            ours = bench["runs"][p["ours"]][corner]["delays"][f][e]
            theirs = bench["runs"][p["kit"]][corner]["delays"][f][e]
            if ours > theirs:
                edges[(p["ours"], corner, f, e)] = (theirs, ours)
        if p["sites"][0] > p["sites"][1]:
            sites[p["ours"]] = tuple(p["sites"])
    return edges, sites


def check_rows(bench):
    rows = unmet.rows(datasheet.compare_reference(bench=bench))
    edges, sites = slower(bench)
    assert len(rows) == len(edges) + len(sites), rows
    for (cell, corner, f, e), (theirs, ours) in edges.items():
        hit = [r for r in rows if r[0] == cell and r[1].startswith(f"{corner} {e},") and r[1].endswith(f)]
        assert len(hit) == 1, (cell, corner, f, e, rows)
        assert hit[0][2].startswith(f"<= {theirs:.1f} ps") and hit[0][3] == f"{ours:.1f} ps"
    for cell, (ours, theirs) in sites.items():
        assert (cell, "sites") in [r[:2] for r in rows]
    return rows


def test_unmet_rows_recomputed(kit_bench, shift_bench):
    check_rows(kit_bench)
    also = faults.unbuilt(spec.load(), cells.all_cells(), flow.blocks_built())     # the test suite's rows, as make unmet
    assert (kitbench.ROOT / "UNMET.md").read_text() == flow.unmet_text(kit_bench=kit_bench, shift_bench=shift_bench,
                                                                      also=also), "UNMET.md is not regenerated (make unmet)"


@pytest.mark.parametrize("corner,figure,edge", list(itertools.product(CORNERS, FIGURES, kitbench.EDGES)))
def test_unmet_just_past(kit_bench, corner, figure, edge):
    """Ours moved to 1 ps slower than the kit cell on our bench makes a row, to equal or 1 ps faster
    none: for every pair at this corner, figure and edge."""
    for p in kit_bench["pairs"]:
        theirs = kit_bench["runs"][p["kit"]][corner]["delays"][figure][edge]
        for delta, row in ((1.0, True), (0.0, False), (-1.0, False)):
            b = copy.deepcopy(kit_bench)
            b["runs"][p["ours"]][corner]["delays"][figure][edge] = round(theirs + delta, 1)
            rows = check_rows(b)
            mine = [r for r in rows if r[0] == p["ours"] and r[1].startswith(f"{corner} {edge},")
                    and r[1].endswith(figure)]
            assert bool(mine) == row, (p["ours"], delta, mine)


def test_unmet_sites_just_past(kit_bench):
    for k, p in enumerate(kit_bench["pairs"]):
        for ours, row in ((p["sites"][1] + 1, True), (p["sites"][1], False)):
            b = copy.deepcopy(kit_bench)
            b["pairs"][k]["sites"] = [ours, p["sites"][1]]
            assert ((p["ours"], "sites") in [r[:2] for r in check_rows(b)]) == row

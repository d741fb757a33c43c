"""The candidate sizings of the cells drawn from them (lsup_pass, lsup_cross), cheaply (no kit tool
runs): the one reader of candidates.toml (each limit just past fails, just inside passes, on
lsup_pass's), the devices from cell.toml [devices] as the CDL template names them, and each committed
table cells/<cell>/candidates.md: it parses, its winner is the one the rule picks from its own rows (a
table edited so that another row is faster fails; just slower passes), cell.toml's drive is drawn
with that winner, and its rows are the candidates of today's file."""
import re

import pytest

from etv import InputError, candidates, cdl, cells, rules, template

R, T = rules.default(), template.default()
SIZED = candidates.sized_cells()
LIMITS_CELL = "lsup_pass"           # the reader's limits, on one cell's devices
SPEC = cells.load_spec(LIMITS_CELL)


def test_sized_cells():
    assert SIZED == ["lsup_cross", "lsup_pass"]


# --- the candidates file: each limit just past fails, just inside passes ------------------------

GOOD = {"pass": (850, 500, 3), "rn": (850, 500, 3), "rp": (420, 2000, 1), "bleed": (420, 500, 1),
        "on": (420, 500, 1), "op": (840, 500, 1)}


def write(tmp_path, devices, name="k1"):
    lines = [f"[{name}]"] + [f"{d} = {{ w = {w}, l = {l}, m = {m} }}" for d, (w, l, m) in devices.items()]
    path = tmp_path / "candidates.toml"
    path.write_text("# test\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("dev,past,inside,words", [
    ("pass", (855, 500, 1), (850, 500, 1), "wider than the ndiff band"),
    ("rn", (855, 500, 1), (850, 500, 1), "wider than the ndiff band"),
    ("op", (1695, 500, 1), (1690, 500, 1), "wider than the pdiff band"),
    ("bleed", (415, 500, 1), (420, 500, 1), "below gate.width"),
    ("rp", (420, 495, 1), (420, 500, 1), "below gate.length"),
    ("on", (422, 500, 1), (425, 500, 1), "off the 5 nm grid"),
    ("rp", (420, 2001, 1), (420, 2000, 1), "off the 5 nm grid"),
    ("on", (420, 500, 0), (420, 500, 1), "at least one finger"),
])
def test_candidate_limits(tmp_path, dev, past, inside, words):
    line = 3 + list(GOOD).index(dev)
    with pytest.raises(InputError, match=rf"candidates.toml:{line}: \[k1\] {dev}: .*{re.escape(words)}"):
        cells.load_candidates(SPEC, write(tmp_path, dict(GOOD, **{dev: past})))
    got = cells.load_candidates(SPEC, write(tmp_path, dict(GOOD, **{dev: inside})))["k1"][dev]
    assert (got["w"], got["l"], got["m"]) == inside


def test_candidate_missing_device(tmp_path):
    devices = {d: v for d, v in GOOD.items() if d != "bleed"}
    with pytest.raises(InputError, match=r"candidates.toml:2: \[k1\]: must hold exactly the devices"):
        cells.load_candidates(SPEC, write(tmp_path, devices))


def test_candidate_file_broken(tmp_path):
    path = tmp_path / "candidates.toml"
    path.write_text("[k1\n")
    with pytest.raises(InputError, match=r"candidates.toml: "):
        cells.load_candidates(SPEC, path)


@pytest.mark.parametrize("cell", SIZED)
def test_devices_from_cell_data_as_the_template_names_them(cell):
    """Each device of cell.toml [devices] is the CDL template's line X<device> d g s b {kind}
    W={<key>_w} L={<key>_l} m={<key>_m}, its key the device's name without M, lower case; every
    candidate holds exactly those devices."""
    spec = cells.load_spec(cell)
    text = (spec["dir"] / spec["cdl"]).read_text()
    devs = cells.sized_devices(spec)
    assert all(tuple(size) == tuple(devs) for size in candidates.load(cell).values())
    for key, (name, kind, nodes) in devs.items():
        line = f"X{name} {' '.join(nodes)} {{{kind}}} W={{{key}_w}} L={{{key}_l}} m={{{key}_m}}"
        assert line in text.splitlines(), line


def test_cdl_of_a_sizing_is_the_candidates():
    """The CDL filled from a candidate's name and from its sizing itself are one text; a sweep's
    fractional finger count is written as it is; models from cell.toml [devices]."""
    cell = LIMITS_CELL
    name, size = next(iter(candidates.load(cell).items()))
    by_name = cdl.netlist(cell, candidates.DRIVE, T, sizing=name)
    assert candidates.subckt(cell, size, cells.cell_name(cell, candidates.DRIVE)) == by_name
    assert f" {SPEC['devices']['nfet']} W=0.85 L=0.5 m=3" in by_name
    swept = candidates.subckt(cell, dict(size, **{"pass": dict(size["pass"], m=2.5)}), "sweep")
    assert ".subckt sweep " in swept and "XMPASS PASS VDDL A VNB" in swept and " m=2.5" in swept


# --- the committed table ----------------------------------------------------------------------------

@pytest.fixture(scope="module", params=SIZED)
def table(request):
    """(text, rows, stated winner, conditions, cell, path) of a cell's committed table."""
    cell = request.param
    path = candidates.table_path(cell)
    text = path.read_text()
    rows, winner, conds = candidates.parse(text, path)
    return text, rows, winner, conds, cell, path


def test_table_parses_and_renders_back(table):
    """The table read back and written again is the same text: every figure is in its rows."""
    text, rows, winner, conds, cell, _ = table
    assert rows and winner in [r["name"] for r in rows]
    assert conds == list(candidates.shiftbench.config()["conditions"])
    assert candidates.render(cell, rows) == text


def test_table_is_consistent(table):
    assert candidates.table_faults(table[0], table[5]) == []


def test_cell_data_draws_the_winner(table):
    """cell.toml's drive names the winner and its sites; its drawing is the winner's candidate drawing
    (so the library's extraction is the candidate's)."""
    text, rows, winner, _, cell, _ = table
    assert candidates.cell_faults(cell, text) == []
    own = cells.draw(cell, candidates.DRIVE, R, T)
    cand = cells.draw(cell, candidates.DRIVE, R, T, sizing=winner)
    assert own.shapes == cand.shapes and own.pins == cand.pins and own.width == cand.width


def test_cell_data_of_another_winner_fails(table):
    """cell.toml naming a candidate the table does not make the winner is one fault naming both."""
    text, rows, winner, _, cell, _ = table
    other = next(r["name"] for r in rows if r["name"] != winner)
    bad = text.replace(f"Winner: **{winner}**", f"Winner: **{other}**")
    faults = candidates.cell_faults(cell, bad)
    assert len(faults) == 1 and f"the table's winner is {other}" in faults[0], faults


def test_table_rows_are_todays_candidates(table):
    """One row per candidate of candidates.toml, in its order, with its sizes and its drawing's sites."""
    rows, cell = table[1], table[4]
    cands = candidates.load(cell)
    assert [r["name"] for r in rows] == list(cands)
    for r in rows:
        assert r["sizes"] == cands[r["name"]]
        d = cells.draw(cell, candidates.DRIVE, R, T, sizing=r["name"])
        assert r["sites"] == d.sites and r["area_um2"] == round(d.width * d.height / 1e6, 2)


def made(rows, name, **changes):
    return [dict(r, **changes) if r["name"] == name else r for r in rows]


def edited(text, rows, name, **changes):
    """The table with row `name`'s figures changed and that row written again from them (so the row
    is consistent with itself under the rule its new rows make); the stated winner kept."""
    new_rows = made(rows, name, **changes)
    conds = candidates.choose(new_rows)[1]
    cond_names = candidates.parse(text, "table")[2]
    r = next(r for r in new_rows if r["name"] == name)
    row = "| " + " | ".join(candidates.cells_of(r, conds, cond_names)) + " |\n"
    return "".join(row if x.startswith(f"| {name} |") else x for x in text.splitlines(keepends=True))


def at(row, conds, ps, what="edges"):
    """Row `row`'s edges (or `what`: its paths behind the driver) with every one at `conds` set to `ps`."""
    return {c: {e: (ps if c in conds else v) for e, v in row[what][c].items()} for c in row[what]}


def test_another_row_made_faster_fails(table):
    """A qualifying row (or one made to qualify) edited to a worst edge 0.1 ps under the winner's:
    the table no longer names the fastest; at 0.1 ps over the winner's it does."""
    text, rows, winner, _, _, path = table
    win, conds = candidates.choose(rows)
    best = candidates.worst_edge(win, conds)[0]
    other = next(r for r in rows if r["name"] != winner)
    fix = dict(drc=0, lvs=True, soa_ok=True, flips=dict(other["flips"], **{c: True for c in conds}),
               offered=dict(other["offered"], **{c: True for c in conds}), cin=win["cin"])
    for delta, caught in ((-0.1, True), (0.1, False)):
        ps = round(best + delta, 1)
        bad = edited(text, rows, other["name"], edges=at(other, conds, ps), path=at(other, conds, ps, "path"), **fix)
        faults = candidates.table_faults(bad, path)
        assert bool(faults) == caught, (delta, faults)
        if caught:
            assert faults == [f"{path}: the table names {winner} the winner; its rows make it "
                              f"{other['name']} (rule at {' and '.join(conds)})"]


def test_a_row_edited_alone_fails(table):
    """A figure changed without its derived cells (the worst edge column) is caught on its line: the
    winner's figures that hold its worst edge (ideal, or behind the driver), 1 ns slower."""
    text, rows, winner, _, _, path = table
    r = next(r for r in rows if r["name"] == winner)
    _, c, label = candidates.worst_edge(r, candidates.choose(rows)[1])
    what = "path" if candidates.BEHIND in label else "edges"
    old = " / ".join(candidates.ps_text(r[what][c][e]) for e in candidates.EDGES)
    new = " / ".join(candidates.ps_text(None if v is None else v + 1000) for v in r[what][c].values())
    line = next(x for x in text.splitlines() if x.startswith(f"| {winner} |"))
    assert line.count(f"| {old} |") == 1
    bad = text.replace(line, line.replace(f"| {old} |", f"| {new} |"))
    faults = candidates.table_faults(bad, path)
    assert faults and all("differs from its figures" in f or "names" in f for f in faults), faults


# --- the rule on rows made up from the table's ---------------------------------------------------

def test_rule_skips_a_failing_row(table):
    """The winner with a DRC fault, an LVS mismatch, an SOA fault, no flip or not offered at a condition
    of the rule, or an input capacitance spread past cin_spread_limit() (or not measured) is not chosen
    again."""
    rows, winner = table[1], table[2]
    w = next(r for r in rows if r["name"] == winner)
    wide = {c: {e: [lo, lo * candidates.cin_spread_limit() * 1.001] for e, (lo, hi) in v.items()} for c, v in w["cin"].items()}
    conds = candidates.choose(rows)[1]
    for change in (dict(drc=1), dict(lvs=False), dict(soa_ok=False), dict(cin=wide), dict(cin=None),
                   *(dict(flips=dict(w["flips"], **{c: False})) for c in conds),
                   *(dict(offered=dict(w["offered"], **{c: False})) for c in conds)):
        got, conds = candidates.choose(made(rows, winner, **change))
        assert got is None or got["name"] != winner, change


@pytest.mark.parametrize("factor,ok", [(1.0, True), (1.001, False)])
def test_input_capacitance_spread_limit(factor, ok):
    """A row's input C spread at cin_spread_limit() qualifies, 0.1 % past it does not; the limit is where the
    midpoint of the least and the most sits at resim's capacitance limit of both."""
    lim = candidates.resim.limits()["fall_capacitance"][0]
    mid = (1 + candidates.cin_spread_limit()) / 2
    assert (mid - 1) / mid == pytest.approx(lim) and (candidates.cin_spread_limit() - mid) / mid == pytest.approx(lim)
    cin = {c: {"rise": [10.0, 10.0], "fall": [20.0, 20.0 * candidates.cin_spread_limit() * factor]}
           for c in (candidates.TYPICAL, candidates.SLOW)}
    conds = (candidates.TYPICAL, candidates.SLOW)
    r = dict(drc=0, lvs=True, soa_ok=True, flips={c: True for c in conds}, offered={c: True for c in conds},
             edges={c: {"rise": 1.0, "fall": 1.0} for c in conds}, cin=cin)
    assert candidates.why_not(r, conds) == ([] if ok else ["input C spread"])


@pytest.mark.parametrize("term", ["flips", "offered"])
def test_rule_falls_back_to_typical_when_none_qualifies_slow(table, term):
    """No row flips (or is offered) at the slow condition: the fastest worst edge at the typical one
    alone; one row qualifies there again: the rule is back at both (and that row, if alone, wins)."""
    rows = [dict(r, **{term: dict(r[term], **{candidates.SLOW: False})}) for r in table[1]]
    got, conds = candidates.choose(rows)
    assert conds == (candidates.TYPICAL,)
    ok = [r for r in rows if not candidates.why_not(r, conds)]
    assert got["name"] == min(ok, key=lambda r: candidates.worst_edge(r, conds)[0])["name"]
    last = rows[-1]
    back = made(rows, last["name"], drc=0, lvs=True, soa_ok=True, cin=got["cin"],
                flips={c: True for c in last["flips"]}, offered={c: True for c in last["offered"]},
                edges={c: {e: 1.0 for e in v} for c, v in last["edges"].items()})
    got, conds = candidates.choose(back)
    assert conds == (candidates.TYPICAL, candidates.SLOW) and got["name"] == last["name"]


# --- the re-measure's comparison (tests/test_3_candidates.py): at its limit passes, past it fails ----

def moved(row, what, by):
    """Row `row` with one figure moved: ('edge', cond, edge), ('path', cond, edge), ('vddl', cond) or
    ('soa', kind)."""
    r = {k: (dict(v) if isinstance(v, dict) else v) for k, v in row.items()}
    if what[0] in ("edge", "path"):
        key = "edges" if what[0] == "edge" else "path"
        r[key] = dict(r[key], **{what[1]: dict(r[key][what[1]], **{what[2]: r[key][what[1]][what[2]] + by})})
    elif what[0] == "vddl":
        r["min_vddl"][what[1]] = r["min_vddl"][what[1]] + by
    else:
        r["soa"][what[1]] = r["soa"][what[1]] + by
    return r


def test_remeasure_limits(table):
    rows, winner = table[1], table[2]
    w = next(r for r in rows if r["name"] == winner)
    assert candidates.remeasure_faults(w, w) == []
    cases = [(("edge", c, e), candidates.REMEASURE["ps"]) for c in w["edges"] for e in candidates.EDGES
             if w["edges"][c][e] is not None]
    cases += [(("path", c, e), candidates.REMEASURE["ps"]) for c in w["path"] for e in candidates.EDGES
              if w["path"][c][e] is not None]
    cases += [(("vddl", c), candidates.REMEASURE["volts"]) for c, v in w["min_vddl"].items() if v is not None]
    cases += [(("soa", k), candidates.REMEASURE["volts"]) for k in w["soa"]]
    assert len(cases) >= 8
    for what, tol in cases:
        for sign in (1, -1):
            assert candidates.remeasure_faults(w, moved(w, what, sign * tol)) == [], what
            assert len(candidates.remeasure_faults(w, moved(w, what, sign * 1.5 * tol))) == 1, what
    for term in ("flips", "offered"):
        for c in (candidates.TYPICAL, candidates.SLOW):
            other = dict(w, **{term: dict(w[term], **{c: not w[term][c]})})
            assert len(candidates.remeasure_faults(w, other)) == 1, (term, c)


def test_rule_conditions_must_be_full(monkeypatch):
    """The rule's conditions must be full [shifter] conditions: one missing, or one reduced to the
    minimum VDDL only, is one error naming rules/corners.toml."""
    cfg = candidates.shiftbench.config()
    assert candidates.conditions() == list(cfg["conditions"])
    for bad in ({k: v for k, v in cfg["conditions"].items() if k != candidates.SLOW},
                dict(cfg["conditions"], **{candidates.SLOW: dict(cfg["conditions"][candidates.SLOW], min_vddl_only=True)})):
        monkeypatch.setattr(candidates.shiftbench, "config", lambda: dict(cfg, conditions=bad))
        with pytest.raises(InputError, match=rf"corners.toml: \[shifter.conditions.{candidates.SLOW}\] must be a full"):
            candidates.conditions()


@pytest.mark.parametrize("ideal,behind,want", [(400.0, 900.0, (900.0, "rise behind the driver")),
                                               (900.0, 400.0, (900.0, "rise"))])
def test_worst_edge_counts_the_path_behind_the_driver(ideal, behind, want):
    """The worst edge is the greatest of the ideal edges and those behind the driver, whichever is the
    greater (unequal inputs, both orders); a path missing (no flip behind the driver) leaves none."""
    c = candidates.TYPICAL
    r = dict(edges={c: {"rise": ideal, "fall": 100.0}}, path={c: {"rise": behind, "fall": 200.0}})
    ps, cond, edge = candidates.worst_edge(r, (c,))
    assert (ps, edge) == want and cond == c
    assert candidates.worst_edge(dict(r, path={c: {"rise": None, "fall": 200.0}}), (c,)) is None

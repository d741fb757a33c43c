"""The level shifter on the kit's tools: the invariants on Magic's extraction of the drawn cell, and
the damaged copies LVS must catch (the undamaged copy through the same path passes)."""
import pytest

from etv import candidates, cdl, cells, damage, magic, rules, template, vddl

R, T = rules.default(), template.default()
SHIFTERS = [cells.cell_name(n, k) for n, k in cells.all_cells() if cells.is_level_shifter(cells.load_spec(n))]


@pytest.mark.parametrize("full", SHIFTERS)
def test_extracted_devices(gds_lib, full, tmp_path):
    """No pMOS on VDDL and every device thick-oxide at L >= gate.length in Magic's extraction; VDDL a
    port of its own."""
    spice = magic.extract(gds_lib, full, tmp_path, "lvs")
    text = spice.read_text()
    assert vddl.pmos_faults(text, full) == []
    assert vddl.device_faults(text, full, R) == []
    assert {"VDDL", "VPWR", "VGND", "A", "X"} <= set(magic.subckt_ports(spice, full))


def test_undamaged_copy_passes(pdk, tmp_path):
    d = cells.draw("lsup_pass", 1, R, T)
    assert damage.check_copy(d, tmp_path, ("lvs",)).lvs["ok"]


@pytest.mark.parametrize("make", [damage.bleed_contact_removed, damage.vddl_shorted_to_vpwr,
                                  damage.cross_node_cut, damage.cross_input_thin])
def test_damaged_caught_by_lvs(pdk, make, tmp_path):
    r = damage.check_copy(make(), tmp_path, ("lvs",)).lvs
    assert not r["ok"], r


def test_lvs_of_a_candidate(pdk, tmp_path, monkeypatch):
    """A candidate's drawing against its own CDL matches; against a candidate 5 nm narrower in one
    device it does not (the size step checks each candidate this way)."""
    from etv import check, gds
    spec = cells.load_spec("lsup_pass")
    name, size = cells.sizing_of(spec, 1)
    table = dict(cells.load_candidates(spec), narrower=dict(size, rn=dict(size["rn"], w=size["rn"]["w"] - R.grid)))
    monkeypatch.setattr(cells, "load_candidates", lambda s: table)
    d = cells.draw("lsup_pass", 1, R, T, sizing=name)
    path = gds.write([d], tmp_path / "cand.gds")
    assert check.lvs_cell(path, d.name, tmp_path / "own", T, sizing=name) == (True, "match")
    ok, summary = check.lvs_cell(path, d.name, tmp_path / "other", T, sizing="narrower")
    assert not ok and "W=845nm" in summary, summary


# --- the pass-to-bleed ratio inverted: LVS-clean against its own CDL, caught by the function check ---

@pytest.fixture(scope="module")
def inverted(tmp_path_factory):
    d, size = damage.ratio_inverted()
    work = tmp_path_factory.mktemp("ratio_inverted")
    return d, size, work, damage.function_check(d, work / "damaged", *damage.lowest_stated())


def test_ratio_inverted_caught_by_the_function_check(pdk, inverted):
    """At the slow corner and the lowest stated VDDL the damaged cell's X never falls (the bleed holds
    PASS up); the library's own sizing, checked the same way, follows A both ways."""
    d, _, work, faults = inverted
    assert any(f.startswith("fall: X does not cross") for f in faults), faults
    good = cells.draw("lsup_pass", 1, rules.default(), template.default())
    assert damage.function_check(good, work / "good", *damage.lowest_stated()) == []


def test_ratio_inverted_is_lvs_clean_against_its_own_cdl(pdk, inverted):
    """The damage is in the sizing, not the wiring: LVS against the damaged sizing's CDL matches, so
    only the function check can catch it."""
    from etv import check, gds
    d, size, work, _ = inverted
    path = gds.write([d], work / "lvs" / f"{d.name}.gds")
    ok, summary = check.lvs_cell(path, d.name, work / "lvs" / "run", template.default(), sizing=size)
    assert ok, summary


def test_ratio_inverted_is_inverted():
    """The damaged sizing's pass-to-bleed W/L ratio is below 1 (the drawn one is above the sweep's threshold)."""
    spec = cells.load_spec("lsup_pass")
    own = cells.sizing_of(spec, 1)[1]
    bad = dict(own, **damage.RATIO_INVERTED)
    ratio = lambda s: (s["pass"]["m"] * s["pass"]["w"] / s["pass"]["l"]) / (s["bleed"]["m"] * s["bleed"]["w"] / s["bleed"]["l"])
    assert ratio(bad) < 1 < ratio(own)


# --- the cross-coupled shifter's damaged copies: the undamaged cell through the same paths passes ----

def test_cross_undamaged_passes_lvs_and_soa(pdk, tmp_path):
    d = cells.draw("lsup_cross", 1, R, T)
    assert damage.check_copy(d, tmp_path / "lvs", ("lvs",)).lvs["ok"]
    assert damage.soa_check(d, tmp_path / "soa", candidates.TYPICAL) == []


def test_cross_gates_swapped_caught(pdk, tmp_path):
    """The library drawing against the CDL with MP1's and MP2's gates swapped: no match; against its
    own CDL through the same path: match."""
    d = cells.draw("lsup_cross", 1, R, T)
    assert damage.lvs_against(d, damage.cross_gates_swapped_cdl(), tmp_path / "swapped")[0] is False
    assert damage.lvs_against(d, cdl.netlist("lsup_cross", 1, T), tmp_path / "own") == (True, "match")


def test_cross_input_thin_caught_by_soa(pdk, tmp_path):
    """MIN drawn as the 1.8 V twin: the SOA check names both of its fingers, each past 3 V between
    drain and source (N1 swings to VPWR), and no thick device."""
    faults = damage.soa_check(damage.cross_input_thin(), tmp_path, candidates.TYPICAL)
    assert len(faults) == 2 and all("(sky130_fd_pr__nfet_01v8)" in f for f in faults), faults
    volts = [float(f.split(" sees ")[1].split()[0]) for f in faults]
    assert all(v > 3.0 for v in volts) and all(" d-s " in f or " s-d " in f for f in faults), faults

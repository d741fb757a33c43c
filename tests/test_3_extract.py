"""Extraction for simulation: the R+C netlist (extresist's resistance network) holds each net's own
capacitance, the C-only extraction's, with no coupling cap counted again to the substrate (Magic
issue #550, mended in etv/magic.py true_caps). The comparison is caught just past 1 % on each side
and by the #550 damage itself."""
import collections
import re

import pytest

from etv import char, flow, kit, magic
from etv import spec as etv_spec
from etv.run import ToolError

LOGIC = char.logic_cells()
REL = etv_spec.limit("extraction_cap_rel")     # each net's total C, R+C against C-only: the specification's
PIN_MIN_AF, MAX_AF_PER_UM2 = 100.0, 1000.0
# (factor on one net's total, faults): 1.1 % past the limit on each side, 0.9 % inside
STEPS = [(1.011, 1), (0.989, 1), (1.009, 0), (0.991, 0)]
KIT_CELL = "sky130_fd_sc_hvl__buf_1"    # a kit cell with an internal net (A -> a_84_81# -> X)


def both(gds, top, work):
    """(R+C netlist, C-only netlist, {R+C node: net}) of `top`, extracted in `work`."""
    rc = magic.extract(gds, top, work / "rc", "rc")
    c = magic.extract(gds, top, work / "c", "c")
    return rc.read_text(), c.read_text(), magic.rc_nets(rc)


@pytest.fixture(scope="module")
def extractions(gds_lib):
    """Each logic cell: the R+C netlist characterisation simulates (extracted again when stale), and
    the C-only one: {cell: (rc text, c text, {rc node: net})}."""
    out = {}
    for cell in LOGIC:
        rc = char.netlist(cell, flow.BUILD)
        c = magic.extract(gds_lib, cell, flow.BUILD / cell / "c", "c")
        out[cell] = (rc.read_text(), c.read_text(), magic.rc_nets(rc))
    return out


@pytest.fixture(scope="module")
def kit_cell(pdk, tmp_path_factory):
    return both(kit.hvl(f"cells/{KIT_CELL}.gds"), KIT_CELL, tmp_path_factory.mktemp("kit"))


# --- helpers: the netlists' elements, nodes mapped to nets -----------------------------------

def devices(spice, net_of):
    """Multiset of (model, sorted parameters, terminal nets) of the X lines."""
    out = collections.Counter()
    for line in spice.splitlines():
        if line.startswith("X"):
            plain = [t for t in line.split()[1:] if "=" not in t]
            params = tuple(sorted(t for t in line.split() if "=" in t))
            out[(plain[-1], params, tuple(net_of.get(t, t) for t in plain[:-1]))] += 1
    return out


def parasitic_resistors(spice):
    """(a, b) of each R line with a value and no model."""
    return [tuple(x.split()[1:3]) for x in spice.splitlines()
            if x.startswith("R") and re.fullmatch(r"R\S* \S+ \S+ [-+0-9.eE]+", x.strip())]


def nodes(spice):
    """Every node named by an X, R or C line, and the subcircuit's ports."""
    out = set()
    for line in spice.splitlines():
        t = [x for x in line.split() if "=" not in x]
        if line.startswith("X"):
            out.update(t[1:-1])
        elif line[:1] in ("R", "C"):
            out.update(t[1:3])
        elif line.startswith(".subckt"):
            out.update(t[2:])
    return out


def check_mapping(rc, c, nets):
    """The sub-node -> net mapping is the netlists' own: every R+C node maps onto a C-only net and
    every C-only net is reached, every resistor lies within one net, and the devices, terminals
    mapped, are the C-only netlist's one for one."""
    assert {nets.get(n, n) for n in nodes(rc)} == nodes(c)
    rs = parasitic_resistors(rc)
    assert rs, "no resistor: not an R+C netlist"
    assert all(nets[a] == nets[b] for a, b in rs)
    assert devices(rc, nets) == devices(c, {})


def pin_cap_faults(totals, pins, area_um2):
    """Pin nets whose total capacitance (aF) is outside the sanity bound: at least 0.1 fF (a pin
    runs across the cell on li1 or met1) and under 1 fF per um2 of cell area (several times what
    the layers a cell uses, poly, li1, met1 and the nwell, give per um2 even stacked)."""
    hi = MAX_AF_PER_UM2 * area_um2
    return [f"{p}: {totals.get(p, 0.0):.6g} aF outside [{PIN_MIN_AF:g}, {hi:g}]"
            for p in pins if not PIN_MIN_AF <= totals.get(p, 0.0) < hi]


def grounded_caps_of(spice, net, nets, ground):
    """Names of the C lines between a node of `net` and the substrate node `ground`."""
    return [t[0] for t in (x.split() for x in spice.splitlines() if x.startswith("C"))
            if {nets.get(t[1], t[1]), nets.get(t[2], t[2])} == {net, ground}]


def with_cap(spice, line):
    """The netlist with one more C line before .ends."""
    return spice.replace("\n.ends", f"\n{line}\n.ends", 1)


def moved_cap(spice, name, delta_af):
    """The netlist with C line `name` changed by delta_af."""
    out = []
    for x in spice.splitlines():
        t = x.split()
        if t and t[0] == name:
            x = f"{t[0]} {t[1]} {t[2]} {(magic.spice_value_af(t[3]) + delta_af) / 1000:.9g}f"
        out.append(x)
    return "\n".join(out) + "\n"


# --- the cells --------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", LOGIC)
def test_rc_mapping(extractions, cell):
    check_mapping(*extractions[cell])


@pytest.mark.parametrize("cell", LOGIC)
def test_mapping_check_catches_a_wrong_net(extractions, cell):
    """One sub-node of A mapped to Y: the device check fails."""
    rc, c, nets = extractions[cell]
    sub = next(n for n, net in sorted(nets.items()) if net == "A" and n != "A")
    with pytest.raises(AssertionError):
        check_mapping(rc, c, dict(nets, **{sub: "Y"}))


@pytest.mark.parametrize("cell", LOGIC)
def test_rc_capacitance_is_c_only(extractions, cell):
    """Each net's total C (to the substrate and to other nets, over all its sub-nodes) in the R+C
    netlist within 1 % of the C-only netlist's."""
    rc, c, nets = extractions[cell]
    ref = magic.net_caps(c)
    rec = char.cell_record(cell)
    assert set(ref) >= set(rec["pins"]) | set(rec["supplies"])
    assert magic.cap_faults(magic.net_caps(rc, nets), ref, REL) == []


@pytest.mark.parametrize("cell", LOGIC)
def test_pin_net_capacitance_sane(extractions, cell):
    rec = char.cell_record(cell)
    pins = list(rec["pins"]) + rec["supplies"]
    rc, _, nets = extractions[cell]
    assert pin_cap_faults(magic.net_caps(rc, nets), pins, rec["area"]) == []


def test_pin_net_bound_limits():
    hi = MAX_AF_PER_UM2 * 5.0
    assert pin_cap_faults({"A": PIN_MIN_AF * 1.01, "Y": hi * 0.99}, ["A", "Y"], 5.0) == []
    assert len(pin_cap_faults({"A": PIN_MIN_AF * 0.99, "Y": hi * 1.01}, ["A", "Y"], 5.0)) == 2
    assert len(pin_cap_faults({"A": PIN_MIN_AF}, ["A", "Y"], 5.0)) == 1      # Y missing: 0 aF


# --- the comparison at its limits, on the real netlists ---------------------------------------

@pytest.mark.parametrize("cell", LOGIC)
def test_issue_550_damage_caught(extractions, cell):
    """Net A's coupling caps added again as caps to the substrate on A (what Magic's R+C netlist
    did): the comparison fails, on A."""
    rc, c, nets = extractions[cell]
    ref = magic.net_caps(c)
    coupling = [(n, v) for (_, a, b), v in magic.spice_caps(rc).items()
                for n in (a, b) if nets.get(n, n) == "A" and "VNB" not in (nets.get(a, a), nets.get(b, b))]
    assert coupling
    damaged = rc
    for k, (node, v) in enumerate(coupling):
        damaged = with_cap(damaged, f"Cdup{k} {node} VNB {v / 1000:.9g}f")
    faults = magic.cap_faults(magic.net_caps(damaged, nets), ref, REL)
    assert any(f.startswith("A:") for f in faults), faults


@pytest.mark.parametrize("factor,faults", STEPS)
@pytest.mark.parametrize("cell", LOGIC)
def test_comparison_limit(extractions, cell, factor, faults):
    """Net A's total moved by 1.1 % (either way) is a fault on A; by 0.9 % none."""
    rc, c, nets = extractions[cell]
    ref = magic.net_caps(c)
    caps = magic.spice_caps(rc)
    names = grounded_caps_of(rc, "A", nets, "VNB")
    biggest = max(names, key=lambda n: next(v for k, v in caps.items() if k[0] == n))
    moved = moved_cap(rc, biggest, (factor - 1) * magic.net_caps(rc, nets)["A"])
    bad = magic.cap_faults(magic.net_caps(moved, nets), ref, REL)
    assert [f.split(":")[0] for f in bad] == ["A"] * faults, bad


def test_cap_faults_rel():
    assert magic.cap_faults({"A": 101.0}, {"A": 100.0}) == []
    assert len(magic.cap_faults({"A": 101.1}, {"A": 100.0})) == 1
    assert len(magic.cap_faults({"A": 98.9}, {"A": 100.0})) == 1
    assert len(magic.cap_faults({}, {"A": 100.0})) == 1


def test_spice_values():
    assert [magic.spice_value_af(v) for v in ("0.02073f", "1.2p", "3e-15", "5a", "0", "2fF")] == \
        pytest.approx([20.73, 1.2e6, 3000.0, 5.0, 0.0, 2000.0])
    with pytest.raises(ValueError):
        magic.spice_value_af("1meg")


# --- the mend itself --------------------------------------------------------------------------

@pytest.mark.parametrize("cell", LOGIC)
def test_magic_alone_double_counts(extractions, cell):
    """Magic's own R+C netlist (kept beside ours) is the #550 damage: A over 1 % high."""
    raw = (flow.BUILD / cell / "rc" / f"{cell}.rc.magic.spice").read_text()
    rc, c, nets = extractions[cell]
    faults = magic.cap_faults(magic.net_caps(raw, nets), magic.net_caps(c), REL)
    assert any(f.startswith("A:") for f in faults), faults


@pytest.mark.parametrize("scale,ok", [(1.0011, False), (0.9989, False), (1.0009, True), (0.9991, True)])
def test_issue_550_pattern_check(extractions, scale, ok):
    """true_caps mends only Magic's netlist as #550 leaves it: its total C moved by 0.11 % is
    refused, by 0.09 % mended; our own (mended) netlist is refused."""
    cell = LOGIC[0]
    work = flow.BUILD / cell / "rc"
    ext, res = magic.read_ext(work / f"{cell}.ext"), magic.read_res_ext(work / f"{cell}.res.ext")
    raw = (work / f"{cell}.rc.magic.spice").read_text()
    caps = magic.spice_caps(raw)
    total = sum(caps.values())
    name = max(caps, key=caps.get)[0]
    moved = moved_cap(raw, name, (scale - 1) * total)
    if ok:
        assert magic.true_caps(moved, ext, res)
    else:
        with pytest.raises(ToolError, match="#550"):
            magic.true_caps(moved, ext, res)
    with pytest.raises(ToolError, match="#550"):
        magic.true_caps(extractions[cell][0], ext, res)


def test_kit_cell_with_internal_net(kit_cell):
    """A kit cell whose internal net extresist renames entirely (killnode): Magic alone loses that
    net's own and coupling capacitance; the mended netlist holds every net's C-only total."""
    rc, c, nets = kit_cell
    check_mapping(rc, c, nets)
    assert "a_84_81#" in set(nets.values()) and "a_84_81#" not in nodes(rc)
    assert magic.cap_faults(magic.net_caps(rc, nets), magic.net_caps(c), REL) == []


def test_unknown_mode(tmp_path):
    with pytest.raises(ValueError, match="mode"):
        magic.extract(tmp_path / "x.gds", "x", tmp_path, "r")

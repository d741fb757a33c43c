"""The shared cases on the up-shifters, run as they stand from ../shared/cases (never copied): each run
of c-01-real-driver (the cell behind the kit's hd inv_1, as the case states), of c-02-stated-vddl-range
(each up-shifter at VDDL values of its stated range) and of c-06-1v8-gates (the cell behind the kit's
hd nand2_1, nand4_1 and inv_1, the run's input toggled and the others at VDDL), each with its own verdict.
A run the cell cannot meet is a listed miss of the specification ([listed_misses]: strict xfail, an
UNMET.md row); it stays in and runs every time. Only the verdict failing (VerdictMiss, tests/conftest.py)
is the listed miss: every value of a run is read and checked first (read_run: a bad one is a CaseError
naming the case file, the run and the key), and a run that cannot be read or simulated fails the suite.
c-07-listed-miss-garbled (c-01 with its listed runs' temperature garbled) is run as c-01 is run, to
hold that.

Each run builds the bench the case describes from the library's own pieces: the cell's R+C extraction
(char.netlist, as for its Liberty), the kit's combined models at the case's section and temperature,
X loaded with the case's 5 fF, the input a 0.2 ns (20-80 %) ramp with 20 ns per edge
(etv/shiftbench.py pulses; held here to the case's numbers), and the case's verdict: within 20 ns of
each edge X ends within 10 % of the rail opposite to where it was (shiftbench.flip_faults)."""
import math
import re
import tomllib

import pytest

import etv
from conftest import verdict
from etv import ROOT, char, liberty, shiftbench
from etv import spec as etv_spec

CASES = ROOT.parent / "shared" / "cases"
# the cases' own numbers (their header comments), which the bench must use
CASE_SLEW, CASE_LOAD, CASE_WINDOW, CASE_BAND = 0.2, 0.005, 20.0, 0.10


def case_path(name):
    path = CASES / name / "case.toml"
    assert path.exists(), f"{path}: the case is missing (../shared beside the repository)"
    return path


def case(name):
    return tomllib.loads(case_path(name).read_text())


# c-01's driver, as its header states: the kit's hd inv_1 powered from VDDL, its Y on A
C01_DRIVER, C01_TOGGLED = "sky130_fd_sc_hd__inv_1", "A"
# c-06's drivers (its header): the run's kit cell powered from VDDL, its output Y on A, the run's
# toggled input on the ramp, every other input held at VDDL
CASE_OUTPUT, CASE_HELD = "Y", "VDDL"


def test_bench_uses_the_cases_numbers():
    c = shiftbench.config()
    assert (c["slew"], c["loads"][0], c["window"], c["band"]) == (CASE_SLEW, CASE_LOAD, CASE_WINDOW, CASE_BAND)


# --- reading a case's run ---------------------------------------------------------------------------

class CaseError(Exception):
    """A case's run the bench cannot be given: one line naming the case file, the run, the key and the
    bad value. Never a verdict: a listed run that raises it fails the test suite."""


def is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def read_run(path, data, i, vddl_list=False):
    """The bench's inputs of run `i` of a case (`data`, read from `path`): {name, cell, section,
    temperature, vpwr, vddls, driver, toggled, expect}, each value checked: section, expect, cell (the
    run's, else the case's: a level shifter of the library), driver and toggled (where present) are
    strings, temperature a number, VPWR a number above 0, VDDL a number above 0 or (`vddl_list`) a
    list of them. A bad value is a CaseError."""
    runs = data.get("run")
    if not isinstance(runs, list) or not 0 <= i < len(runs) or not isinstance(runs[i], dict):
        raise CaseError(f"{path}: no run {i + 1} (the case's [[run]] tables)")
    run = runs[i]
    name = run.get("name", f"{i + 1}")
    where = f"{path}: run '{name}'"

    def value(key, ok, what, default=None, table=run):
        if key not in table:
            if default is not None:
                return default
            raise CaseError(f"{where}: no {key}")
        v = table[key]
        if not ok(v):
            raise CaseError(f"{where}: {key} {v!r} is {what}")
        return v

    def text(v):
        return isinstance(v, str) and v.strip() != ""

    def positive(v):
        return is_number(v) and v > 0

    if not text(name):
        raise CaseError(f"{path}: run {i + 1}: name {name!r} is no text")
    shifters = shiftbench.library_shifters()
    cell = value("cell", lambda v: v in shifters, "no level shifter of the library",
                 table=run if "cell" in run else data)
    vddl = run.get("VDDL")
    if vddl_list and isinstance(vddl, list):
        value("VDDL", lambda v: v and all(positive(x) for x in v), "no list of numbers above 0")
        vddls = [float(x) for x in vddl]
    else:
        vddls = [float(value("VDDL", positive, "no number above 0"))]
    return dict(name=name, cell=cell,
                section=value("section", text, "no model section"),
                temperature=float(value("temperature", is_number, "no number")),
                vpwr=float(value("VPWR", positive, "no number above 0")), vddls=vddls,
                driver=value("driver", text, "no cell name", default=""),
                toggled=value("toggled", text, "no pin name", default=""),
                expect=value("expect", text, "no text"))


GOOD_RUN = dict(name="tt", section="tt", temperature=25.0, VPWR=3.3, VDDL=1.8, expect="X follows")
# (key, value, vddl_list, what the error says after "<key> <value>"); None: the value is taken
BAD_VALUES = [
    ("temperature", "hot", False, "is no number"), ("temperature", True, False, "is no number"),
    ("temperature", 25, False, None), ("temperature", -40, False, None),
    ("VPWR", "3.3", False, "is no number above 0"), ("VPWR", 0, False, "is no number above 0"),
    ("VDDL", [1.65, 1.8], False, "is no number above 0"), ("VDDL", [1.65, 1.8], True, None),
    ("VDDL", [1.65, "1v8"], True, "is no list of numbers above 0"), ("VDDL", [], True, "is no list of numbers above 0"),
    ("section", 1, False, "is no model section"), ("section", "", False, "is no model section"),
    ("cell", "etv130_hv__inv_1", False, "is no level shifter of the library"),
    ("driver", 7, False, "is no cell name"), ("toggled", "", False, "is no pin name"),
    ("expect", ["X follows"], False, "is no text"),
]


@pytest.mark.parametrize("key,bad,vddl_list,what", BAD_VALUES, ids=[f"{k}={v!r}" for k, v, _, _ in BAD_VALUES])
def test_read_run_checks_each_value(key, bad, vddl_list, what, tmp_path):
    """read_run (no build, no simulation): a run with one value changed is refused in one line naming
    the case file, the run, the key and the value, or (what None) read as the number(s) it is."""
    path = tmp_path / "case.toml"
    data = {"cell": "etv130_hv__lsup_pass_1", "run": [dict(GOOD_RUN, **{key: bad})]}
    if what is None:
        r = read_run(path, data, 0, vddl_list)
        assert {"temperature": r["temperature"], "VDDL": r["vddls"]}[key] == bad
        return
    with pytest.raises(CaseError) as e:
        read_run(path, data, 0, vddl_list)
    assert str(e.value) == f"{path}: run 'tt': {key} {bad!r} {what}"


def test_read_run_names_a_missing_key(tmp_path):
    data = {"cell": "etv130_hv__lsup_pass_1", "run": [{k: v for k, v in GOOD_RUN.items() if k != "VPWR"}]}
    with pytest.raises(CaseError, match=r"case\.toml: run 'tt': no VPWR$"):
        read_run(tmp_path / "case.toml", data, 0)
    assert read_run(tmp_path / "case.toml", {"cell": "etv130_hv__lsup_pass_1", "run": [GOOD_RUN]}, 0) == dict(
        name="tt", cell="etv130_hv__lsup_pass_1", section="tt", temperature=25.0, vpwr=3.3, vddls=[1.8],
        driver="", toggled="", expect="X follows")


def condition(r):
    """The bench's condition of a read run (read_run)."""
    return dict(section=r["section"], temperature=r["temperature"], voltage=r["vpwr"])


def number_text(v):
    return f"{v:g}" if is_number(v) else str(v)


def run_id(run):
    """A c-02 run's test id: cell, section, temperature, VDDL values (a value that is no number as it
    stands: read_run refuses it when the run runs)."""
    v = run.get("VDDL") if isinstance(run.get("VDDL"), list) else [run.get("VDDL")]
    short = str(run.get("cell", "")).removeprefix("etv130_hv__")
    return "_".join(x for x in (short, f"{run.get('section')}_{number_text(run.get('temperature'))}C",
                                "-".join(number_text(x) for x in v)) if x)


def runs_of(name):
    """The runs of case `name` to parametrize over (one empty run when the case is missing: its test
    then fails naming the missing file)."""
    path = CASES / name / "case.toml"
    return tomllib.loads(path.read_text())["run"] if path.exists() else [{}]


C01, C02, C07 = runs_of("c-01-real-driver"), runs_of("c-02-stated-vddl-range"), runs_of("c-07-listed-miss-garbled")
C06 = runs_of("c-06-1v8-gates")
NETLISTS = {}


@pytest.fixture
def netlist_of(request):
    """netlist_of(cell): the cell's R+C netlist (char.netlist, as for its Liberty), the library's GDS
    made first; asked for only once a run has been read."""
    def get(cell):
        request.getfixturevalue("gds_lib")
        if cell not in NETLISTS:
            NETLISTS[cell] = char.netlist(cell)
        return NETLISTS[cell]
    return get


def run_as_c01(name, i, netlist_of, work):
    """Run `i` of case `name` on c-01's bench: the cell behind the specification's weakest 1.8 V
    driver on VDDL ([input_drive] vddl), and c-01's verdict: X follows the driver at each edge
    (VerdictMiss otherwise). A run that cannot be read (CaseError), asks for another verdict or
    driver, or cannot be simulated raises something else."""
    path = case_path(name)
    r = read_run(path, tomllib.loads(path.read_text()), i)
    where = f"{path}: run '{r['name']}'"
    if r["expect"] != "X follows":
        raise CaseError(f"{where}: expect {r['expect']!r} is not c-01's verdict 'X follows'")
    if r["driver"] not in ("", C01_DRIVER) or r["toggled"] not in ("", C01_TOGGLED):
        raise CaseError(f"{where}: driver {r['driver']!r}, toggled {r['toggled']!r}: c-01's bench drives A "
                        f"from {C01_DRIVER} alone")
    behind(r, case_driver(C01_DRIVER, C01_TOGGLED, where), netlist_of, work)


def case_driver(cell, toggled, where):
    """The driver a case describes (shiftbench.driver's dict): kit cell `cell` powered from VDDL, its
    output CASE_OUTPUT on A, `toggled` on the ramp, every other input held at CASE_HELD. A cell
    without that output or input is a CaseError naming `where`."""
    try:
        _, ports = shiftbench.kit_ports(cell, where)
    except etv.InputError as e:
        raise CaseError(str(e)) from None
    inputs = [p for p in ports if p not in shiftbench.DRIVER_SUPPLIES and p != CASE_OUTPUT]
    if CASE_OUTPUT not in ports or toggled not in inputs:
        raise CaseError(f"{where}: driver {cell} ({' '.join(ports)}) has no output {CASE_OUTPUT} or no input {toggled}")
    return shiftbench.driver(dict(cell=cell, output=CASE_OUTPUT, toggled=toggled,
                                  held={p: CASE_HELD for p in inputs if p != toggled}), where)


def behind(r, drv, netlist_of, work):
    """Run `r` (read_run) behind driver `drv`: one pulse of the driver's toggled input; SOA faults are
    errors, X not following the driver the verdict (VerdictMiss)."""
    cell = r["cell"]
    (got,), soa = shiftbench.pulses(cell, netlist_of(cell), condition(r), r["vddls"], drv, work)
    assert not soa, soa
    verdict(got["flips"], f"{cell} at {r['name']} behind {drv['cell']}: {'; '.join(got['faults'])}")


@pytest.mark.parametrize("i", range(len(C01)), ids=[r.get("name", "missing") for r in C01])
def test_c01_real_driver(i, netlist_of, tmp_path):
    """c-01: the cell behind the kit's hd inv_1 on VDDL; X must follow the driver at each edge."""
    run_as_c01("c-01-real-driver", i, netlist_of, tmp_path)


def no_netlist(cell):
    pytest.fail(f"{cell}: a netlist asked for before the run was read")


@pytest.mark.parametrize("i", range(len(C07)), ids=[str(r.get("name", "missing")) for r in C07])
def test_c07_garbled_run_is_no_listed_miss(i, netlist_of, tmp_path):
    """c-07 (c-01 with its two listed runs' temperature garbled), each run as c-01 is run: a run whose
    expect is 'error: <key> ...' raises a CaseError naming the case file, the run and that key, before
    any simulation (c-01's listed misses are VerdictMiss alone, so these fail the suite, never xfail);
    a run that expects 'X follows' runs c-01's bench and passes. No run of c-07 is a listed miss."""
    path = case_path("c-07-listed-miss-garbled")
    run = C07[i]
    if str(run.get("expect", "")).startswith("error:"):
        key = run["expect"].removeprefix("error:").split()[0]
        with pytest.raises(CaseError, match=rf"^{re.escape(str(path))}: run '{re.escape(run['name'])}': {key} .*$") as e:
            run_as_c01("c-07-listed-miss-garbled", i, no_netlist, tmp_path)
        assert "\n" not in str(e.value) and "temperature" in str(e.value)
    else:
        assert run.get("expect") == "X follows", f"{path}: run {run.get('name')}: expect {run.get('expect')!r}"
        run_as_c01("c-07-listed-miss-garbled", i, netlist_of, tmp_path)


@pytest.mark.parametrize("i", range(len(C06)), ids=[str(r.get("name", "missing")) for r in C06])
def test_c06_1v8_gates(i, netlist_of, tmp_path):
    """c-06: the up-shifter behind ordinary 1.8 V cells of the kit's hd library (the run's driver, its
    toggled input on the ramp, the others at VDDL); X must follow the driver's output at each edge."""
    path = case_path("c-06-1v8-gates")
    r = read_run(path, tomllib.loads(path.read_text()), i)
    where = f"{path}: run '{r['name']}'"
    if r["expect"] != "X follows":
        raise CaseError(f"{where}: expect {r['expect']!r} is not c-06's verdict 'X follows'")
    if not r["driver"] or not r["toggled"]:
        raise CaseError(f"{where}: no driver or toggled input")
    behind(r, case_driver(r["driver"], r["toggled"], where), netlist_of, tmp_path)


def stated(cell, vpwr):
    """(corner, [low, high] V, {edge: Liberty ps at the case's slew and load}) of the committed Liberty
    of VPWR `vpwr` that carries `cell`, or None."""
    for k in char.corner_names():
        if abs(char.supply_level("VPWR", k) - vpwr) < 1e-9:
            lib = liberty.parse_liberty(liberty.committed_path(k).read_text())
            if cell not in lib["cells"]:
                return None
            group = next(g for g in lib["tree"].get_groups("cell") if liberty.name_of(g) == cell)
            rng = next([float(liberty.scalar(v)) for v in a.value] for a in group.attributes
                       if a.name == "input_voltage_range")
            t = lib["cells"][cell]["pins"]["X"]["timing"][0]
            return k, rng, {e: liberty.lookup(t[f"cell_{e}"], CASE_SLEW, CASE_LOAD) * 1000 for e in ("rise", "fall")}
    return None


@pytest.mark.parametrize("i", range(len(C02)), ids=[run_id(r) if r else "missing" for r in C02])
def test_c02_stated_vddl_range(i, netlist_of, tmp_path):
    """c-02: X follows the ideal ramp at each VDDL; where the run asks for a delay the library states,
    the VDDL lies in the stated range of the committed Liberty of the same VPWR, which carries the
    cell, and each edge is at most the specification's vddl_range_delay_rel slower than that Liberty's
    (the range's promise). Delays are reported beside the Liberty's. Those are the verdict
    (VerdictMiss); a run that cannot be read is a CaseError."""
    path = case_path("c-02-stated-vddl-range")
    r = read_run(path, tomllib.loads(path.read_text()), i, vddl_list=True)
    if r["expect"] not in ("X follows at each VDDL", "X follows, with a delay the library states for this VDDL"):
        raise CaseError(f"{path}: run '{r['name']}': expect {r['expect']!r} is no verdict of c-02")
    cell, vddls = r["cell"], r["vddls"]
    got, soa = shiftbench.pulses(cell, netlist_of(cell), condition(r), vddls, False, tmp_path)
    assert not soa, soa
    lib = stated(cell, r["vpwr"])
    report = "; ".join(f"VDDL {g['vddl']:g} V: " + (f"rise/fall {g['delays']['rise']}/{g['delays']['fall']} ps"
                                                   if g["flips"] else "no flip: " + ", ".join(g["faults"]))
                       for g in got) + (f"; the {lib[0]} Liberty: {lib[2]['rise']:.1f}/{lib[2]['fall']:.1f} ps, "
                                        f"stated range {lib[1][0]:g}-{lib[1][1]:g} V" if lib else "")
    verdict(all(g["flips"] for g in got), report)
    if "delay the library states" in r["expect"]:
        rel = etv_spec.limit("vddl_range_delay_rel")
        verdict(lib is not None, f"no Liberty of VPWR {r['vpwr']:g} V carries {cell}: {report}")
        k, (lo, hi), want = lib
        verdict(all(lo <= L <= hi for L in vddls), f"VDDL outside the {k} Liberty's stated range: {report}")
        for g in got:
            for e, d in g["delays"].items():
                verdict(d <= want[e] * (1 + rel), f"{e} over the {k} Liberty's by more than {rel:.0%}: {report}")

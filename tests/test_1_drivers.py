"""The weakest 1.8 V driver, cheaply (no simulation): the committed survey rules/driver-report.md
(make drivers, etv/drivers.py) parses, its rows are in the survey's order, and the specification's
[input_drive.vddl] is its first row at every condition; the least-current choice on unequal inputs
in both orders; the Liberty and log readers on garbled input."""
import copy
import re

import pytest

from etv import InputError, drivers, shiftbench, spec
from etv.run import ToolError

TEXT = drivers.REPORT.read_text()
REPORT, LEFT = drivers.parse(TEXT)


def test_report_covers_every_liberty_corner_in_order():
    assert list(REPORT) == list(drivers.conditions())
    assert drivers.order_faults(REPORT) == []
    assert all(len(rows) > 300 for rows in REPORT.values())


def test_spec_names_the_weakest_at_every_corner():
    assert drivers.driver_faults(REPORT, drivers.spec_driver()) == []


def test_spec_driver_places_every_port():
    """The bench can build it: each port of the kit cell on a bench node (shiftbench.driver)."""
    d = shiftbench.driver()
    assert d["cell"] == drivers.spec_driver()["cell"] and "a" in d["nodes"] and "in" in d["nodes"]


def test_the_second_weakest_is_not_enough():
    """The specification naming the report's second row fails at each corner, one line each."""
    second = {}
    for k, rows in REPORT.items():
        cell, w = rows[1]
        second[k] = dict(cell=cell, output=w["output"], toggled=w["toggled"],
                         held=drivers.held(w["inputs"], w["vector"], w["toggled"]))
    k0 = next(iter(REPORT))
    faults = drivers.driver_faults(REPORT, second[k0])
    assert len(faults) == len(REPORT) and all("the weakest is" in f for f in faults)


def row_line(cell):
    return next(line for line in TEXT.splitlines() if line.startswith(f"| {cell} |"))


def with_sinks(cell, ua):
    """The report with the first `cell` row's current set to `ua` (the row's text as written)."""
    line = row_line(cell)
    cells = line.split(" | ")
    cells[5] = f"{ua:.3f}"
    return TEXT.replace(line, " | ".join(cells), 1)


@pytest.mark.parametrize("delta,caught", [(-0.001, True), (0.0, False), (0.001, False)])
def test_a_row_just_under_the_first_is_out_of_order(delta, caught):
    """Another row edited to 0.001 uA under the first row's current is out of order (the first is then
    not the weakest); at the same current (a tie: by what it sources, a later row) or above, in order."""
    k = next(iter(REPORT))
    first, second = REPORT[k][0], REPORT[k][1]
    report, _ = drivers.parse(with_sinks(second[0], first[1]["sinks_uA"] + delta))
    faults = drivers.order_faults({k: report[k]})
    if caught:
        assert faults and second[0] in faults[0]
    elif first[1]["sinks_uA"] + delta == first[1]["sinks_uA"]:
        # a tie: in order only when the second sources no less than the first
        want = (second[1]["sources_uA"] or 0.0, second[0]) >= (first[1]["sources_uA"] or 0.0, first[0])
        assert (faults == []) == want
    else:
        assert faults == []


def test_two_rows_swapped_are_out_of_order():
    k = next(iter(REPORT))
    a, b = row_line(REPORT[k][0][0]), row_line(REPORT[k][2][0])
    text = TEXT.replace(a, "\0").replace(b, a, 1).replace("\0", b, 1)
    assert drivers.order_faults(drivers.parse(text)[0])


# --- the least current: unequal inputs, both orders ---------------------------------------------

STATES = [("11", "Y", 50e-6), ("01", "Y", -200e-6), ("10", "Y", 40e-6), ("00", "Y", -80e-6)]


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_is_the_least_sink_both_orders(order):
    """Two pull-down states of 50 and 40 uA: 40 is chosen in either order (the greatest would be 50);
    states that source, or within DRIVEN_A, are no pull-down."""
    states = STATES[::order] + [("11", "Z", 0.5e-6)]
    w = drivers.weakest(states, ["A", "B"])
    assert w["sinks_uA"] == 40.0 and w["vector"] == "10"
    # flipping A of '10' gives '00', which sources 80 uA: A is the toggled input, 80 what it sources
    assert w["toggled"] == "A" and w["sources_uA"] == 80.0


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_goes_to_the_weaker_pull_up_both_orders(order):
    """Two states sinking the same: the one whose toggled flip sources less, in either order."""
    states = [("11", "Y", 40e-6), ("01", "Y", -200e-6), ("10", "Y", 40e-6), ("00", "Y", -80e-6)][::order]
    w = drivers.weakest(states, ["A", "B"])
    assert w["vector"] == "10" and w["sources_uA"] == 80.0


def test_no_pull_down_state_is_none():
    assert drivers.weakest([("0", "Y", -1e-4), ("1", "Y", 0.9e-6)], ["A"]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_ordered_least_first_both_orders(order):
    rows = {"c_a": dict(sinks_uA=90.0, sources_uA=10.0), "c_b": dict(sinks_uA=45.0, sources_uA=300.0),
            "c_c": dict(sinks_uA=45.0, sources_uA=60.0), "c_d": None}
    got = [c for c, _ in drivers.ordered(dict(list(rows.items())[::order]))]
    assert got == ["c_c", "c_b", "c_a"]


def test_held_inputs_take_their_levels():
    assert drivers.held(["A1", "A2", "B1"], "110", "A1") == {"A2": "VDDL", "B1": "VGND"}


# --- garbled input ---------------------------------------------------------------------------------

LIB = """library (x) {
  cell ("k__a") {
    pin ("A") { direction : "input"; }
    pin ("Y") { direction : "output"; }
    pin ("M0") { direction : "internal"; }
    test_cell () { pin ("A") { direction : "input"; } }
  }
  cell ("k__b") {
    ff ("IQ", "IQN") { clocked_on : "CLK"; }
    pin ("CLK") { direction : "input"; }
    pin ("Q") { direction : "output"; }
  }
}
"""


def test_liberty_pins():
    got = drivers.liberty_pins(LIB)
    assert got == {"k__a": {"inputs": ["A"], "outputs": ["Y"], "sequential": False},
                   "k__b": {"inputs": ["CLK"], "outputs": ["Q"], "sequential": True}}


@pytest.mark.parametrize("new,words", [('pin ("Y") { direction : "inout"; }', "pin Y: direction inout"),
                                       ('pin ("Y") { }', "pin Y has no direction")])
def test_liberty_pins_garbled(new, words):
    text = LIB.replace('pin ("Y") { direction : "output"; }', new)
    with pytest.raises(InputError, match=words):
        drivers.liberty_pins(text)


ORDER = [("0", "Y"), ("0", "Z"), ("1", "Y"), ("1", "Z")]
LOG = "i(v0) = 1.0e-05\ni(v1) = -2.0e-05\ni(v0) = 3.0e-05\ni(v1) = -4.0e-05\n"


def test_currents_read_in_order():
    assert drivers.currents(LOG, ORDER) == [1e-5, -2e-5, 3e-5, -4e-5]


@pytest.mark.parametrize("log", [LOG.rsplit("i(v1)", 1)[0], LOG.replace("i(v1) = -2.0e-05\ni(v0)", "i(v0) = -2.0e-05\ni(v1)"),
                                 LOG.replace("3.0e-05", "3.0e-0x"), ""])
def test_currents_garbled_is_none(log):
    assert drivers.currents(log, ORDER) is None


@pytest.mark.parametrize("code,log,words", [
    (0, "i(v0) = 1e-5\n", r"ngspice\.log: not every current"),
    (1, "", r"ngspice failed \(exit status 1\)"),
    (-11, "", r"killed by signal 11"),
    (1, "Fatal error: detected during BSIM4v5.5.0 parameter checking for \n    model m.1 of device instance m.x0",
     r"the kit's model m\.1 of m\.x0 fails ngspice's BSIM4v5\.5\.0 parameter check")])
def test_a_run_that_fails_is_an_error(tmp_path, monkeypatch, code, log, words):
    """survey_cell on a run whose log lacks a line, that exits non-zero or dies, or whose models the
    kit's models refuse, fails naming why (never a zero or a skip); the refusal is ModelRefused, which
    the survey lists as left out."""
    net, lib, _ = drivers.library()
    cell = drivers.spec_driver()["cell"]
    monkeypatch.setattr(drivers, "run_tool", lambda *a, **k: (code, log))
    with pytest.raises(ToolError, match=words) as e:
        drivers.survey_cell(cell, lib[cell], net, drivers.conditions()[next(iter(REPORT))], tmp_path)
    assert isinstance(e.value, drivers.ModelRefused) == ("Fatal" in log)


def test_a_garbled_report_row_is_one_error():
    line = row_line(REPORT[next(iter(REPORT))][0][0])
    with pytest.raises(InputError, match=r"driver-report\.md:\d+: a row not read"):
        drivers.parse(TEXT.replace(line, line.replace(" | ", " ; ", 1)))


def test_left_out_cells_are_unmet_rows():
    rows = drivers.unmet_rows()
    assert [r[0] for r in rows] == sorted(LEFT) and all("not surveyed" in r[1] for r in rows)


def test_spec_driver_check_refuses_a_port_left_open():
    d = copy.deepcopy(drivers.spec_driver())
    d["held"].pop(next(iter(d["held"])))
    with pytest.raises(InputError, match=re.escape("do not place each signal port")):
        shiftbench.driver(d, "x")

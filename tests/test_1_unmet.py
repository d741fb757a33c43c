"""UNMET rows of a level shifter (etv/unmet.py shifter_rows) from a synthetic bench result: each
target just met gives no row, just missed (one step past) a row naming the figure and the value."""
import copy

import pytest

from etv import unmet

CELL = "etv130_hv__lsup_pass_1"
TARGETS = {CELL: {"delay_ps": {"tt": 200, "ss": 350}, "area_um2": 35.0, "static_vpwr_pA": {"tt": 10}}}
RANGE = [1.60, 1.98]


def condition(vddl, rise, fall, static=(5.0, 5.0), min_vddl=1.55, full=True):
    r = {"vddl": vddl, "min_vddl": {"value": min_vddl}}
    if full:
        r["loads"] = {"5 fF": {"delays": {"rise": rise, "fall": fall}}, "20 fF": {"delays": {"rise": 1e6, "fall": 1e6}}}
        r["static"] = {"A=0": {"vpwr_pA": static[0]}, "A=1": {"vpwr_pA": static[1]}}
    return r


def bench(**over):
    b = {"slew": 0.2, "cells": {CELL: {"library": True, "conditions": {
        "tt": condition(1.8, 150.0, 120.0), "ss": condition(1.6, 300.0, 250.0),
        "cold": condition(1.6, None, None, min_vddl=1.59, full=False)}},
        "kit_cell": {"library": False, "conditions": {"tt": condition(1.8, 9e9, 9e9, min_vddl=None)}}}}
    return b


def rows(b, area=30.0):
    return unmet.shifter_rows(b, TARGETS, {CELL: area}, RANGE)


def test_all_met_no_row():
    assert rows(bench()) == []


@pytest.mark.parametrize("cond,edge,limit", [("tt", "rise", 200), ("tt", "fall", 200), ("ss", "rise", 350),
                                              ("ss", "fall", 350)])
def test_delay_just_past(cond, edge, limit):
    for value, row in ((limit + 0.1, True), (limit, False)):
        b = bench()
        b["cells"][CELL]["conditions"][cond]["loads"]["5 fF"]["delays"][edge] = value
        got = rows(b)
        assert bool(got) == row, (value, got)
        if row:
            assert got == [(CELL, f"{cond} worst edge, 0.2 ns in, 5 fF, VDDL {1.8 if cond == 'tt' else 1.6:g} V",
                            f"<= {limit} ps", f"{value:.1f} ps", "make shiftbench")]


def test_delay_no_flip_is_a_row():
    b = bench()
    b["cells"][CELL]["conditions"]["ss"]["loads"]["5 fF"]["delays"]["rise"] = None
    assert [r[3] for r in rows(b)] == ["no flip"]


def test_area_just_past():
    assert rows(bench(), area=35.0) == []
    assert rows(bench(), area=35.01) == [(CELL, "area", "<= 35 um2", "35.01 um2", "make gds")]


@pytest.mark.parametrize("state,k", [("A=0", 0), ("A=1", 1)])
def test_static_just_past(state, k):
    for value, row in ((10.01, True), (10.0, False)):
        b = bench()
        b["cells"][CELL]["conditions"]["tt"]["static"][state]["vpwr_pA"] = value
        got = rows(b)
        assert [r[1] for r in got] == ([f"tt static I(VPWR), {state}"] if row else [])


@pytest.mark.parametrize("cond", ["tt", "ss", "cold"])
def test_vddl_range_just_past(cond):
    for value, row in ((1.601, True), (1.60, False), (None, True)):
        b = bench()
        b["cells"][CELL]["conditions"][cond]["min_vddl"]["value"] = value
        got = rows(b)
        assert [r[1] for r in got] == ([f"{cond} VDDL range"] if row else []), (value, got)
        if value is None:
            assert got[0][3] == "no flip up to 1.98 V"


def test_kit_cells_never_rows():
    b = copy.deepcopy(bench())
    assert all(r[0] == CELL for r in rows(b))


def test_render_lists_rows_by_section():
    r = [(CELL, "area", "<= 35 um2", "40.00 um2", "make gds")]
    text = unmet.render([r, [], [], []])
    assert f"| {CELL} | area | <= 35 um2 | 40.00 um2 | make gds |" in text and "No row" not in text
    assert "## Figures not met (1)" in text and "## Not built (0)" in text
    assert "No row: everything the specification asks is built and met." in unmet.render([[], [], [], []])
    for k in range(1, 4):
        sections = [[], [], [], []]
        sections[k] = [("x", "y", "z")[:len(unmet.SECTIONS[k][1])]]
        assert "No row" not in unmet.render(sections), k


@pytest.mark.parametrize("cond", ["tt", "ss", "cold"])
def test_min_vddl_target_just_past(cond):
    """A cell with a min_vddl_V target (0.9 V at every condition): a lowest flipping VDDL one mV above
    it is a row naming the condition, at it no row; a cell without the table has none."""
    targets = {CELL: dict(TARGETS[CELL], min_vddl_V={"tt": 0.9, "ss": 0.9, "cold": 0.9})}
    for value, row in ((0.901, True), (0.90, False), (None, True)):
        b = bench()
        for c in ("tt", "ss", "cold"):
            b["cells"][CELL]["conditions"][c]["min_vddl"]["value"] = 0.85
        b["cells"][CELL]["conditions"][cond]["min_vddl"]["value"] = value
        got = [r for r in unmet.shifter_rows(b, targets, {CELL: 30.0}, RANGE) if "lowest VDDL" in r[1]]
        assert [(r[1], r[2]) for r in got] == ([(f"{cond} lowest VDDL that flips", "<= 0.9 V")] if row else []), got
        if value is not None and row:
            assert got[0][3] == "flips only at VDDL >= 0.901 V"
        assert not [r for r in rows(b) if "lowest VDDL" in r[1]]

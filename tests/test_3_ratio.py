"""lsup_pass's pass-to-bleed ratio (etv/ratio.py): the committed report cells/lsup_pass/ratio-report.md
against the sweep run again today, every figure within ratio.TOLERANCE; the comparison sees one figure
just past it. (The candidates file's limits: tests/test_1_candidates.py.)"""
import pytest

from etv import candidates, ratio


@pytest.fixture(scope="module")
def fresh(pdk, tmp_path_factory):
    """The sweep run again, in a folder of its own: (measured dict, its report text)."""
    res = ratio.measure(tmp_path_factory.mktemp("ratio"))
    return res, ratio.render(res)


def test_committed_report_is_todays_sweep(fresh):
    assert ratio.faults(ratio.REPORT.read_text(), fresh[1]) == [], "regenerate it: make ratio"


def test_sweep_spans_the_threshold(fresh):
    """Each sweep's settled PASS falls as the pass device grows, starts above every switching point
    and ends below it: each threshold lies inside the sweep."""
    res = fresh[0]
    for s in res["sweeps"]:
        lv = s["levels"]
        assert all(a > b for a, b in zip(lv, lv[1:])), lv
    for p in res["pairs"]:
        lv = res["sweeps"][p["sweep"]]["levels"]
        assert lv[0] > p["vm"] > lv[-1] and p["threshold"] is not None
        assert ratio.RATIOS[0] < p["threshold"] < ratio.RATIOS[-1]


def test_every_candidate_lets_the_pass_device_win(fresh):
    """Every candidate's own open loop settles below its switching point, its ratio above the threshold."""
    for name, c in fresh[0]["candidates"].items():
        assert c["level"] < c["vm"] and c["ratio"] > c["threshold"], name


def scaled(text, k, factor):
    """The report with its k-th figure multiplied by `factor`."""
    m = list(ratio.NUMBER.finditer(text))[k]
    return text[:m.start()] + f"{float(m.group()) * factor:.9g}" + text[m.end():]


def test_one_figure_just_past_the_tolerance_fails():
    """Every figure of the committed report, moved 1.1 % either way, is caught (one fault, on its
    line); moved 0.9 %, passes. A zero figure moved to any other value is caught."""
    text = ratio.REPORT.read_text()
    figures = ratio.figures(text)[1]
    assert len(figures) > 50
    for k, v in enumerate(figures):
        if v == 0:
            bad = text[:list(ratio.NUMBER.finditer(text))[k].start()] + "0.001" + \
                text[list(ratio.NUMBER.finditer(text))[k].end():]
            assert len(ratio.faults(bad, text)) == 1
            continue
        for sign in (1, -1):
            past = ratio.faults(scaled(text, k, 1 + sign * 0.011), text)
            assert len(past) == 1 and past[0].startswith("line "), (k, v, past)
            assert ratio.faults(scaled(text, k, 1 + sign * 0.009), text) == [], (k, v)


def test_changed_words_fail():
    text = ratio.REPORT.read_text()
    assert ratio.faults(text.replace("bleed", "bled", 1), text)
    assert ratio.faults(text + "| extra | row |\n", text)


def test_open_loop_cuts_only_the_bleed_gate():
    """The open-loop subcircuit is the CDL template with the bleed's gate moved from XB to the held
    port, every other device as the template has it."""
    s = candidates.load(ratio.CELL)
    first = next(iter(s.values()))
    closed = candidates.subckt(ratio.CELL, first, "cell").splitlines()
    opened = ratio.open_loop(first, "cell").splitlines()
    diff = [(a, b) for a, b in zip(closed, opened) if a != b]
    assert len(closed) == len(opened) and len(diff) == 2, diff
    assert diff[0][1] == diff[0][0] + f" PASS XB {ratio.HELD}"
    assert diff[1][0].split()[0] == "XMBLEED" and diff[1][0].split()[2] == "XB"
    assert diff[1][1].split()[2] == ratio.HELD and diff[1][1].split()[:2] + diff[1][1].split()[3:] == \
        diff[1][0].split()[:2] + diff[1][0].split()[3:]


def test_threshold_interpolation():
    """Between the sweep points either side, linear in log ratio; None when the sweep misses VM."""
    lv = [3.0 - k * 0.25 for k in range(len(ratio.RATIOS))]
    k = 5
    vm = (lv[k - 1] + lv[k]) / 2
    want = (ratio.RATIOS[k - 1] * ratio.RATIOS[k]) ** 0.5
    assert ratio.threshold(lv, vm) == pytest.approx(want)
    assert ratio.threshold(lv, 10.0) is None and ratio.threshold(lv, -1.0) is None

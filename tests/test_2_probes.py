"""Tier 'probes': every rule of the table drawn at its value and a grid step below it (size: also
above), in an otherwise legal thick-oxide context. Each deck the row names passes the at-rule probe
and flags the off-rule one; Magic flags every off-rule probe of a row that names a Magic rule; every
at-rule probe is clean in every deck and in Magic. One KLayout run per deck, one Magic run."""
import pytest

from etv import probes, rules

KEYS = list(rules.default().rows)


@pytest.fixture(scope="module")
def verdicts(pdk):
    probes.step_probes()
    return {v["key"]: v for v in probes.step_probes.last["verdicts"]}, probes.step_probes.last["stray"]


@pytest.mark.parametrize("key", KEYS)
def test_rule_probe(verdicts, key):
    v = verdicts[0][key]
    assert v["checks"], key
    for c in v["checks"]:
        assert c["at_clean"], f"{key}: {c['deck']} flags the probe drawn at {v['value']} with {c['rules']}: {v['at_faults']}"
        assert c["caught"], f"{key}: {c['deck']} misses {c['rules']} below {v['value']}: {v['off_faults']}"
    assert any(c["deck"] != "magic" for c in v["checks"]), f"{key}: no KLayout deck named"


@pytest.mark.parametrize("key", KEYS)
def test_at_rule_probe_clean_everywhere(verdicts, key):
    v = verdicts[0][key]
    assert v["at_faults"] == {}, f"{key}: the probe at {v['value']} is not clean in context: {v['at_faults']}"


def test_no_marker_outside_the_probes(verdicts):
    assert verdicts[1] == {}


def test_summary_rows(verdicts):
    rows = probes.summary(list(verdicts[0].values()))
    assert [r["key"] for r in rows] == KEYS
    for r in rows:
        assert all(r[d] == "y/y" for d in ("mr", "lydrc", "etv", "magic") if d in r), r
    assert (probes.ROOT / "build" / "probes" / "summary.txt").exists()

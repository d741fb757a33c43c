"""The winner of each cells/<cell>/candidates.md re-measured on the library cell: the library's R+C
extraction of the cell (drawn with the winner: tests/test_1_candidates.py) on the shifter bench at
every [shifter] condition (the session's run, build/shiftbench/result.json) agrees with the winner's
row within candidates.REMEASURE (the comparison's limits: tests/test_1_candidates.py). The other
candidates are not run again here (make candidates)."""
import pytest

from etv import candidates, cells, rules, template

R, T = rules.default(), template.default()


@pytest.mark.parametrize("cell", candidates.sized_cells())
def test_winner_remeasured_on_the_library_cell(shift_bench, cell):
    path = candidates.table_path(cell)
    table, winner, _ = candidates.parse(path.read_text(), path)
    committed = next(r for r in table if r["name"] == winner)
    d = cells.draw(cell, candidates.DRIVE, R, T)
    bench = shift_bench["cells"][candidates.full_name(cell)]
    today = candidates.row(winner, candidates.load(cell)[winner], d, [], True, bench)
    assert candidates.remeasure_faults(committed, today) == []

"""Deliberate test faults: inv_1 one grid step off in W or L (netgen's 1 % tolerance lets these
through, lvs.size_faults must not). A stand-in holding only what tests/test_3_cell.py's
test_lvs_exact_on_sizes imports, carried over unchanged from the product's former damage module;
the LVS cases' own module replaces it."""
from etv import cells, check, gds, rules, template


def _drawing(cell):
    R, T = rules.default(), template.default()
    return cells.draw(*cells.parse_cell(cell), R, T), R, T


def _replace(d, layer, old, new_boxes):
    i = d.shapes.index((layer, old))
    d.shapes[i:i + 1] = [(layer, b) for b in new_boxes]


def ndiff_one_grid_wider():
    """inv_1 with its nMOS diffusion one grid step (5 nm) wider, away from the n-p gap: W + 5 nm."""
    d, R, T = _drawing("inv_1")
    nd = T.band("ndiff")
    old = next(b for b in d.boxes("diff") if (b[1], b[3]) == tuple(nd))
    _replace(d, "diff", old, [(old[0], old[1] - R.grid, old[2], old[3])])
    return d


def gate_one_grid_longer():
    """inv_1 with its gate poly one grid step (5 nm) longer, towards the drain: L + 5 nm on both devices."""
    d, R, T = _drawing("inv_1")
    nd = T.band("ndiff")
    old = next(b for b in d.boxes("poly") if b[1] < nd[0])
    _replace(d, "poly", old, [(old[0], old[1], old[2] + R.grid, old[3])])
    return d


def check_copy(d, workdir, parts):
    """`check` (only `parts`) on the damaged drawing `d`, written alone to a GDS in workdir."""
    path = gds.write([d], workdir / f"{d.name}.gds")
    return check.check(path, d.name, workdir / "check", parts)

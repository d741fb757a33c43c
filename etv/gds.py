"""GDS writer: one file per cell and one for the library, under build/."""
from . import cells, rules, template
from .layout import new_layout


def drawings(names=None, R=None, T=None):
    R = R or rules.default()
    T = T or template.default()
    return [cells.draw(n, k, R, T) for n, k in (names or cells.all_cells())]


def write(drawings_, path):
    layout = new_layout()
    for d in drawings_:
        d.to_cell(layout)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp.gds")
    layout.write(str(tmp))
    tmp.replace(path)   # nothing half-written: a reader sees the old file or the whole new one
    return path

"""GDS writer: one file per cell and one for the library, under build/; and a cell read back from any
GDS file (a hand-edited one) to be placed and checked like a drawn one."""
import pathlib

import klayout.db as db

from . import InputError, cells, pins, rules, template
from .layers import DRAWING
from .layout import DBU_NM, Drawing, new_layout, write_pin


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


class GdsCell(Drawing):
    """A cell of a GDS file in place of a drawing: its shapes and subcells are copied as they are;
    pins added afterwards (well_pin, e.g. by the tie check) are written on top."""

    def __init__(self, source, width, height, grid):
        super().__init__(source.name, width, height, grid)
        self.source = source
        self.source_layout = source.layout()    # kept alive as long as the cell is used
        # the file's own pins, by name (their shapes and labels are copied with the cell)
        self.pins = [dict(name=n, layer=None, box=None) for n in pins.pin_names(source)]
        self._own = len(self.pins)

    def to_cell(self, layout):
        cell = layout.create_cell(self.name)
        cell.copy_tree(self.source)
        for p in self.pins[self._own:]:
            write_pin(layout, cell, p)
        return cell


def read_layout(path):
    """A GDS (or OASIS) file, in 1 nm database units; InputError when missing or unreadable."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise InputError(f"{path}: not a readable GDS file ({str(e).splitlines()[0]})") from None
    if abs(layout.dbu - DBU_NM / 1000) > 1e-12:
        layout.transform(db.ICplxTrans(layout.dbu * 1000 / DBU_NM))
        layout.dbu = DBU_NM / 1000
    return layout


def read_cell(path, name, R=None, T=None):
    """Cell `name` of the GDS file `path` as a GdsCell, sized by its prBoundary; InputError when the
    file, the cell or a boundary that fits the row is missing."""
    R = R or rules.default()
    T = T or template.default()
    layout = read_layout(path)
    cell = layout.cell(name)
    if cell is None:
        held = sorted(c.name for c in layout.each_cell())
        raise InputError(f"{path}: no cell '{name}' in the file (it holds {len(held)}: "
                         f"{', '.join(held[:8])}{' ...' if len(held) > 8 else ''})")
    li = layout.find_layer(*DRAWING["boundary"])
    b = db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    if b.empty():
        raise InputError(f"{path}: cell '{name}' has no prBoundary box (layer "
                         f"{'/'.join(map(str, DRAWING['boundary']))}): its size is not known")
    if (b.left, b.bottom) != (0, 0) or b.height() != T.height or b.width() % T.site:
        raise InputError(f"{path}: cell '{name}': prBoundary {b.left} {b.bottom} {b.right} {b.top} (nm) does "
                         f"not start at 0 0 and span a whole number of {T.site} nm sites by the row height "
                         f"{T.height} nm")
    return GdsCell(cell, b.width(), b.height(), R.grid)

"""Deliberate test fault: the pass-to-bleed ratio of lsup_pass inverted, as a patch to a COPY of the
cell data (cells/ copied to the test's work folder, a candidate added to the copy's
lsup_pass/candidates.toml); the cell is drawn from the copy and written alone to a GDS file.

The library's lsup_pass_1 is drawn with candidate c9: pass 3 x 850/500, bleed 1 x 420/750, a
pass-to-bleed W/L ratio of (3 * 850 / 500) / (420 / 750) = 9.11, where the open-loop sweep's
threshold for c9's restoring inverter and bleed is 2.01 (the ratio report of lsup_pass). The inverted
candidate keeps c9's other devices and takes one narrow pass finger and one wide bleed finger:
(420 / 500) / (1690 / 500) = 0.25. The bleed then overpowers the pass device, PASS never falls below
the restoring inverter's switching point and X never falls. LVS passes it against its own CDL: only
the extracted function check catches it."""
import contextlib
import shutil
import unittest.mock

from etv import cells, gds, rules, template

CELL, DRIVE = "lsup_pass", 1
NAME = "ratio_inverted"
INVERTED = {"pass": {"w": 420, "l": 500, "m": 1}, "bleed": {"w": 1690, "l": 500, "m": 1}}


def ratio(size):
    """The pass-to-bleed W/L ratio of a sizing {device: {w, l, m}}."""
    p, b = size["pass"], size["bleed"]
    return (p["m"] * p["w"] / p["l"]) / (b["m"] * b["w"] / b["l"])


def toml_table(name, size):
    return f"\n[{name}]\n" + "".join(f"{dev} = {{ w = {v['w']}, l = {v['l']}, m = {v['m']} }}\n"
                                     for dev, v in size.items())


def cells_copy(work, cell, name, size):
    """cells/ copied to work/cells with candidate `name` = `size` appended to `cell`'s candidates.toml:
    the copy's folder."""
    dst = work / "cells"
    shutil.copytree(cells.CELLS_DIR, dst)
    with open(dst / cell / "candidates.toml", "a") as f:
        f.write(toml_table(name, size))
    return dst


@contextlib.contextmanager
def reading(cells_dir):
    """etv reads its cell data from `cells_dir` inside the block."""
    with unittest.mock.patch.object(cells, "CELLS_DIR", cells_dir):
        yield


def inverted_size():
    """The drive's own sizing (c9) with INVERTED over it."""
    spec = cells.load_spec(CELL)
    return dict(cells.sizing_of(spec, DRIVE)[1], **INVERTED)


def ratio_inverted(work):
    """(the copy of the cell data, the GDS of lsup_pass_1 drawn from the inverted candidate)."""
    cells_dir = cells_copy(work, CELL, NAME, inverted_size())
    with reading(cells_dir):
        d = cells.draw(CELL, DRIVE, rules.default(), template.default(), sizing=NAME)
    return cells_dir, gds.write([d], work / f"{d.name}.gds")

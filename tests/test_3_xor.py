"""Tier 'cell': none of our cells is a kit cell (diff, poly, li1, met1 XOR against every cell of every
kit GDS), and the check can fail: a kit cell copied under our own name is found equal to itself."""
import klayout.db as db

from etv import LIB, kit, xor


def test_no_cell_equals_a_kit_cell(gds_lib):
    equal, n = xor.step_xor()
    assert equal == [], equal
    assert n > 400, n


def _copy_under_our_name(src_gds, src_cell, dest, name, shift_nm=0):
    """One kit cell, flattened, into a new GDS under `name`; shift_nm moves its first poly shape."""
    src = db.Layout()
    src.read(str(src_gds))
    layout = db.Layout()
    layout.dbu = src.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(src.cell(src_cell))
    cell.flatten(True)
    if shift_nm:
        li = layout.find_layer(66, 20)
        shape = next(iter(cell.shapes(li).each()))
        shape.transform(db.Trans(round(shift_nm * 0.001 / layout.dbu), 0))
    layout.write(str(dest))
    return dest


def test_a_kit_cell_under_our_name_is_caught(pdk, tmp_path):
    hd = kit.path("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    name = f"{LIB}__nand2_1"
    copy = _copy_under_our_name(hd, "sky130_fd_sc_hd__nand2_1", tmp_path / "copy.gds", name)
    equal, n = xor.compare(copy)
    assert (name, "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds", "sky130_fd_sc_hd__nand2_1") in equal, equal
    assert n > 400
    # one poly shape moved by a grid step: no longer equal to anything
    moved = _copy_under_our_name(hd, "sky130_fd_sc_hd__nand2_1", tmp_path / "moved.gds", name, shift_nm=5)
    equal, _ = xor.compare(moved)
    assert equal == [], equal

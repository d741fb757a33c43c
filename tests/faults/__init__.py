"""Deliberate test faults: damaged copies of the library's cells and views, each made by a test from a
copy (a GDS edited with klayout.db, shapes found by geometry, layer and label; a CDL text; a patched
copy of the cell data) and each caught by the check named beside it. A damaged copy that passes its
check is a defect of the check. Nothing here is part of the product: etv never imports it.

  layout.py     GDS edits of library cells (spacing, contacts, nodes, pins, VDDL, hvi; DRC limits)
  sizing.py     the pass-to-bleed ratio inverted: a candidate added to a copy of the cell data
  netlist.py    CDL text faults (the cross-coupled pair's gates swapped)
"""

"""Deliberate test faults: damaged copies of the library's cells and views, each made by a test from a
copy (a GDS edited with klayout.db, shapes found by geometry, layer and label; a CDL text; a patched
copy of the cell data) and each caught by the check named beside it. A damaged copy that passes its
check is a defect of the check. Nothing here is part of the product: etv never imports it.

  layout.py     GDS edits of library cells (spacing, contacts, nodes, pins, VDDL, hvi; DRC limits)
  sizing.py     the pass-to-bleed ratio inverted: a candidate added to a copy of the cell data
  netlist.py    CDL text faults (the cross-coupled pair's gates swapped)
  lvs_cases.py  one device's W or L just past netgen's tolerance, and one grid step off (GDS edits);
                two ports swapped in a CDL's .subckt line
  views.py      Liberty and LEF text faults (a delay halved, a pin moved; the re-simulation's copies)
  block.py      copies of the routed block (a via removed, two bits swapped, a met2 sliver, a DEF
                edited) and power_grid.tcl, the power-grid cuts
The specification (spec/etv130_hv.toml [faults]) lists the damaged copies, the cells each is made of
and the checks that must catch it.
"""

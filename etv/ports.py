"""The library's pin order of a cell: the one order in which its Verilog module, its LEF macro and its
CDL's .subckt line list its pins (netgen matches pins by name, but every positional SPICE instance of
the cell depends on the CDL's order). Its outputs, then its other signal pins, each group by name (the
kit's Verilog order), then its supplies in the order of cell.toml's `supplies`."""


def signals(spec):
    """The signal pins of a cell (cell.toml's `pins`) in the library's order: outputs first."""
    return sorted(spec["pins"], key=lambda p: (spec["pins"][p] != "output", p))


def order(spec):
    """Every pin of a cell in the library's order: its signal pins, then its supplies."""
    return signals(spec) + list(spec["supplies"])

"""LVS: netgen (the kit's sky130A_setup.tcl) between Magic's extraction and our CDL, and beside it an
exact check of every device's model, W, L and m (netgen's set-up allows 1 % on W and L) and of the
CDL's port order (netgen matches pins by name; a positional SPICE instance goes by the order)."""
import collections
import decimal
import re

from . import kit
from .magic import TCL
from .run import run


def netgen(layout_spice, schematic_spice, cell, workdir):
    """netgen's output (log and report) for one cell."""
    out = workdir / "lvs.report"
    if out.exists():
        out.unlink()
    text = run([kit.tool("netgen"), "-batch", "source", str(TCL / "lvs.tcl")], workdir, "netgen.log",
               env={"ETV_LAYOUT": str(layout_spice), "ETV_SCHEM": str(schematic_spice), "ETV_CELL": cell,
                    "ETV_SETUP": str(kit.netgen_setup()), "ETV_OUT": str(out)})
    return text + (out.read_text() if out.exists() else "")


def compare(layout_spice, schematic_spice, cell, workdir):
    """(ok, summary). ok only when netgen says the circuits match uniquely AND no property errors
    (netgen can print the first and then the second) AND every device is exactly the CDL's."""
    ok, summary = verdict(netgen(layout_spice, schematic_spice, cell, workdir))
    faults = size_faults(layout_spice.read_text(), schematic_spice.read_text(), cell)
    if faults:
        ok, summary = False, f"{summary}; devices differ: " + "; ".join(faults)
    return ok, summary


def verdict(text):
    """(ok, summary) from netgen's output: ok only when netgen says the circuits match uniquely, with
    no property errors (netgen can print both), no mismatch and no netgen error (e.g. an instance pin
    its cell lacks)."""
    matched = "Circuits match uniquely." in text
    prop_err = "Property errors were found" in text
    mismatch = ("Netlists do not match" in text or "Circuits match with" in text or "NOT match" in text
                or "do not match" in text or "failed pin matching" in text)
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    ok = matched and not prop_err and not mismatch and not errors
    summary = ("match" if ok else "property errors" if matched and prop_err
               else f"netgen errors: {errors[0]}" if matched and errors else "mismatch")
    return ok, summary


def tie_groups(layout_spice, cell, groups):
    """A cell without devices (a tap): Magic names each extracted node once, so the cell is right when
    its ports are exactly one name from each group, i.e. each body is tied to its rail and no two
    rails are shorted."""
    from .magic import subckt_ports
    ports = subckt_ports(layout_spice, cell)
    if ports is None:
        return False, "no subcircuit extracted"
    owner = {n: g for g, names in groups.items() for n in names}
    found = [owner.get(p) for p in ports]
    if None in found or sorted(found) != sorted(groups):
        return False, f"mismatch: extracted nodes {ports}, expected one of each of {list(groups.values())}"
    return True, "match"


def tie_check(d, ties, work, T):
    """A cell without devices: label its wells on a copy (a tap has no body pins of its own), extract,
    and check that Magic's nodes are exactly the groups in `ties`."""
    from . import cells, gds, magic
    if not any(p["name"] == "VPB" for p in d.pins):
        cells.body_pins(d, T)
    path = gds.write([d], work / f"{d.name}_labelled.gds")
    return tie_groups(magic.extract(path, d.name, work, "lvs"), d.name, ties)


def port_order_fault(schematic_text, cell, expected):
    """None when the CDL's .subckt line of `cell` lists its ports in the order `expected` (the
    library's pin order, etv/ports.py); else the fault, one line naming the cell and both orders."""
    ports, _ = subckt_lines(schematic_text, cell)
    if ports is None:
        return f"port order: no .subckt {cell} in the CDL"
    if ports != list(expected):
        return (f"port order: {cell}'s CDL .subckt lists {' '.join(ports)}, "
                f"the library's pin order is {' '.join(expected)}")
    return None


# --- exact device sizes --------------------------------------------------------------------------

def subckt_lines(spice_text, cell):
    """(ports, element lines) of subcircuit `cell`, continuation lines joined, comments dropped."""
    text = re.sub(r"\n\+", " ", spice_text)
    lines = [x.strip() for x in text.splitlines()]
    start = next((i for i, x in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", x, re.I)), None)
    if start is None:
        return None, []
    ports = lines[start].split()[2:]
    body = []
    for x in lines[start + 1:]:
        if x.lower().startswith(".ends"):
            break
        if x and x[0] not in "*.":
            body.append(x)
    return ports, body


def size_nm(value):
    """A unitless size in um (the kit's scale=1e-6) as an exact Decimal of nm; None if unreadable."""
    try:
        return decimal.Decimal(value) * 1000
    except decimal.InvalidOperation:
        return None


def device_keys(spice_text, cell):
    """Counter of (model, W nm, L nm, gate, {source, drain}, body) over the subcircuit's devices, each
    counted m times. Nets that are not ports are '*' (their names differ between the views);
    a device without a readable W or L counts under its raw values."""
    ports, body = subckt_lines(spice_text, cell)
    if ports is None:
        return None
    out = collections.Counter()
    for line in body:
        words = line.split()
        params = {k.lower(): v for k, _, v in (w.partition("=") for w in words[1:] if "=" in w)}
        pos = [w for w in words[1:] if "=" not in w]
        model, nets = pos[-1], [n if n in ports else "*" for n in pos[:-1]]
        w, l = (size_nm(params.get(k, "")) for k in ("w", "l"))
        m = params.get("m", "1")
        if w is None or l is None or not m.isdigit():
            out[(model, f"W={params.get('w')}", f"L={params.get('l')}", f"m={m}", tuple(nets))] += 1
            continue
        conn = (nets[1], tuple(sorted((nets[0], nets[2]))), nets[3]) if len(nets) == 4 else (tuple(nets),)
        out[(model, w, l) + conn] += int(m)
    return out


def describe(key):
    model, w, l, *conn = key
    size = f"W={w.normalize():f}nm L={l.normalize():f}nm" if isinstance(w, decimal.Decimal) else f"{w} {l}"
    return f"{model} {size} nets {conn}"


def size_faults(layout_text, schematic_text, cell):
    """Faults: the layout's devices (model, W, L, connections, expanded by m) must be exactly the
    CDL's, as a multiset: no tolerance."""
    a, b = device_keys(layout_text, cell), device_keys(schematic_text, cell)
    if a is None or b is None:
        return [f"no subcircuit {cell} in the {'layout' if a is None else 'CDL'} netlist"]
    faults = [f"layout has {n} x {describe(k)} the CDL lacks" for k, n in sorted((a - b).items(), key=str)]
    faults += [f"CDL has {n} x {describe(k)} the layout lacks" for k, n in sorted((b - a).items(), key=str)]
    return faults

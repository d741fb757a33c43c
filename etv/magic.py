"""Magic: full DRC and extraction (for LVS; C-only and R+C for simulation, the R+C capacitance mended
for Magic issue #550)."""
import pathlib
import re

from . import kit
from .run import ToolError, run, write_text

TCL = pathlib.Path(__file__).parent / "tcl"


def _magic(script, workdir, log, gds, top, env):
    """Run Magic on `top` of `gds`; a GDS or cell it could not read is an error, never an empty result."""
    cmd = [kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(TCL / script)]
    gds = pathlib.Path(gds).resolve()
    if not gds.exists():
        raise ToolError(f"{gds}: no such GDS file (make gds)")
    text = run(cmd, workdir, log, env=dict(env, ETV_GDS=str(gds), ETV_TOP=top))
    if f'Reading "{top}"' not in text or "couldn't be read" in text or "Cannot open" in text:
        raise ToolError(f"Magic did not read cell {top} from {gds}; see {workdir / log}")
    return text


def drc(gds, top, workdir):
    """Faults of Magic's drc(full) on `top`, flattened: a list of (why, (x0, y0, x1, y1) in nm)."""
    return _drc_run(gds, top, workdir, {})[top]


def drc_cells(gds, cells, workdir):
    """Faults of Magic's drc(full) on each of `cells` (leaf cells of `gds`) checked on its own, in one
    Magic run: {cell: [(why, box in the cell's own nm)]}. Magic's check of a large flattened layout can
    miss a fault that it finds in the same shapes alone, so many small cells are checked one by one."""
    out = _drc_run(gds, cells[0], workdir, {"ETV_CELLS": " ".join(cells)})
    if set(out) != set(cells):
        raise ToolError(f"Magic DRC did not check {sorted(set(cells) - set(out))[:3]}...; see {workdir}/magic_drc.log")
    return out


def _drc_run(gds, top, workdir, env):
    text = _magic("drc.tcl", workdir, "magic_drc.log", gds, top, env)
    out, cell, total = {}, None, None
    for line in text.splitlines():
        if line.startswith("ETV-CELL\t"):
            cell = line.split("\t")[1]
            out[top if cell == "etv_flat" else cell] = []
        elif line.startswith("ETV-DRC\t"):
            _, why, box = line.split("\t")
            out[top if cell == "etv_flat" else cell].append((why, tuple(int(v) for v in box.split())))
        elif line.startswith("ETV-DRC-TOTAL\t"):
            total = int(line.split("\t")[1])
    if total is None or total != sum(map(len, out.values())):
        raise ToolError(f"Magic DRC did not finish on {top}; see {workdir}/magic_drc.log")
    return out


MODES = ("lvs", "c", "rc")


def extract(gds, top, workdir, mode="lvs"):
    """A SPICE netlist of `top`: mode 'lvs' (devices only, for netgen), 'c' (flat: devices and every
    capacitance) or 'rc' (flat: extresist's resistance network, with the capacitance of 'c' on it;
    see true_caps)."""
    if mode not in MODES:
        raise ValueError(f"extraction mode {mode!r} is not one of {MODES}")
    out = workdir / f"{top}.{mode}.spice"
    raw = workdir / f"{top}.{mode}.magic.spice"
    for old in (out, raw, workdir / f"{top}.ext", workdir / f"{top}.res.ext"):
        if old.exists():
            old.unlink()
    _magic("extract.tcl", workdir, f"magic_extract_{mode}.log", gds, top,
           {"ETV_MODE": mode, "ETV_OUT": str(raw.resolve())})
    if not raw.exists() or ".subckt" not in raw.read_text():
        raise ToolError(f"Magic wrote no netlist for {top}; see {workdir}/magic_extract_{mode}.log")
    # Magic marks capacitors to nodes it thinks float ('**FLOATING'); ngspice reads that as a parameter
    text = raw.read_text().replace(" **FLOATING", "")
    if mode == "rc":
        text = true_caps(text, read_ext(workdir / f"{top}.ext"), read_res_ext(workdir / f"{top}.res.ext"))
    return write_text(out, text)


# --- the R+C netlist's capacitance (Magic issue #550) -----------------------------------------
#
# extresist reads each coupling cap of the .ext ("cap a b C") as C to the substrate on a and again
# on b (resis/ResReadExt.c ResReadCapacitor; extresist always sets ResOpt_Signal and no setting
# clears it), and reads no node's own capacitance to the substrate (ResReadNode). So the rnodes it
# writes to the .res.ext carry, per net, exactly the sum of the net's coupling caps, spread by area.
# ext2spice then writes, for a net that keeps its name (every pin): the .ext's own substrate C plus
# those rnode caps to the substrate, and the coupling caps as well, so each coupling cap counts twice
# (Magic issue #550, RTimothyEdwards/magic#550, open). For a net extresist renames entirely
# ("killnode": an internal net) it writes only the rnode caps: the net's own substrate C and its
# coupling caps are lost. ext2spice also leaves out a node whose sum to the substrate is not above 0
# (extresist can write negative rnode caps, Magic issue #537) and a cap between two pieces of one
# name. No Magic setting avoids any of this, so true_caps:
#  1. checks that Magic's capacitance is exactly that pattern (else an error: Magic has changed);
#  2. drops all of Magic's capacitors and writes the .ext's instead (the capacitance of the C-only
#     extraction): each net's own substrate C spread over its sub-nodes in extresist's proportions
#     (a negative rnode cap counts 0; no weights: on the net's node), each coupling cap once,
#     between the nets' named nodes (a renamed net: its sub-node of the largest weight).
# Resistors and devices stay Magic's. Each net's total is the .ext's to the written precision; the
# C-only netlist (ext2spice) rounds small caps and writes one under 1 aF as 0.

def _names(line):
    return re.findall(r'"([^"]*)"', line)


def _cscale(lines, path):
    for line in lines:
        if line.startswith("scale "):
            return float(line.split()[2])
    raise ToolError(f"{path}: no scale line")


def _devices(lines):
    """{(class, model, x, y): [terminal nets in order]} of the device lines."""
    return {tuple(line.split()[1:5]): _names(line) for line in lines if line.startswith("device ")}


def read_ext(path):
    """What true_caps needs of a .ext file (capacitance in aF): substrate node, each net's own
    capacitance to it, coupling caps, devices."""
    lines = path.read_text().splitlines()
    cs = _cscale(lines, path)
    ground, coupling, substrate = {}, [], None
    for line in lines:
        kw = line.split(None, 1)[0] if line.strip() else ""
        if kw in ("node", "substrate"):
            name = _names(line)[0]     # two nodes of one name (a label on two pieces) are one net
            ground[name] = ground.get(name, 0.0) + float(line.rsplit('"', 1)[1].split()[1]) * cs
            substrate = name if kw == "substrate" else substrate
        elif kw == "cap":
            a, b = _names(line)
            coupling.append((a, b, float(line.rsplit('"', 1)[1]) * cs))
    if substrate is None:
        raise ToolError(f"{path}: no substrate node")
    return dict(substrate=substrate, ground=ground, coupling=coupling, devices=_devices(lines))


def read_res_ext(path):
    """What true_caps needs of extresist's .res.ext: rnodes (name, aF), resistors (a, b), the nets
    it renamed entirely (killnode), devices."""
    lines = path.read_text().splitlines()
    cs = _cscale(lines, path)
    rnodes = [(_names(x)[0], float(x.rsplit('"', 1)[1].split()[1]) * cs) for x in lines if x.startswith("rnode ")]
    resist = [tuple(_names(x)) for x in lines if x.startswith("resist ")]
    killed = {_names(x)[0] for x in lines if x.startswith("killnode ")}
    return dict(rnodes=rnodes, resist=resist, killed=killed, devices=_devices(lines))


def subnode_nets(ext, res):
    """{node of the R+C netlist: its net of the .ext}. Sub-nodes joined by extresist's resistors are
    one net; a group is named by the .ext net among its names, or through the device terminals
    (each device of the .res.ext is the .ext's device at the same place, its terminals in the same
    order). A group that names no net or two is an error."""
    group = {}

    def root(x):
        while group.setdefault(x, x) != x:
            x = group[x]
        return x

    for a, b in res["resist"]:
        group[root(a)] = root(b)
    for name, _ in res["rnodes"]:
        root(name)
    found = {}
    for name in group:
        if name in ext["ground"]:
            found.setdefault(root(name), set()).add(name)
    for key, terms in res["devices"].items():
        if key not in ext["devices"]:
            raise ToolError(f"extresist's device {' '.join(key)} is not in the .ext")
        for sub, net in zip(terms, ext["devices"][key], strict=True):
            found.setdefault(root(sub), set()).add(net)
    out = {}
    for name in group:
        nets = found.get(root(name), set())
        if len(nets) != 1:
            raise ToolError(f"extresist's node {name} belongs to {sorted(nets) or 'no net'} of the .ext")
        out[name] = next(iter(nets))
    for net in ext["ground"]:
        if net not in res["killed"]:
            out.setdefault(net, net)
    return out


def rc_nets(netlist):
    """{node: net} of an R+C netlist written by extract(..., 'rc'), from the .ext and .res.ext beside it."""
    top = netlist.name.removesuffix(".rc.spice")
    return subnode_nets(read_ext(netlist.parent / f"{top}.ext"), read_res_ext(netlist.parent / f"{top}.res.ext"))


def check_issue_550(spice, ext, res, named):
    """Step 1 above: Magic's R+C capacitance in total (aF) is the #550 pattern, or a ToolError."""
    ground = {n: ext["ground"][n] for n in named if n != ext["substrate"]}
    for name, c in res["rnodes"]:
        ground[name] = ground.get(name, 0.0) + c
    pattern = sum(c for c in ground.values() if c > 0) + sum(
        c for a, b, c in ext["coupling"] if a in named and b in named and a != b)
    magic_af = sum(spice_caps(spice).values())
    if abs(magic_af - pattern) > 1e-3 * abs(pattern):
        raise ToolError(f"Magic's R+C capacitance ({magic_af:.6g} aF) is not the pattern of Magic "
                        f"issue #550 ({pattern:.6g} aF): etv/magic.py true_caps cannot mend it")
    return magic_af


WEIGHT_DIGITS = 3     # significant digits of the node capacitances that share out a net's capacitance


def ext_caps_on(ext, res, nets, named):
    """Step 2 above: {(node, node): aF}, the .ext's capacitance on the R+C netlist's nodes."""
    # Magic writes the .ext's lines in an order, and the .res.ext's node capacitances to a last
    # digit, that vary from run to run (its hash tables; inv_1's A.t0: 64.8695 or 64.8694 aF): the
    # weights are rounded to WEIGHT_DIGITS and every sum runs in sorted order, so that one layout
    # always gives one netlist (ngspice turns a 1e-6 change of one capacitor into 2e-4 of a delay)
    weights = {}
    for name, c in sorted(res["rnodes"]):
        parts = weights.setdefault(nets[name], {})
        parts[name] = parts.get(name, 0.0) + float(f"{max(c, 0.0):.{WEIGHT_DIGITS}g}")

    def node(net):
        if net in named:
            return net
        if not weights.get(net):
            raise ToolError(f"extresist renamed net {net} but left it no node")
        return max(weights[net], key=lambda s: (weights[net][s], s))

    caps = {}

    def add(a, b, c):
        if c:
            caps[(a, b)] = caps.get((a, b), 0.0) + c

    gnd = node(ext["substrate"])
    for net, c in sorted(ext["ground"].items()):
        parts = weights.get(net, {})
        total = sum(parts.values())
        if net == ext["substrate"]:
            continue
        if total > 0:
            for sub, w in parts.items():
                add(sub, gnd, c * w / total)
        else:
            add(node(net), gnd, c)
    for a, b, c in sorted(ext["coupling"]):
        if a != b:
            add(*sorted((node(a), node(b))), c)
    return caps


def true_caps(spice, ext, res):
    """Magic's R+C netlist with its capacitors replaced by each net's true ones (see above)."""
    nets = subnode_nets(ext, res)
    named = set(ext["ground"]) - res["killed"]
    check_issue_550(spice, ext, res, named)
    caps = ext_caps_on(ext, res, nets, named)
    missing = sorted({n for pair in caps for n in pair} - set(spice.split()))
    if missing:
        raise ToolError(f"capacitance on nodes {missing[:3]} that Magic's R+C netlist does not have")
    lines = [x for x in spice.splitlines() if not x.startswith("C")]
    end = max(i for i, x in enumerate(lines) if x.startswith(".ends"))
    new = [f"C{i} {a} {b} {c / 1000:.6g}f" for i, ((a, b), c) in enumerate(sorted(caps.items()))]
    return "\n".join(lines[:end] + new + lines[end:]) + "\n"


# --- capacitance of a netlist, by net -----------------------------------------------------------

SCALE_AF = {"a": 1.0, "f": 1e3, "p": 1e6, "n": 1e9, "u": 1e12, "m": 1e15, None: 1e18}


def spice_value_af(value):
    """A SPICE capacitance ('0.02073f', '1.2p', '3e-15') in aF."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum])?f?", value.lower())
    if not m:
        raise ValueError(f"not a SPICE capacitance: {value!r}")
    return float(m.group(1)) * SCALE_AF[m.group(2)]


def spice_caps(spice):
    """{(name, node, node): aF} of the capacitors of a SPICE netlist."""
    return {tuple(x.split()[:3]): spice_value_af(x.split()[3]) for x in spice.splitlines() if x[:1] in ("C", "c")}


def net_caps(spice, net_of=None):
    """{net: total capacitance in aF}: every capacitor between two different nets counts on both,
    sub-nodes mapped to their nets by `net_of` (a dict; a node not in it is its own net)."""
    net_of = net_of or {}
    out = {}
    for (_, a, b), c in spice_caps(spice).items():
        na, nb = net_of.get(a, a), net_of.get(b, b)
        if na != nb:
            out[na] = out.get(na, 0.0) + c
            out[nb] = out.get(nb, 0.0) + c
    return out


def cap_faults(rc, c, rel=None):
    """Nets whose total capacitance in `rc` ({net: aF}) differs from `c`'s by more than `rel` (default
    the specification's [limits] extraction_cap_rel), one line each."""
    if rel is None:
        from . import spec
        rel = spec.limit("extraction_cap_rel")
    return [f"{n}: {rc.get(n, 0.0):.6g} aF in R+C, {c.get(n, 0.0):.6g} aF in C-only"
            for n in sorted(set(rc) | set(c)) if abs(rc.get(n, 0.0) - c.get(n, 0.0)) > rel * abs(c.get(n, 0.0))]


def subckt_ports(spice, name):
    """Ports of subcircuit `name`, continuation lines ('+ ...') included."""
    text = re.sub(r"\n\+", " ", spice.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    return m.group(1).split() if m else None

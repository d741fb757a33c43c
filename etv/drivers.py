"""The kit's 1.8 V cells as drivers of a level shifter's input: how much current each output sinks
while it is held a little above ground, for the weakest 1.8 V driver the specification names
([input_drive.vddl]). A pass-gate up-shifter's bleed sends current back through its pass device into
the driver's output; a driver that sinks too little cannot pull A low enough to flip the cell.

The survey: every cell of the kit's library LIBRARY (libs.ref/<LIBRARY>/spice) with an output pin
(pin directions from the library's own Liberty, LIBERTY), powered from VDDL (VPWR and VPB on VDDL,
VGND and VNB on 0 V), at each Liberty corner of rules/corners.toml (its model section, temperature
and VDDL). For every input vector (each input at 0 V or VDDL) and every output, one instance with
that output on a source at PROBE_V, the other outputs open; one operating point per cell and
condition (gmin [sim]) gives each source's current. A state sinks (pulls the output down) when the
source's current into the cell is above DRIVEN_A; one sourcing more than DRIVEN_A pulls up; any
other state does not drive the output (an output turned off). A cell's figure is its weakest
pull-down state: the least current it sinks, with the vector, and the input toggled: the first input
whose flip alone turns that state into one that pulls up (the cell is then an inverter from that
input, the other inputs held; none: no single input does). A sequential cell holds a state the
operating point chooses, so its vectors show the states that point found, no more: the report says
which cells are sequential and which show no pull-down state at all.

Written by `make drivers` to rules/driver-report.md (committed): the cells of each condition from the
weakest up. tests/test_1_drivers.py holds the specification's driver to the report's weakest at every
condition; tests/test_3_drivers.py simulates again the specification's driver, the next weakest and
the hd inv_1 at every condition and holds each figure to the report within TOLERANCE."""
import concurrent.futures
import itertools
import re

from . import BUILD, InputError, ROOT, char, kit, spec
from .run import ToolError, exit_status, run_tool, write_text

LIBRARY = "sky130_fd_sc_hd"
LIBERTY = f"libs.ref/{LIBRARY}/lib/{LIBRARY}__tt_025C_1v80.lib"     # pin directions and sequential cells
PROBE_V = 0.3                  # V: the output held here (above ground) while its current is read
DRIVEN_A = 1e-6                # A: a state that sinks or sources less than this does not drive the output
MOST_INPUTS = 9                # 2^9 vectors a cell at most; a cell of more inputs is refused (none in the kit)
# the supplies' ports: every power on VDDL (the always-on KAPWR of the lpflow cells, and both supplies
# of the kit's own level-shifting buffers, LOWLVPWR and VPWRIN: a 1.8 V cell), grounds on 0 V
POWER = {"VGND": "0", "VNB": "0", "VPB": "vddl", "VPWR": "vddl", "KAPWR": "vddl", "LOWLVPWR": "vddl", "VPWRIN": "vddl"}
TOLERANCE = 0.01               # a figure simulated again within 1 % of the report's
REPORT = ROOT / "rules" / "driver-report.md"
DIR = "drivers"
RUN_S = 600                    # s: one cell's ngspice run at most


# --- the library's cells -------------------------------------------------------------------------

def liberty_pins(text):
    """{cell: {'inputs': [...], 'outputs': [...], 'sequential': bool}} of a Liberty file's text: each
    pin's direction (input, output; an internal pin is no port and left out; any other is refused),
    sequential: the cell has an ff, latch or statetable group."""
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', text, re.M)]
    out = {}
    for (at, name), (end, _) in zip(starts, starts[1:] + [(len(text), None)]):
        body = text[at:end]
        pins = {"inputs": [], "outputs": [], "sequential": bool(re.search(r'^\s*(ff|latch|statetable)\s*\(', body, re.M))}
        heads = list(re.finditer(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body, re.M))
        for h, nxt in zip(heads, heads[1:] + [None]):
            seg = body[h.end():nxt.start() if nxt else len(body)]
            d = re.search(r'^\s*direction\s*:\s*"?(\w+)"?\s*;', seg, re.M)
            if not d:
                raise InputError(f"{LIBERTY}: cell {name} pin {h.group(1)} has no direction")
            if d.group(1) == "internal":        # a state variable of the cell's model, no port
                continue
            if d.group(1) not in ("input", "output"):
                raise InputError(f"{LIBERTY}: cell {name} pin {h.group(1)}: direction {d.group(1)} (input or output)")
            if h.group(1) not in pins["inputs"] + pins["outputs"]:     # a scan cell's test_cell names them again
                pins[d.group(1) + "s"].append(h.group(1))
        out[name] = pins
    return out


def subckt_ports(text):
    """{subckt: [ports]} of a SPICE library."""
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}


def library():
    """(netlist path, {cell: pins}, {cell: why it is left out}) of the cells with an output pin: each
    a .subckt of the netlist whose ports are its Liberty pins and supplies of POWER, else left out
    with the reason (the survey cannot drive it); a Liberty cell that is no .subckt, or one of more
    than MOST_INPUTS inputs, is an InputError."""
    net = kit.path(f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice")
    ports = subckt_ports(net.read_text())
    pins = {c: p for c, p in liberty_pins(kit.path(LIBERTY).read_text()).items() if p["outputs"]}
    ok, left = {}, {}
    for c, p in pins.items():
        if c not in ports:
            raise InputError(f"{LIBERTY}: cell {c} is no .subckt of {net}")
        if len(p["inputs"]) > MOST_INPUTS:
            raise InputError(f"{LIBERTY}: cell {c} has {len(p['inputs'])} inputs, more than {MOST_INPUTS}")
        rest = set(ports[c]) - set(p["inputs"] + p["outputs"])
        if sorted(set(ports[c]) - rest) != sorted(p["inputs"] + p["outputs"]) or not rest <= set(POWER) \
                or len(set(ports[c])) != len(ports[c]):
            left[c] = (f"its .subckt has ports {' '.join(ports[c])}, not its Liberty pins "
                       f"{' '.join(p['inputs'] + p['outputs'])} and supplies")
            continue
        ok[c] = dict(p, ports=ports[c])
    return net, ok, left


def conditions():
    """{Liberty corner: {section, temperature, vddl}} of rules/corners.toml."""
    return {k: {x: char.config()["corners"][k][x] for x in ("section", "temperature", "vddl")}
            for k in char.corner_names()}


# --- one cell -------------------------------------------------------------------------------------

def vectors(inputs):
    return ["".join(v) for v in itertools.product("01", repeat=len(inputs))]


def deck(cell, pins, net, cond):
    """(deck text, [(vector, output)] in the order of its print lines) of one cell at `cond`: one
    instance per output (that output on the probe, the others open), the inputs on sources shared by
    all, each vector set by alter and solved by its own operating point (the devices are set up once)."""
    lines = [f"* {cell} as a driver: each output on a {PROBE_V} V source in each input state (etv/drivers.py)",
             f".lib {kit.spice_lib()} {cond['section']}", f".include {net}", f".temp {cond['temperature']}",
             char.gmin_option(), f"v_vddl vddl 0 {cond['vddl']}", f"v_probe probe 0 {PROBE_V}"]
    lines += [f"v_in_{p.lower()} in_{p.lower()} 0 0" for p in pins["inputs"]]
    for k, out in enumerate(pins["outputs"]):
        node = {p: f"in_{p.lower()}" for p in pins["inputs"]} | POWER
        node |= {o: (f"y{k}" if o == out else f"open{k}_{o.lower()}") for o in pins["outputs"]}
        lines += [f"x{k} {' '.join(node[p] for p in pins['ports'])} {cell}", f"v{k} probe y{k} 0"]
    lines += [".control"]
    order = []
    for vec in vectors(pins["inputs"]):
        lines += [f"alter v_in_{p.lower()} = {cond['vddl'] if b == '1' else 0}" for p, b in zip(pins["inputs"], vec)]
        lines += ["op"] + [f"print i(v{k})" for k in range(len(pins["outputs"]))] + ["destroy all"]
        order += [(vec, out) for out in pins["outputs"]]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", order


# ngspice refusing a device of the kit's models at a condition (the cell cannot be simulated there)
MODEL_REFUSED = re.compile(r"Fatal error: detected during (\S+) parameter checking for\s+model (\S+) of device "
                           r"instance (\S+)")


class ModelRefused(ToolError):
    """The kit's own model of a device of the cell fails ngspice's parameter check at the condition:
    the cell cannot be simulated there (the survey leaves it out, with this reason, and UNMET.md
    lists it)."""


def survey_cell(cell, pins, net, cond, work):
    """[(vector, output, sinks A)] of one cell at `cond` (one ngspice run in `work`): the current the
    output draws from PROBE_V (negative: it sources). A run that fails, or a line not read, is a
    ToolError; one whose device models the kit's models refuse, ModelRefused."""
    text, order = deck(cell, pins, net, cond)
    done, log_path = work / "deck.sp", work / "ngspice.log"
    same = done.exists() and done.read_text() == text and log_path.exists()
    got = currents(log_path.read_text(), order) if same else None     # the same deck ran before: read again
    if got is None:
        write_text(done, text)
        code, log = run_tool(["ngspice", "-b", "deck.sp"], work, "ngspice.log", timeout=RUN_S)
        refused = MODEL_REFUSED.search(log)
        if refused:
            raise ModelRefused(f"the kit's model {refused.group(2)} of {refused.group(3)} fails ngspice's "
                               f"{refused.group(1)} parameter check at {cond['section']}, {cond['temperature']:g} C")
        if code != 0:
            raise ToolError(f"ngspice failed ({exit_status(code)}) in {work}; see {log_path}")
        got = currents(log, order)
        if got is None:
            raise ToolError(f"{log_path}: not every current of {len(order)} read, or out of order")
    # v<k> runs from probe to y<k>: its current is what flows from the source into the output
    return [(vec, out, v) for v, (vec, out) in zip(got, order)]


def currents(log, order):
    """The currents an ngspice log prints for `order` [(vector, output)], each output's source v<k>
    in turn per vector, or None when any is missing, unread or out of order."""
    got = re.findall(r"^i\(v(\d+)\)\s*=\s*(\S+)\s*$", log, re.M)
    outs = {o: k for k, o in enumerate(dict.fromkeys(o for _, o in order))}
    if len(got) != len(order) or any(int(k) != outs[o] for (k, _), (_, o) in zip(got, order)):
        return None
    try:
        return [float(v) for _, v in got]
    except ValueError:
        return None


def weakest(states, inputs):
    """The weakest pull-down of a cell's states [(vector, output, sinks A)]: {sinks_uA, vector, output,
    toggled, sources_uA} of the least current above DRIVEN_A, toggled the first input whose flip
    alone makes that output source more than DRIVEN_A (None: none), sources_uA what it sources then
    (None: no toggled input). Among states that sink the same (to the report's 0.001 uA), the one whose
    toggled flip sources the least (a weaker pull-up too; no toggled input counts as none), then the
    first in order. None when no state pulls down."""
    current = {(v, o): a for v, o, a in states}

    def flip(vec, out):
        for i, name in enumerate(inputs):
            flipped = vec[:i] + ("0" if vec[i] == "1" else "1") + vec[i + 1:]
            if current.get((flipped, out), 0.0) < -DRIVEN_A:
                return name, -current[(flipped, out)]
        return None, None

    found = []
    for vec, out, amps in states:
        if amps > DRIVEN_A:
            tog, src = flip(vec, out)
            found.append(dict(sinks_uA=round(amps * 1e6, 3), vector=vec, output=out, toggled=tog,
                              sources_uA=None if src is None else round(src * 1e6, 3)))
    return min(found, key=rank) if found else None


def rank(w):
    """The survey's order of pull-down states: what it sinks, then (a tie) what its toggled flip
    sources (none: 0)."""
    return w["sinks_uA"], w["sources_uA"] or 0.0


def held(inputs, vector, toggled):
    """{input: 'VDDL' or 'VGND'} of every input but the toggled one, at its level in `vector`."""
    return {p: ("VDDL" if b == "1" else "VGND") for p, b in zip(inputs, vector) if p != toggled}


# --- the step -------------------------------------------------------------------------------------

def survey(cells=None, build=BUILD, jobs=2):
    """({corner: {cell: weakest() or None}}, {cell: pins}, {cell left out: why}) over `cells` (default
    every cell of the library with an output), runs in build/drivers/<corner>/<cell>/, `jobs` ngspice
    at a time. Left out: a cell the survey cannot drive (library()), and at a condition one whose
    models the kit's models refuse there (ModelRefused) or that no input state pulls down."""
    net, lib, left = library()
    names = cells or sorted(lib)
    bad = [c for c in names if c not in lib]
    if bad:
        raise InputError(f"{LIBERTY}: no cell {bad[0]} with an output")
    conds = conditions()
    jobs_list = [(k, c) for k in conds for c in names]

    def one(kc):
        k, c = kc
        try:
            states = survey_cell(c, lib[c], net, conds[k], build / DIR / k / c)
        except ModelRefused as e:
            return e
        w = weakest(states, lib[c]["inputs"])
        if w and lib[c]["sequential"]:
            w["toggled"] = w["sources_uA"] = None     # its operating points each chose a state: no flip is shown alone
        return w

    with concurrent.futures.ThreadPoolExecutor(jobs) as ex:
        done = list(ex.map(one, jobs_list))
    out = {k: {} for k in conds}
    left = {} if cells else dict(left)
    for (k, c), w in zip(jobs_list, done):
        if isinstance(w, ModelRefused) or w is None:
            why = w or f"no input state pulls an output down at {PROBE_V:g} V"
            left[c] = "; ".join(x for x in (left.get(c), f"{k}: {why}") if x)
        else:
            out[k][c] = w
    return out, {c: lib[c] for c in names}, left


def ordered(cells):
    """The cells of one condition ({cell: weakest() or None}) that pull down, the weakest first (rank,
    then the name)."""
    return sorted(((c, w) for c, w in cells.items() if w), key=lambda cw: (*rank(cw[1]), cw[0]))


def render(res, lib, left):
    conds = conditions()
    out = ["# The kit's 1.8 V cells as drivers: what each output sinks held at "
           f"{PROBE_V:g} V", "",
           f"Written by `make drivers` (etv/drivers.py, whose docstring says how): every cell "
           f"of {LIBRARY} with an output, powered from VDDL, each output held at {PROBE_V:g} V in every input "
           "state, one operating point per cell and condition. Per cell its weakest pull-down state: the current "
           "it sinks (uA), the output, the inputs (1: VDDL, 0: 0 V, in the Liberty's pin order), the input "
           "whose flip alone turns it into a pull-up ('-': none) and what it sources then, held at the same "
           "level (uA). Ordered by what it sinks, then (a tie) by what it sources. The specification's weakest 1.8 V driver "
           "([input_drive.vddl]) must be the first row of every condition (tests/test_1_drivers.py).", ""]
    for k, rows in res.items():
        c = conds[k]
        seq = sorted(n for n in rows if lib[n]["sequential"])
        out += [f"## {k}: {c['section']}, {c['temperature']:g} C, VDDL {c['vddl']:.2f} V", "",
                f"{len(rows)} cells; {len(seq)} sequential (their states: those the operating point chose).", "",
                "| cell | output | inputs | state | toggled | sinks (uA) | sources (uA) |",
                "|---|---|---|---|---|---|---|"]
        out += [f"| {n} | {w['output']} | {' '.join(lib[n]['inputs']) or '-'} | {w['vector'] or '-'} | {w['toggled'] or '-'} | "
                f"{w['sinks_uA']:.3f} | {'-' if w['sources_uA'] is None else format(w['sources_uA'], '.3f')} |"
                for n, w in ordered(rows)]
        out.append("")
    out += [LEFT_HEAD, "", "Cells of the Liberty with an output that the survey cannot drive as the Liberty states "
            "them, or whose outputs no input state pulls down (listed in UNMET.md).", "", "| cell | why |", "|---|---|"]
    out += [f"| {c} | {why} |" for c, why in sorted(left.items())] or ["| none | - |"]
    return "\n".join(out) + "\n"


LEFT_HEAD = "## Left out"
LEFT_ROW = re.compile(r"^\| (\S+) \| (.+) \|$")
ROW = re.compile(r"^\| (\S+) \| (\S+) \| ([\w ]+|-) \| ([01]+|-) \| (\S+) \| ([0-9.]+) \| ([0-9.]+|-) \|$")
HEAD = re.compile(r"^## (\w+): ")


def parse(text, path=REPORT):
    """({corner: [(cell, {output, inputs, vector, toggled, sinks_uA, sources_uA})] in the report's
    order}, {cell left out: why}); an InputError names the line that is not read."""
    out, left, k, table = {}, {}, None, False
    for n, line in enumerate(text.splitlines(), 1):
        h = HEAD.match(line)
        if line.startswith("## "):
            k, table = (h.group(1) if h else LEFT_HEAD if line == LEFT_HEAD else None), False
            if k is None:
                raise InputError(f"{path}:{n}: a heading not read: {line}")
            if h:
                out[k] = []
        elif line.startswith("| cell |") or line.startswith("|---"):
            table = k is not None
        elif line.startswith("|"):
            m = (LEFT_ROW if k == LEFT_HEAD else ROW).match(line)
            if not (m and table):
                raise InputError(f"{path}:{n}: a row not read: {line}")
            if k == LEFT_HEAD:
                if m.group(1) != "none":
                    left[m.group(1)] = m.group(2)
                continue
            cell, o, ins, vec, tog, ua, src = m.groups()
            out[k].append((cell, dict(output=o, inputs=[] if ins == "-" else ins.split(), vector="" if vec == "-" else vec,
                                      toggled=None if tog == "-" else tog,
                                      sinks_uA=float(ua), sources_uA=None if src == "-" else float(src))))
        elif line.strip():
            table = False
    if not out or not all(out.values()):
        raise InputError(f"{path}: no condition with rows")
    return out, left


def spec_driver():
    """The specification's [input_drive.vddl]: {cell, output, toggled, held}."""
    return spec.load()["input_drive"]["vddl"]


def order_faults(report):
    """Where a condition's rows ({corner: [(cell, row)]}, parse) are not in the survey's order (what
    each sinks, then what it sources, then the name): one line each."""
    out = []
    for k, rows in report.items():
        keys = [(*rank(w), c) for c, w in rows]
        out += [f"{k}: {b[2]} ({b[0]:g} uA) after {a[2]} ({a[0]:g} uA)" for a, b in zip(keys, keys[1:]) if b < a]
    return out


def driver_faults(report, drv):
    """Where the specification's driver `drv` is not the report's weakest at a condition ({corner:
    [(cell, row)]}, parse): one line each."""
    out = []
    for k, rows in report.items():
        cell, w = rows[0]
        want = dict(cell=cell, output=w["output"], toggled=w["toggled"], held=held(w["inputs"], w["vector"], w["toggled"]))
        got = {x: drv.get(x) for x in want}
        if got != want:
            out.append(f"{k}: the weakest is {cell} ({w['sinks_uA']:g} uA, output {w['output']}, inputs "
                       f"{w['vector']}, toggled {w['toggled']}); the specification names {got}")
    return out


def unmet_rows(path=REPORT):
    """(item, what, reason) of UNMET.md's checks skipped: each cell the committed survey leaves out."""
    _, left = parse(path.read_text(), path)
    return [(c, "not surveyed as a 1.8 V driver (make drivers)", why) for c, why in sorted(left.items())]


def step_drivers(build=BUILD, jobs=2):
    """rules/driver-report.md from the survey of every cell; returns (path, result)."""
    res, lib, left = survey(build=build, jobs=jobs)
    write_text(REPORT, render(res, lib, left))
    return REPORT, res

"""Liberty: writer (one library per corner, from the characterisation results), reading (by
liberty-parser from PyPI) and the view check between two versions of a file."""
import collections
import re

import lark
from liberty import parser as liberty_parser
from liberty.types import EscapedString

from . import BUILD, LIB, ROOT, InputError
from .run import ToolError, exit_status, run_tool, write_text
from . import char
from . import spec

VIEWS = "views"


def lib_name(corner_name):
    return f"{LIB}__{corner_name}"


def corner_of(lib):
    """The corner of a library read by library_dict (its name etv130_hv__<corner>), or None."""
    corner = str(lib["name"]).removeprefix(f"{LIB}__")
    return corner if corner in char.corner_names() else None


def lib_path(corner_name, build=BUILD):
    return build / VIEWS / f"{lib_name(corner_name)}.lib"


def committed_path(corner_name):
    return ROOT / "lib" / f"{lib_name(corner_name)}.lib"


# --- writing ---------------------------------------------------------------------------------

def num(v):
    return f"{v:.6g}"


def row(vals):
    return '"' + ", ".join(num(v) for v in vals) + '"'


def table(kind, template, index, values, ind):
    pad = " " * ind
    rows = (",\\\n" + pad + "       ").join(row(r) for r in values)
    return [f"{kind} (\"{template}\") {{",
            f"  index_1 ({row(index['slew'])});",
            f"  index_2 ({row(index['load'])});",
            f"  values ({rows});",
            "}"]


def block(head, body, ind=0):
    pad = " " * ind
    return [pad + head + " {"] + [pad + "  " + line for line in body] + [pad + "}"]


def templates(ix):
    n, m = len(ix["slew"]), len(ix["load"])
    return f"del_{n}_{m}", f"pwr_{n}_{m}"


def header(corner_name):
    c, L = char.corner(corner_name), char.config()["library"]
    V = c["voltage"]
    ix = char.config()["index"]
    dt, pt = templates(ix)
    lo, hi = (100 * x for x in L["slew_thresholds"])
    mid = 100 * L["delay_threshold"]
    body = ['technology ("cmos");', 'delay_model : "table_lookup";',
            'time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1mA";',
            'pulling_resistance_unit : "1kohm";', 'leakage_power_unit : "1nW";',
            'capacitive_load_unit (1, "pf");',
            f"nom_process : {num(c['process'])};", f"nom_temperature : {num(c['temperature'])};",
            f"nom_voltage : {num(V)};"]
    for edge in ("rise", "fall"):
        body += [f"input_threshold_pct_{edge} : {num(mid)};", f"output_threshold_pct_{edge} : {num(mid)};",
                 f"slew_lower_threshold_pct_{edge} : {num(lo)};", f"slew_upper_threshold_pct_{edge} : {num(hi)};"]
    body += ["slew_derate_from_library : 1;",
             "default_cell_leakage_power : 0;", "default_fanout_load : 1;",
             "default_inout_pin_cap : 0;", "default_input_pin_cap : 0;", "default_output_pin_cap : 0;",
             "default_leakage_power_density : 0;",
             f"default_max_transition : {num(L['max_transition'])};"]
    body += block(f'operating_conditions ("{corner_name}")',
                  [f"process : {num(c['process'])};", f"temperature : {num(c['temperature'])};",
                   f"voltage : {num(V)};", 'tree_type : "balanced_tree";'])
    body.append(f'default_operating_conditions : "{corner_name}";')
    for s in char.config()["supplies"]:
        body.append(f'voltage_map ("{s}", {num(char.supply_level(s, corner_name))});')
    for name, kind, var1 in ((dt, "lu_table_template", "input_net_transition"),
                             (pt, "power_lut_template", "input_transition_time")):
        body += block(f'{kind} ("{name}")',
                      [f"variable_1 : {var1};", "variable_2 : total_output_net_capacitance;",
                       f"index_1 ({row(ix['slew'])});", f"index_2 ({row(ix['load'])});"])
    return body


BIAS = {"primary_power": "nwell", "primary_ground": "pwell"}


def level(s):
    return char.config()["supplies"][s]["level"]


def biases(rec, s):
    """The body supplies that bias the devices of rail `s`: the well of its kind at its level (VPB
    for VPWR, VNB for VGND; none for VDDL, which drives gates only and has no well)."""
    return [x for x in rec["supplies"] if char.pg_type(x) == BIAS.get(char.pg_type(s)) and level(x) == level(s)]


def pg_pins(rec):
    out = []
    for s in sorted(rec["supplies"]):
        body = [f'pg_type : "{char.pg_type(s)}";', f'voltage_name : "{s}";']
        if char.pg_type(s) in ("nwell", "pwell"):
            body.append('physical_connection : "device_layer";')
        b = biases(rec, s)
        if b:
            body.append(f'related_bias_pin : "{b[0]}";')
        out += block(f'pg_pin ("{s}")', body)
    return out


def main_power(rec):
    return next(s for s in rec["supplies"] if char.pg_type(s) == "primary_power" and level(s) == "vdd")


def related_power(rec, pin):
    """A pin's related power supply: the record's related_power (a two-supply cell), else VPWR."""
    return rec.get("related_power", {}).get(pin, main_power(rec))


def related(rec, pin):
    power = related_power(rec, pin)
    ground = next(s for s in rec["supplies"] if char.pg_type(s) == "primary_ground")
    out = [f'related_power_pin : "{power}";', f'related_ground_pin : "{ground}";']
    b = biases(rec, power) + biases(rec, ground)
    if b:
        out.append(f'related_bias_pin : "{" ".join(b)}";')
    return out


def two_supply(rec):
    return "levels" in rec


def shifter_type(rec):
    """LH where every data input's level is below the output's at this corner, HL where above."""
    out_v = rec["levels"][main_power(rec)]
    ins = [rec["levels"][related_power(rec, p)] for p in data_pins(rec)]
    return "LH" if all(v < out_v for v in ins) else "HL" if all(v > out_v for v in ins) else "HL_LH"


def data_pins(rec):
    """A level shifter's data inputs: those on a supply other than its outputs'."""
    return [p for p, d in sorted(rec["pins"].items()) if d == "input" and related_power(rec, p) != main_power(rec)]


def power_down(rec):
    """The output's power_down_function: off while any primary power is off or its ground is not
    at ground (the kit's "(!LOWLVPWR+!VPWR+VGND)"): the data inputs' supplies first."""
    pw = [s for s in rec["supplies"] if char.pg_type(s) == "primary_power"]
    pw = sorted(pw, key=lambda s: s == main_power(rec))
    gnd = [s for s in rec["supplies"] if char.pg_type(s) == "primary_ground"]
    return "(" + "+".join([f"!{s}" for s in pw] + gnd) + ")"


def liberty_function(expr):
    return f"({expr})"


def shifter_attributes(rec, corner_name):
    """A level shifter's cell attributes: the kind, and the VDDL range the corner states for it
    (input) and the VPWR range of the corners it is offered at (output); see char.shifter_ranges."""
    r = char.shifter_ranges(char.spec_of(rec["cell"])[0], corner_name)
    return ["is_level_shifter : true;", f"level_shifter_type : {shifter_type(rec)};",
            f"input_voltage_range ({num(r['input_voltage_range'][0])}, {num(r['input_voltage_range'][1])});",
            f"output_voltage_range ({num(r['output_voltage_range'][0])}, {num(r['output_voltage_range'][1])});"]


def leakage_groups(rec):
    """One leakage_power group per `when` state, its value the state's whole leakage (a two-supply
    cell's summed over its supplies), no related_pg_pin, as the kit's hd level shifters write theirs
    (sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1). Not one group per state and supply:
    OpenSTA's report_power sums a cell's leakage per pg pin, and a pg pin whose groups are all 0
    (VDDL's: it drives gates only) gets the cell_leakage_power on top, so a shifter would report
    twice its leakage (view_faults holds report_power to cell_leakage_power)."""
    out = []
    for lk in rec["leakage"]:
        out += block("leakage_power ()", [f"value : {num(lk['value'])};", f'when : "{lk["when"]}";'])
    return out


def power_groups(rec, arc, pt):
    """The internal_power group of an arc; a two-supply cell's one per supply, with related_pg_pin
    (each supply's energy at its own level; the load's C V^2 / 2 out of the output's supply's)."""
    per = arc["by_supply"].items() if two_supply(rec) else [(None, arc)]
    out = []
    for pg, tabs in per:
        pw = [f'related_pin : "{arc["pin"]}";'] + ([f'related_pg_pin : "{pg}";'] if pg else [])
        for k in ("rise_power", "fall_power"):
            pw += table(k, pt, rec["index"], tabs[k], 0)
        out += block("internal_power ()", pw)
    return out


def cell_group(rec, corner_name):
    ix = char.config()["index"]
    dt, pt = templates(ix)
    body = [f"area : {num(rec['area'])};", f'cell_footprint : "{rec["cell"].rsplit("_", 1)[0]}";']
    if rec["physical"]:
        body.append("dont_touch : true;")
        return block(f'cell ("{rec["cell"]}")', body + pg_pins(rec))
    if two_supply(rec):
        body += shifter_attributes(rec, corner_name)
    body.append(f"cell_leakage_power : {num(rec['cell_leakage'])};")
    body += leakage_groups(rec)
    body += pg_pins(rec)
    for p, d in sorted(rec["pins"].items()):
        pin = [f"direction : {d};"] + related(rec, p)
        if d == "input":
            cap = rec["pin_caps"][p]
            pin += [f"capacitance : {num((cap['rise'] + cap['fall']) / 2)};",
                    f"rise_capacitance : {num(cap['rise'])};", f"fall_capacitance : {num(cap['fall'])};",
                    f"max_transition : {num(char.config()['library']['max_transition'])};"]
            if two_supply(rec) and p in data_pins(rec):
                pin += [f'input_signal_level : "{related_power(rec, p)}";', "level_shifter_data_pin : true;"]
        else:
            pin += [f'function : "{liberty_function(rec["function"][p])}";',
                    f"max_capacitance : {num(rec['max_capacitance'][p])};",
                    f"max_transition : {num(char.config()['library']['max_transition'])};"]
            if two_supply(rec):
                pin.append(f'power_down_function : "{power_down(rec)}";')
            for arc in (a for a in rec["arcs"] if a["out"] == p):
                t = [f'related_pin : "{arc["pin"]}";', f"timing_sense : {arc['sense']};",
                     "timing_type : combinational;"]
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    t += table(k, dt, rec["index"], arc[k], 0)
                pin += block("timing ()", t)
                pin += power_groups(rec, arc, pt)
        body += block(f'pin ("{p}")', pin)
    return block(f'cell ("{rec["cell"]}")', body)


def write_liberty(corner_name, results):
    """The Liberty text of one corner from the cells' records (`results`), each cell the corner
    offers (char.offered_corners: a cell's cell.toml not_offered keeps it out)."""
    body = header(corner_name)
    for rec in results:
        if corner_name in char.offered_corners(rec["cell"]):
            body += cell_group(rec, corner_name)
    c = char.corner(corner_name)
    vddl = [s for s in char.config()["supplies"] if level(s) not in char.LEVELS]
    head = [f"/* {lib_name(corner_name)}: generated by etv/char.py and etv/liberty.py from ngspice on the",
            "   Magic R+C extracted cells (rules/corners.toml gives the corner, grid and conventions).",
            f"   VPWR {num(c['voltage'])} V"
            + "".join(f", {s} {num(char.supply_level(s, corner_name))} V" for s in vddl)
            + " at this corner: the level shifters' inputs swing to VDDL, every other pin to VPWR. */"]
    return "\n".join(head + block(f'library ("{lib_name(corner_name)}")', body)) + "\n"


def step_liberty(corner_name, build=BUILD):
    """build/views/etv130_hv__<corner>.lib from the characterisation results (run where missing)."""
    return write_text(lib_path(corner_name, build), write_liberty(corner_name, char.results(corner_name, build)))


# --- reading ---------------------------------------------------------------------------------
# Liberty is read by liberty-parser (PyPI, module `liberty.parser`); this module's own name is
# etv.liberty, so the kept library is imported by its absolute name.

def read_tree(text, name="Liberty text"):
    """The library group of a Liberty text (liberty-parser's Group); InputError naming `name` and the
    line where it cannot be read."""
    try:
        return liberty_parser.parse_liberty(text)
    except liberty_parser.ExceptionWithLineNum as e:
        raise InputError(f"{name}:{e.line_num + 1}: cannot read Liberty: {e.e!r}") from None
    except liberty_parser.LibertyParserError as e:
        raise InputError(f"{name}: cannot read Liberty: {e}") from None


UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def unit(text, what):
    """'1ns' -> 1e-9 (what = 's'), '1nW' -> 1e-9 (what = 'W')."""
    m = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnum]?){what}\s*", text, re.I)
    if not m:
        raise ToolError(f"liberty: cannot read the unit '{text}'")
    return float(m.group(1)) * UNIT[m.group(2).lower()]


def scalar(v):
    """A value as this module uses it: a number as float, anything else (quoted string, name, expression,
    number with unit, bus bit) as its text, a quoted string without its quotes."""
    if isinstance(v, (int, float)):
        return float(v)
    if isinstance(v, EscapedString):
        return v.value
    return str(v)


def simple(g):
    """{name: value} of a group's simple attributes (a repeated one: the last, as a reader takes it)."""
    return {a.name: scalar(a.value) for a in g.attributes if not isinstance(a.value, list)}


def floats(v):
    """The numbers of a value: a number, or a text of numbers between commas (ValueError if not)."""
    s = scalar(v)
    if isinstance(s, float):
        return [s]
    return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]


def read_table(g):
    """{'index_1', 'index_2', 'values'} of a table group (an index it does not have: [])."""
    ix = {k: floats(g.get_attribute(k)[0]) if k in g else [] for k in ("index_1", "index_2")}
    return dict(ix, values=[floats(r) for r in g.get_attribute("values")])


def with_tables(g):
    """A timing or internal_power group as one dict: its simple attributes and {table type: table}."""
    return dict(simple(g), **{t.group_name: read_table(t) for t in g.groups if "values" in t})


def name_of(g):
    return scalar(g.args[0])


def parse_liberty(text, name="Liberty text"):
    """A Liberty text as library_dict; InputError naming `name` and the line where it cannot be read."""
    return library_dict(read_tree(text, name))


def library_dict(lib):
    """{'name', 'attrs', 'cells': {cell: {'area', 'attrs', 'leakage', 'leakage_states', 'leakage_by_pg',
    'pg_pins', 'pins': {pin: {'attrs', 'direction', 'capacitance'..., 'timing': [...], 'internal_power':
    [...]}}}}, 'tree'} of liberty-parser's library group `lib` ('tree'). Numbers are floats, texts str;
    a timing or internal_power entry holds its simple attributes and its tables by type. A state's
    leakage is the sum of its groups (one per related_pg_pin where a cell has several; each in
    leakage_by_pg: {(when, related_pg_pin or ''): value})."""
    out = dict(name=name_of(lib), attrs=simple(lib), cells={}, tree=lib)
    for c in lib.get_groups("cell"):
        attrs = simple(c)
        by_pg = {(simple(lp).get("when", ""), simple(lp).get("related_pg_pin", "")): simple(lp)["value"]
                 for lp in c.get_groups("leakage_power")}
        states = {}
        for (w, _), v in by_pg.items():
            states[w] = states.get(w, 0.0) + v
        cell = dict(area=attrs.get("area"), attrs=attrs, leakage=attrs.get("cell_leakage_power", 0.0),
                    leakage_states=states, leakage_by_pg=by_pg,
                    pg_pins={name_of(p): simple(p) for p in c.get_groups("pg_pin")}, pins={})
        for p in c.get_groups("pin"):
            pa = simple(p)
            pin = dict(attrs=pa, direction=pa.get("direction"),
                       timing=[with_tables(t) for t in p.get_groups("timing")],
                       internal_power=[with_tables(t) for t in p.get_groups("internal_power")])
            pin.update({k: pa[k] for k in ("capacitance", "rise_capacitance", "fall_capacitance") if k in pa})
            cell["pins"][name_of(p)] = pin
        out["cells"][name_of(c)] = cell
    return out


def lookup(tab, x1, x2):
    """A table's value at (index_1, index_2) = (x1, x2), bilinear between index points."""
    def bracket(ix, x):
        k = max(0, min(len(ix) - 2, sum(1 for v in ix if v <= x) - 1))
        return k, (x - ix[k]) / (ix[k + 1] - ix[k])
    i, fi = bracket(tab["index_1"], x1)
    j, fj = bracket(tab["index_2"], x2)
    v = tab["values"]
    return ((1 - fi) * ((1 - fj) * v[i][j] + fj * v[i][j + 1])
            + fi * ((1 - fj) * v[i + 1][j] + fj * v[i + 1][j + 1]))


def function_value(expr, vector):
    """A Liberty function (its own precedence: ! and ' first, then ^, then & or space, then |) on 0/1
    inputs {pin: bit}, read by liberty-parser: 0 or 1, or None where it cannot be read or names a pin
    not in `vector`."""
    try:
        return char.evaluate(expr, vector)
    except (lark.exceptions.LarkError, KeyError):
        return None


# --- the view check --------------------------------------------------------------------------

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def view_limits(rel=None, floor=None):
    """(relative, delay floor ns): the committed Liberty against the regenerated one, the
    specification's [limits] view_compare; a value given instead of None is kept."""
    v = spec.limit("view_compare")
    return (v["rel"] if rel is None else rel), (v["delay_floor_ps"] / 1000 if floor is None else floor)


# unnamed groups keyed by the attributes that tell them apart ("timing_sense" only where two groups
# agree on the rest, as the kit's full adders' SUM arcs do); named groups by their name; a table
# (a group with values) by its type, its template compared as a value
GROUP_KEYS = {"timing": ("related_pin", "timing_type", "when"), "internal_power": ("related_pin", "when"),
              "leakage_power": ("when",)}
TIE_BREAK = {"timing": "timing_sense"}
# keys a group has only where it tells groups apart (a two-supply cell's per supply): in its key where present
OPTIONAL_KEYS = {"internal_power": ("related_pg_pin",), "leakage_power": ("related_pg_pin",)}
KEYED_COMPLEX = ("voltage_map", "fanout_length")   # complex attributes that repeat: keyed by the first argument


def is_table(g):
    return "values" in g


def attr_key(g, keys):
    a = simple(g)
    keys = keys + tuple(k for k in OPTIONAL_KEYS.get(g.group_name, ()) if k in a)
    return g.group_name + "(" + ", ".join(f"{k}={a.get(k, '')}" for k in keys) + ")"


def group_keys(groups):
    """The key of each group of a list of sibling groups."""
    keys = []
    for g in groups:
        if g.group_name in GROUP_KEYS:
            keys.append(attr_key(g, GROUP_KEYS[g.group_name]))
        elif g.args and not is_table(g):
            keys.append(g.group_name + ":" + ",".join(str(scalar(a)) for a in g.args))
        else:
            keys.append(g.group_name)
    count = collections.Counter(keys)
    tied = [attr_key(g, GROUP_KEYS[g.group_name] + (TIE_BREAK[g.group_name],))
            if count[k] > 1 and g.group_name in TIE_BREAK else k for g, k in zip(groups, keys)]
    # where the tie-break leaves groups alike they keep the common key: a duplicate
    still = collections.Counter(tied)
    return [t if still[t] == 1 else k for k, t in zip(keys, tied)]


def flat(v):
    """[(suffix, value)] of an attribute's value: a list of numbers in a string one entry each."""
    if not isinstance(v, list):
        return [("", scalar(v))]
    out = []
    for a, arg in enumerate(v):
        x = scalar(arg)
        try:
            nums = [] if isinstance(x, float) else floats(x)
        except ValueError:
            nums = []
        if nums:
            out += [(f"[{a}][{m}]", n) for m, n in enumerate(nums)]
        else:
            out.append((f"[{a}]", x))
    return out


def items(g):
    """{key: [('attr', value list) or ('group', Group), ...]} of a group: its attributes by name (a
    KEYED_COMPLEX one by name and first argument), its subgroups by group_keys, and a table's template
    (its arguments) as "(args)". A key with more than one item is a duplicate."""
    out = collections.defaultdict(list)
    if is_table(g) and g.args:
        out["(args)"].append(("attr", flat(list(g.args))))
    for a in g.attributes:
        k = a.name
        if isinstance(a.value, list) and a.name in KEYED_COMPLEX and a.value:
            k = f"{a.name}:{scalar(a.value[0])}"
        out[k].append(("attr", flat(a.value)))
    for k, sg in zip(group_keys(g.groups), g.groups):
        out[k].append(("group", sg))
    return out


def same(va, vb, delay, rel, abs_delay):
    if isinstance(va, str) or isinstance(vb, str):
        return va == vb
    return char.within(vb, va, rel, abs_delay if delay else 0.0)


def compare_groups(a, b, path, rel, abs_delay):
    """Faults between two groups that share a key: [(path, why)]."""
    bad = []
    ia, ib = items(a), items(b)
    delay = a.group_name in DELAY_TABLES
    for k in sorted(ia.keys() | ib.keys()):
        here = path + (k,)
        xa, xb = ia.get(k, []), ib.get(k, [])
        for n, where in ((len(xa), "committed"), (len(xb), "regenerated")):
            if n > 1:
                bad.append((here, f"{n} with this key in the {where} file"))
        if len(xa) > 1 or len(xb) > 1:
            continue
        if not xb:
            bad.append((here, "missing in the regenerated file"))
        elif not xa:
            bad.append((here, "not in the committed file"))
        elif xa[0][0] != xb[0][0]:
            bad.append((here, f"committed {xa[0][0]}, regenerated {xb[0][0]}"))
        elif xa[0][0] == "group":
            bad += compare_groups(xa[0][1], xb[0][1], here, rel, abs_delay)
        else:
            bad += compare_values(dict(xa[0][1]), dict(xb[0][1]), here, delay, rel, abs_delay)
    return bad


def compare_values(va, vb, path, delay, rel, abs_delay):
    bad = []
    for s in sorted(va.keys() | vb.keys()):
        here = path[:-1] + (path[-1] + s,)
        if s not in vb:
            bad.append((here, "missing in the regenerated file"))
        elif s not in va:
            bad.append((here, "not in the committed file"))
        elif not same(va[s], vb[s], delay, rel, abs_delay):
            bad.append((here, f"committed {va[s]} regenerated {vb[s]}"))
    return bad


def compare_views(committed, fresh, rel=None, abs_delay=None, names=("committed Liberty", "regenerated Liberty")):
    """Differences between two Liberty texts, group by group matched by key (not by file order):
    numbers that differ by more than `rel` (delays: or more than `abs_delay` ns, whichever is
    larger; both default to view_limits()), texts that differ at all, an attribute or group in one
    file only, and two items with the same key in one file. [(path, why)]"""
    return compare_trees(read_tree(committed, names[0]), read_tree(fresh, names[1]), rel, abs_delay)


def compare_trees(a, b, rel=None, abs_delay=None):
    """compare_views on two library groups read by read_tree."""
    rel, abs_delay = view_limits(rel, abs_delay)
    top = ("library:" + ",".join(str(scalar(x)) for x in a.args),)
    bad = []
    if a.args != b.args:
        bad.append((top, f"committed {a.args}, regenerated {b.args}"))
    return sorted(bad + compare_groups(a, b, top, rel, abs_delay), key=str)


STA_DONE = "etv: script done"      # the line each OpenSTA script of ours prints after its commands


def run_sta(commands, workdir, name):
    """OpenSTA on a Tcl script of `commands` (lines), then `puts STA_DONE`, in `workdir` (<name>.tcl,
    its output in <name>.log): (faults, the lines it printed besides one STA_DONE). Faults: a run
    still going after the specification's [limits] opensta_run_s (killed), a death by a signal or an
    exit status but 0, no STA_DONE line (the commands did not all return). No `sta` on PATH: NoKit."""
    from . import kit
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.tcl").write_text("\n".join(commands + [f'puts "{STA_DONE}"', "exit"]) + "\n")
    log = workdir / f"{name}.log"
    cmd = [kit.tool("sta"), "-no_init", "-no_splash", "-exit", f"{name}.tcl"]
    faults = []
    try:
        code, text = run_tool(cmd, workdir, log.name, timeout=spec.limit("opensta_run_s"))
        if code != 0:
            faults.append(f"OpenSTA ({cmd[0]}) {'crashed: ' if code < 0 else 'failed: '}{exit_status(code)}; "
                          f"see {log}")
    except ToolError as e:
        faults.append(str(e))
        text = log.read_text(errors="replace") if log.exists() else ""
    lines = text.splitlines()
    if STA_DONE in lines:
        lines.remove(STA_DONE)      # once: a second one is a line besides it
    else:
        faults.append(f"OpenSTA did not finish its script: no line \"{STA_DONE}\" in {log}")
    return faults, lines


def naming_file(faults, lib_file):
    """Each fault naming `lib_file` (prefixed where it does not)."""
    return [f if str(lib_file) in f else f"{lib_file}: {f}" for f in faults]


def sta_check(lib_file, workdir):
    """Faults of OpenSTA reading one Liberty file (read_liberty), each naming the file: those of
    run_sta (a time-out, a crash, an exit status but 0, the read not returned), and every line it
    prints besides (a warning, an error, or any other line: a clean read prints nothing else)."""
    faults, lines = run_sta([f"read_liberty {lib_file}"], workdir, "read")
    faults += [line if "Warning" in line or "Error" in line else f"OpenSTA printed an unexpected line: {line!r}"
               for line in lines]
    return naming_file(faults, lib_file)


# report_power's table: its two head lines and its rule, then a row per instance (four numbers, W;
# the instance's name)
POWER_HEAD = ["Internal Switching Leakage Total", "Power Power Power Power (Watts)"]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER_ROW = re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}\s+(\S+)\s*")


def leakage_netlist(cells_):
    """Verilog of one instance of each cell of {cell: {pin: direction}}: u<k>, each pin on a port of
    its own (u<k>_<pin>). {instance: cell} beside it."""
    inst = {f"u{k}": c for k, c in enumerate(cells_)}
    ports = [(f"{u}_{p}", d) for u, c in inst.items() for p, d in cells_[c].items()]
    lines = [f"module etv_leakage ({', '.join(n for n, _ in ports)});"]
    lines += [f"{d} {n};" for n, d in ports]
    lines += [f"{c} {u} ({', '.join(f'.{p}({u}_{p})' for p in cells_[c])});" for u, c in inst.items()]
    return "\n".join(lines + ["endmodule", ""]), inst


def read_power_report(lines, unit_w):
    """({instance: leakage in the Liberty's unit}, faults) of report_power's lines (`unit_w`: the
    Liberty's leakage unit in W): a line that is not its head, its rule or a row, or an instance
    twice, is a fault."""
    got, faults = {}, []
    for line in lines:
        m = POWER_ROW.fullmatch(line)
        if " ".join(line.split()) in POWER_HEAD or re.fullmatch(r"\s*-+\s*", line):
            continue
        if not m:
            faults.append(f"OpenSTA printed an unexpected line: {line!r}")
        elif m[2] in got:
            faults.append(f"report_power gives instance {m[2]} twice")
        else:
            got[m[2]] = float(m[1]) / unit_w
    return got, faults


def sta_leakage_faults(lib_file, workdir, rel=None):
    """OpenSTA's report_power of one instance of each cell of `lib_file` that states a
    cell_leakage_power, every input static, high half the time (set_power_activity -input -density 0
    -duty 0.5: each `when` state of n inputs a 2^-n share, so the mean over the states, which
    cell_leakage_power is): a fault for each instance whose leakage is not within `rel` (default: the
    specification's [limits] opensta_leakage_rel) of its cell's cell_leakage_power, for each instance
    missing from the report, and those of run_sta and read_power_report. Each fault names the file."""
    rel = spec.limit("opensta_leakage_rel") if rel is None else rel
    lib = parse_liberty(lib_file.read_text(), str(lib_file))
    cells_ = {c: {p: d["direction"] for p, d in v["pins"].items()}
              for c, v in lib["cells"].items() if "cell_leakage_power" in v["attrs"]}
    verilog, inst = leakage_netlist(cells_)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "leakage.v").write_text(verilog)
    faults, lines = run_sta([f"read_liberty {lib_file}", "read_verilog leakage.v", "link_design etv_leakage",
                             "set_power_activity -input -density 0 -duty 0.5",
                             "report_power -instances [get_cells *] -digits 6"], workdir, "leakage")
    got, bad = read_power_report(lines, unit(str(lib["attrs"].get("leakage_power_unit", "")), "W"))
    faults += bad
    for u, c in inst.items():
        want = float(lib["cells"][c]["attrs"]["cell_leakage_power"])
        if u not in got:
            faults.append(f"{c}: report_power gives no leakage for its instance {u}")
        elif not char.within(got[u], want, rel):
            faults.append(f"{c}: OpenSTA's report_power leakage {got[u]:.6g}, cell_leakage_power {want:.6g} "
                          f"(more than {rel * 100:g} % apart)")
    return naming_file(faults, lib_file)


def view_faults(build=BUILD):
    """The view check for `make views`: each committed lib/*.lib against the one in build/views;
    OpenSTA reading each committed file cleanly (sta_check: no crash, no time-out, exit status 0, the
    read finished, no warning, error or other line); and OpenSTA's report_power giving each cell's
    instance the leakage its cell_leakage_power states (sta_leakage_faults)."""
    faults = []
    for c in char.corner_names():
        com, new = committed_path(c), lib_path(c, build)
        if not com.exists() or not new.exists():
            faults.append(f"{com.name}: {'committed' if not com.exists() else 'regenerated'} file missing")
            continue
        sta = sta_check(com, build / "sta" / c) + sta_leakage_faults(com, build / "sta" / c)
        faults += [f"lib/{com.name}: OpenSTA: {line}" for line in sta]
        faults += [f"lib/{com.name}: {'/'.join(p)}: {why}"
                   for p, why in compare_views(com.read_text(), new.read_text(), names=(com, new))]
    return faults

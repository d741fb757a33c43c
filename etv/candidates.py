"""The candidate sizings of a level shifter drawn from candidates (cells/<cell>/candidates.toml: the
pass-gate lsup_pass, the cross-coupled lsup_cross), each drawn, checked and measured on its own R+C
extraction, and the choice among them (the specification's size sweep: keep the fastest extracted
result). Every function takes the cell's short name (`cell`, e.g. "lsup_pass"); sized_cells() lists
the library's cells of candidate sizings.

Each candidate runs in a folder of its own, build/<cell>/candidates/<name>/:
  gds/<cell>.gds  the cell drawn from the candidate on the fewest sites (cells.draw(..., sizing=name))
  check/          DRC as the library's: Magic drc(full), the kit's KLayout decks and ours, the cell
                  between tap cells (check.check, part drc)
  lvs/            LVS against the candidate's own CDL (check.lvs_cell(..., sizing=name))
  rc/             the R+C netlist by our recipe (magic.extract, mode rc)
  bench/          the shifter proof bench (shiftbench.bench_cell) at every [shifter] condition: delays
                  and flips at the full conditions, the minimum VDDL at all three, SOA, and each
                  Liberty corner's stated VDDL range from the ideal ramp and behind the specification's
                  weakest 1.8 V driver (the corner's verdict: offered or not), as for the library's cell
  cin/<cond>/     the input's charge per volt on each edge at the index's corners (char.simulate at
                  TYPICAL and SLOW): its spread, the most over the least
  result.json     the candidate's row
The rule (the specification's size sweep): among the candidates clean in DRC and LVS, without an SOA
fault, that flip at every load at TYPICAL (VDDL 1.80 V) and SLOW (VDDL 1.60 V), that the bench offers
at both as Liberty corners (each corner's stated VDDL range, from the ideal ramp and behind the
weakest 1.8 V driver: a cell whose input the driver cannot pull through is not offered), and whose
input capacitance one Liberty value can stand for (its spread over the index at most
cin_spread_limit(): the midpoint, char.pin_capacitance, then within resim's capacitance limit of
every point), keep the fastest worst edge: the largest of rise and fall at the first load (5 fF)
over both conditions, from the ideal ramp on A and behind the weakest driver (its input at 50 % of
VDDL to X at 50 %: the path a block sees, at each corner's own VDDL). If none qualifies at both: the
same at TYPICAL alone, and the table says so.
A tie goes to the first in candidates.toml's order.
The table (cells/<cell>/candidates.md, `make candidates`) is written from the rows and read back
by `parse`: the winner it states must be the one `choose` picks from its own rows (table_faults), and
cell.toml's drive names that winner and its sites (cell_faults)."""
import concurrent.futures
import json
import re

from . import BUILD, InputError, cdl, cells, char, check, gds, magic, resim, rules, shiftbench
from . import template as template_mod
from .kitbench import load_name
from .run import write_text

DRIVE = 1                  # the drive the candidates are drawn at
TYPICAL, SLOW = "tt_025C_3v30", "ss_100C_3v00"     # the rule's conditions ([shifter].conditions)
EDGES = shiftbench.EDGES
BEHIND = "behind the driver"
FAULT_LINES = 20           # DRC faults kept in a candidate's result.json
# The winner's row measured again on the library cell (tests/test_3_candidates.py): the library draws
# the winner, so its extraction is the candidate's and the figures should agree exactly; allowed: one
# output digit of a delay (0.1 ps, as the bench rounds) and of a voltage as the table writes it (1 mV).
REMEASURE = {"ps": 0.1, "volts": 0.001}


def cin_spread_limit():
    """The most input capacitance spread (the most charge per volt over the least, any edge, over the
    index) one Liberty value can stand for within resim's capacitance limit: the midpoint is within
    (1 + lim) / (1 - lim) of both ends."""
    return max((1 + resim.limits()[k][0]) / (1 - resim.limits()[k][0]) for k in ("rise_capacitance", "fall_capacitance"))


def sized_cells():
    """The library's cells drawn from candidate sizings, in the library's order."""
    return [n for n, k in cells.all_cells() if k == DRIVE and cells.load_spec(n)["draw"] in cells.SIZED]



def table_path(cell):
    return cells.CELLS_DIR / cell / "candidates.md"


def load(cell):
    """{candidate: {device: {w, l, m}}}: cells/<cell>/candidates.toml, read by the one reader."""
    return cells.load_candidates(cells.load_spec(cell))


def subckt(cell, size, name):
    """The cell's CDL template filled from a sizing {device: {w, l, m}} as subcircuit `name`."""
    return cdl.netlist(cell, DRIVE, template_mod.default(), sizing=size, subckt=name)


def full_name(cell):
    return cells.cell_name(cell, DRIVE)


def run_dir(cell, name, build=BUILD):
    return build / cell / "candidates" / name


def conditions():
    """Every [shifter] condition; TYPICAL and SLOW must be full ones (delays and flips)."""
    conds = shiftbench.config()["conditions"]
    for c in (TYPICAL, SLOW):
        if c not in conds or conds[c].get("min_vddl_only"):
            raise InputError(f"{char.CORNERS}: [shifter.conditions.{c}] must be a full condition "
                             f"(the candidates' rule)")
    return list(conds)


# --- one candidate ------------------------------------------------------------------------------

def measure(cell, name, size, drawing, build=BUILD, jobs=1):
    """Draw, DRC, LVS, extract and bench candidate `name` of `cell` ({device: {w, l, m}}, its drawing
    given) in its run folder; writes and returns its row (see row())."""
    T = template_mod.default()
    out = run_dir(cell, name, build)
    (out / "result.json").unlink(missing_ok=True)
    full = full_name(cell)
    path = gds.write([drawing], out / "gds" / f"{full}.gds")
    drc = check.check(path, full, out / "check", parts=("drc",)).faults()
    lvs_ok, lvs_summary = check.lvs_cell(path, full, out / "lvs", T, sizing=name)
    net = magic.extract(path, full, out / "rc", "rc")
    bench = shiftbench.bench_cell(full, net, out=out / "bench", jobs=jobs, ranges=True)
    r = row(name, size, drawing, drc, lvs_ok, bench, input_caps(cell, net, out / "cin"))
    write_text(out / "result.json", json.dumps(dict(r, lvs_summary=lvs_summary, drc_faults=drc[:FAULT_LINES],
                                                    bench_faults=bench["faults"], misses=bench["misses"]), indent=1))
    return r


def index_corners():
    """The four (slew, load) corners of the characterisation index."""
    ix = char.config()["index"]
    return [(s, c) for s in (ix["slew"][0], ix["slew"][-1]) for c in (ix["load"][0], ix["load"][-1])]


def input_caps(cell, net, work):
    """{condition: {edge: [least, most] fF}}: the input's charge per volt on each edge (char.point's
    'cin') at the index's corners, at TYPICAL and SLOW (Liberty corners), on the netlist `net`."""
    spec, _, full = char.spec_of(full_name(cell))
    pts = index_corners()
    out = {}
    for cond in (TYPICAL, SLOW):
        char.simulate(full, cond, work / cond, points=pts, net=net, spec=spec)
        vals = [v for arc in char.measure_points(spec, work / cond, cond, pts) for v in arc]
        out[cond] = {e: [round(lo * 1e3, 2), round(hi * 1e3, 2)] for e, (lo, hi) in char.cin_range(vals).items()}
    return out


def cin_spread(r, cond):
    """The most over the least input capacitance of row `r` at `cond`, its worse edge (None: not measured)."""
    c = (r.get("cin") or {}).get(cond)
    return None if c is None else round(max(hi / lo for lo, hi in c.values()), 4)


def row(name, size, drawing, drc_faults, lvs_ok, bench, cin=None):
    """A candidate's row, what the table holds of it: sizes, sites, area (um2), DRC faults (count),
    LVS (match), delays in ps at the first load of each full condition (None: X did not cross), flips
    at every load of a full condition, the minimum VDDL of every condition (None: no flip at the
    bisection's high), the worst SOA volts of each device class (over the runs a candidate's bench
    makes: the bench's 'worst_proofs'), whether any device is past its SOA
    limit, the input capacitance range (input_caps; None where not measured), and whether the bench
    offers it at each Liberty corner of the rule's conditions (its stated range, ideal and driven)
    and the path delay behind the weakest driver there (None: no flip)."""
    first = load_name(shiftbench.config()["loads"][0])
    conds = bench["conditions"]
    full = [c for c, r in conds.items() if "loads" in r]
    return dict(name=name, sizes={k: dict(v) for k, v in size.items()}, sites=drawing.sites,
                area_um2=round(drawing.width * drawing.height / 1e6, 2), drc=len(drc_faults), lvs=bool(lvs_ok),
                edges={c: {e: conds[c]["loads"][first]["delays"][e] for e in EDGES} for c in full},
                flips={c: all(x["flips"] for x in conds[c]["loads"].values()) for c in full},
                min_vddl={c: r["min_vddl"]["value"] for c, r in conds.items()},
                soa={k: w["volts"] for k, w in sorted(bench["soa"]["worst_proofs"].items())}, soa_ok=not bench["faults"],
                cin=cin, offered={c: bench["corners"][c]["offered"] for c in (TYPICAL, SLOW)},
                path={c: {e: bench["corners"][c]["path_delay_ps"][e] for e in EDGES} for c in (TYPICAL, SLOW)})


def close(a, b, tol):
    """Both None, or both figures within tol of each other."""
    return (a is None) == (b is None) and (a is None or abs(a - b) <= tol + 1e-9)


def remeasure_faults(committed, today):
    """Where row `today` differs from row `committed` beyond REMEASURE: the flips and delays of every
    full condition (ideal and behind the driver), the lowest VDDL of every condition, the worst SOA,
    where it is offered. One line each."""
    out = [f"{c}: flips {today['flips'].get(c)}, the table {committed['flips'][c]}" for c in committed["edges"]
           if today["flips"].get(c) != committed["flips"][c]]
    for what, label in (("edges", ""), ("path", f" {BEHIND}")):
        for c, edges in committed[what].items():
            got = today[what].get(c, {})
            out += [f"{c} {e}{label}: {got.get(e)} ps, the table {v} ps" for e, v in edges.items()
                    if e not in got or not close(v, got[e], REMEASURE["ps"])]
    out += [f"lowest VDDL {c}: {today['min_vddl'].get(c)} V, the table {v} V" for c, v in committed["min_vddl"].items()
            if c not in today["min_vddl"] or not close(v, today["min_vddl"][c], REMEASURE["volts"])]
    out += [f"worst SOA {k}: {today['soa'].get(k)} V, the table {v} V" for k, v in committed["soa"].items()
            if not close(v, today["soa"].get(k), REMEASURE["volts"])]
    out += [f"offered at {c}: {today['offered'].get(c)}, the table {v}" for c, v in committed["offered"].items()
            if today["offered"].get(c) != v]
    if today["soa_ok"] != committed["soa_ok"]:
        out.append(f"SOA fault: {not today['soa_ok']}, the table {not committed['soa_ok']}")
    return out


# --- the rule --------------------------------------------------------------------------------------

def why_not(r, conds):
    """Why row `r` does not qualify under the rule at `conds` ([] when it does)."""
    out = [] if r["drc"] == 0 else ["DRC"]
    out += [] if r["lvs"] else ["LVS"]
    out += [] if r["soa_ok"] else ["SOA"]
    out += [f"no flip at {c}" for c in conds if not r["flips"].get(c)]
    out += [f"not offered at {c}" for c in conds if not r["offered"].get(c)]
    out += [f"no {e} at {c}" for c in conds if r["flips"].get(c) for e in EDGES if r["edges"][c][e] is None]
    spread = [cin_spread(r, c) for c in conds]
    out += [] if all(x is not None and x <= cin_spread_limit() for x in spread) else ["input C spread"]
    return out


def worst_edge(r, conds):
    """(ps, condition, edge) of the slowest edge of row `r` at `conds`, from the ideal ramp ('rise',
    'fall') and behind the weakest driver ('rise behind the driver', ...); None if one is missing."""
    edges = [(r["edges"].get(c, {}).get(e), c, e) for c in conds for e in EDGES]
    edges += [(r["path"].get(c, {}).get(e), c, f"{e} {BEHIND}") for c in conds for e in EDGES]
    return None if any(v is None for v, _, _ in edges) else max(edges, key=lambda x: x[0])


def choose(rows):
    """(winner's row or None, the conditions the rule was applied at): the fastest worst edge among
    the rows that qualify at TYPICAL and SLOW, else (none qualifies at both) at TYPICAL alone; a tie
    goes to the first row."""
    rules_ = [(TYPICAL, SLOW), (TYPICAL,)]
    for conds in rules_:
        ok = [r for r in rows if not why_not(r, conds)]
        if ok:
            return min(ok, key=lambda r: worst_edge(r, conds)[0]), conds
    return None, rules_[-1]


# --- the table -----------------------------------------------------------------------------------

def size_text(d):
    return f"{d['w']}/{d['l']} x{d['m']}"


def ps_text(v):
    return "-" if v is None else f"{v:.1f}"


def v_text(v):
    return "none" if v is None else f"{v:.3f}"


HEAD_TAIL = ["sites", "area (um2)", "DRC", "LVS", "worst SOA (V)"]    # the columns after the devices'


def header(devs, cond_names):
    """The table's column heads: `devs` the devices' keys, `cond_names` the conditions of the
    lowest-VDDL column."""
    full = [TYPICAL, SLOW]
    return ["candidate", *devs, *HEAD_TAIL] + [f"{c} rise / fall (ps)" for c in full] + \
        [f"{c} {BEHIND} rise / fall (ps)" for c in full] + \
        [f"flips {' / '.join(full)}", f"offered {' / '.join(full)}"] + [f"lowest VDDL {' / '.join(cond_names)} (V)"] + \
        [f"input C (fF) {' / '.join(full)}", "worst edge (ps)", "qualifies"]


def cells_of(r, conds, cond_names):
    """The table's cells of row `r` under the rule at `conds`."""
    soa = ", ".join(f"{k} {v:.3f}" for k, v in r["soa"].items()) + ("" if r["soa_ok"] else " FAULT")
    w = worst_edge(r, conds)
    why = why_not(r, conds)
    return [r["name"], *(size_text(v) for v in r["sizes"].values()), str(r["sites"]), f"{r['area_um2']:.2f}",
            "clean" if r["drc"] == 0 else f"{r['drc']} faults", "match" if r["lvs"] else "differ", soa] + \
        [" / ".join(ps_text(r["edges"].get(c, {}).get(e)) for e in EDGES) for c in (TYPICAL, SLOW)] + \
        [" / ".join(ps_text(r["path"].get(c, {}).get(e)) for e in EDGES) for c in (TYPICAL, SLOW)] + \
        [" / ".join("yes" if r["flips"].get(c) else "no" for c in (TYPICAL, SLOW))] + \
        [" / ".join("yes" if r["offered"].get(c) else "no" for c in (TYPICAL, SLOW))] + \
        [" / ".join(v_text(r["min_vddl"].get(c)) for c in cond_names)] + \
        [" / ".join(cin_text((r.get("cin") or {}).get(c)) for c in (TYPICAL, SLOW))] + \
        ["-" if w is None else f"{w[0]:.1f} ({w[1]} {w[2]})", "yes" if not why else "no: " + ", ".join(why)]


def cin_text(c):
    """'rise 11.69-11.89, fall 23.77-30.84' of {edge: [least, most] fF}; '-' when not measured."""
    return "-" if c is None else ", ".join(f"{e} {lo:.2f}-{hi:.2f}" for e, (lo, hi) in c.items())


def render(cell, rows):
    """The table of `cell` from the rows (see row()), the conditions and limits from [shifter]."""
    cfg = shiftbench.config()
    cond_names, load = list(cfg["conditions"]), load_name(cfg["loads"][0])
    win, conds = choose(rows)
    rule = " and ".join(f"{c} (VDDL {cfg['conditions'][c]['vddl']:.2f} V)" for c in (TYPICAL, SLOW))
    soa = ", ".join(f"{k} {v:g} V" for k, v in cfg["soa"].items())
    out = [f"# {cell}: the candidate sizings, drawn, extracted and measured", "",
           f"Written by `make candidates` (etv/candidates.py) from cells/{cell}/candidates.toml; each candidate",
           f"in build/{cell}/candidates/<name>/: drawn on the fewest sites (a GDS of its own), DRC as the",
           "library's (Magic drc(full), the kit's KLayout decks and ours, the cell between tap cells), LVS",
           "against its own CDL, Magic R+C extraction by our recipe, and the shifter proof bench",
           "(etv/shiftbench.py) on that netlist at every [shifter] condition of rules/corners.toml, with each",
           "Liberty corner's stated VDDL range from the ideal ramp and behind the specification's weakest 1.8 V",
           f"driver ({shiftbench.driver()['cell']}): 'offered' when every point flips both ways and no ideal edge slows past",
           "the specification's vddl_range_delay_rel. Devices:",
           "W/L nm per finger x fingers. Delays: 50 % of VDDL on A to 50 % of VPWR on X at",
           f"{load} and {cfg['slew']:g} ns input slew, rise / fall; '-': X did not cross; behind the driver: from its",
           "input at 50 % of VDDL (the same ramp), at the corner's own VDDL. Flips: at every load, both",
           "edges, settled in the window. Lowest VDDL: the bisection's least VDDL that still flips; 'none':",
           "no flip even at its high. Worst SOA: the largest voltage across any two terminals of any",
           f"device of each class (hv: thick oxide, lv: 1.8 V; limits {soa}) over every run.",
           "Input C: the input's charge per volt on each edge, least and most over the corners of the",
           "characterisation index.", "",
           "Rule (the specification's size sweep): among the candidates clean in DRC and LVS, without an SOA fault, that flip at",
           f"{rule} and that the bench offers at both Liberty corners,",
           f"whose input C one Liberty value can stand for (the most over the least at most {cin_spread_limit():.4f}: their",
           "midpoint then within resim's capacitance limit of both), keep the fastest worst edge (the larger of",
           f"rise and fall at {load} over both, from the ideal ramp and behind the driver); if none qualifies at",
           f"both, the same at {TYPICAL} alone. A tie",
           "goes to the first listed."]
    for c in [c for c in cond_names if cfg["conditions"][c].get("min_vddl_only")]:
        low = [r["min_vddl"].get(c) for r in rows if r["min_vddl"].get(c) is not None]
        at = cfg["conditions"][c]["vddl"]
        n = sum(1 for v in low if v <= at)
        out += [f"{c}: its lowest VDDL only, reported, not ruled on: "
                + (f"the least of any candidate is {min(low):.3f} V;" if low else "no candidate flips there;"),
                (f"{n} of {len(rows)} candidates flip" if n else "no candidate flips") + f" there at VDDL {at:.2f} V."]
    head = header(list(rows[0]["sizes"]), cond_names)
    out += ["", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(cells_of(r, conds, cond_names)) + " |" for r in rows]
    out.append("")
    if win is None:
        out.append("Winner: **none**: no candidate qualifies at " + " and ".join(conds) + ".")
    else:
        w = worst_edge(win, conds)
        out += [f"Winner: **{win['name']}**: the fastest worst edge, {w[0]:.1f} ps ({w[1]} {w[2]}), among the",
                f"candidates that qualify at {' and '.join(conds)}"
                + ("." if conds == (TYPICAL, SLOW) else f": none qualifies at {SLOW}, chosen at {TYPICAL} alone.")]
    out += ["", "Series pass stages: every candidate has one (N = 1: the pass device's fingers are in parallel),",
            "so the Elmore estimate N(N+1)/2 is 1 for each and there is nothing to set beside the measured",
            "delays; cells/lsup_pass/screening.md compares N = 2..8 series gates (schematic, the weak pMOS) with N(N+1)/2."]
    return "\n".join(out) + "\n"


def parse(text, path):
    """(rows, the stated winner's name or None, the condition names of the lowest-VDDL column) of a
    table written by render() (its devices from its header); an InputError naming `path` and the
    table's line for one it cannot read."""
    lines = text.splitlines()
    k = next((i for i, x in enumerate(lines) if x.startswith("| candidate |")), None)
    if k is None:
        raise InputError(f"{path}: no table (a line starting '| candidate |')")
    head = [c.strip() for c in lines[k].strip("|").split("|")]
    if "sites" not in head:
        raise InputError(f"{path}:{k + 1}: the table's header has no 'sites' column")
    devs = head[1:head.index("sites")]
    m = re.fullmatch(r"lowest VDDL (.+) \(V\)", head[1 + len(devs) + len(HEAD_TAIL) + 6])
    cond_names = m.group(1).split(" / ") if m else []
    rows = []
    for n in range(k + 2, len(lines)):
        if not lines[n].startswith("|"):
            break
        c = [x.strip() for x in lines[n].strip("|").split("|")]
        try:
            rows.append(parse_row(c, devs, cond_names))
        except (ValueError, IndexError, KeyError, AttributeError) as e:
            raise InputError(f"{path}:{n + 1}: cannot read the row ({e})") from None
    w = re.search(r"^Winner: \*\*(\w+)\*\*", text, re.M)
    return rows, (None if not w or w.group(1) == "none" else w.group(1)), cond_names


def parse_row(c, devs, cond_names):
    n = len(devs)
    if len(c) != 1 + n + len(HEAD_TAIL) + 10:
        raise ValueError(f"{len(c)} cells, not {1 + n + len(HEAD_TAIL) + 10}")
    sizes = {}
    for dev, x in zip(devs, c[1:1 + n]):
        w, l, m = re.fullmatch(r"(\d+)/(\d+) x(\d+)", x).groups()
        sizes[dev] = dict(w=int(w), l=int(l), m=int(m))
    num = lambda s: None if s in ("-", "none") else float(s)    # noqa: E731
    sites, area, drc, lvs, soa_text, e_typ, e_slow, p_typ, p_slow, flips, offered, low, cin = c[1 + n:1 + n + 13]
    soa = {k: float(v) for k, v in re.findall(r"(\w+) (\d+\.\d+)", soa_text)}
    edges = {cond: dict(zip(EDGES, map(num, x.split(" / ")))) for cond, x in ((TYPICAL, e_typ), (SLOW, e_slow))}
    path = {cond: dict(zip(EDGES, map(num, x.split(" / ")))) for cond, x in ((TYPICAL, p_typ), (SLOW, p_slow))}
    flips = {cond: f == "yes" for cond, f in zip((TYPICAL, SLOW), flips.split(" / "))}
    offered = {cond: f == "yes" for cond, f in zip((TYPICAL, SLOW), offered.split(" / "))}
    low = dict(zip(cond_names, map(num, low.split(" / "))))
    caps = [None if x == "-" else {e: [float(lo), float(hi)] for e, lo, hi in re.findall(r"(\w+) ([\d.]+)-([\d.]+)", x)}
            for x in cin.split(" / ")]
    return dict(name=c[0], sizes=sizes, sites=int(sites), area_um2=float(area),
                drc=0 if drc == "clean" else int(drc.split()[0]), lvs=lvs == "match", soa=soa,
                soa_ok="FAULT" not in soa_text, edges=edges, path=path, flips=flips, offered=offered, min_vddl=low,
                cin=None if None in caps else dict(zip((TYPICAL, SLOW), caps)))


def table_faults(text, path):
    """Where a table contradicts itself: the stated winner is not the one the rule picks from its
    rows, or a row's derived cells (worst edge, qualifies) differ from its figures. One line each."""
    rows, stated, cond_names = parse(text, path)
    win, conds = choose(rows)
    out = []
    if (win and win["name"]) != stated:
        out.append(f"{path}: the table names {stated or 'none'} the winner; its rows make it "
                   f"{win['name'] if win else 'none'} (rule at {' and '.join(conds)})")
    lines = text.splitlines()
    k = next(i for i, x in enumerate(lines) if x.startswith("| candidate |"))
    for n, r in enumerate(rows):
        want = "| " + " | ".join(cells_of(r, conds, cond_names)) + " |"
        if lines[k + 2 + n] != want:
            out.append(f"{path}:{k + 3 + n}: row {r['name']} differs from its figures rendered again: {want}")
    return out


def cell_faults(cell, text):
    """cells/<cell>/cell.toml's drive against the table's winner: its sizing and its sites."""
    path = table_path(cell)
    rows, stated, _ = parse(text, path)
    spec = cells.load_spec(cell)
    dv = spec["drives"][DRIVE]
    win = next((r for r in rows if r["name"] == stated), None)
    if win is None:
        return [f"{path}: no winner to draw drive {DRIVE} with"]
    out = []
    if dv.get("sizing") != win["name"] or dv.get("sites") != win["sites"]:
        out.append(f"{spec['dir'] / 'cell.toml'}: drives.{DRIVE} has sizing = \"{dv.get('sizing')}\", "
                   f"sites = {dv.get('sites')}; the table's winner is {win['name']} on {win['sites']} sites")
    return out


# --- the step ------------------------------------------------------------------------------------

def step_candidates(cell, build=BUILD, jobs=2):
    """Every candidate of `cell` measured (jobs at a time, one ngspice each), its table written. Every
    candidate is drawn first: one that cannot be drawn is an InputError before anything is run.
    Returns (table path, rows, winner's row or None, the rule's conditions)."""
    sized = sized_cells()
    if cell not in sized:
        raise InputError(f"{cells.CELLS_DIR / cell / 'cell.toml'}: {cell} is not drawn from candidate sizings "
                         f"(those are: {', '.join(sized)})")
    R, T = rules.default(), template_mod.default()
    conditions()
    cands = load(cell)
    drawings = {n: cells.draw(cell, DRIVE, R, T, sizing=n) for n in cands}
    with concurrent.futures.ThreadPoolExecutor(jobs) as ex:
        rows = list(ex.map(lambda n: measure(cell, n, cands[n], drawings[n], build), cands))
    path = write_text(table_path(cell), render(cell, rows))
    win, conds = choose(rows)
    return path, rows, win, conds

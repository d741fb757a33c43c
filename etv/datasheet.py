"""Datasheets (one Markdown page per logic cell, from the Liberty files and the cell data) and the
comparison with the kit's cells: on our bench (etv/kitbench.py) and as published (cells/<name>/reference.toml)."""
import itertools
import tomllib

from . import BUILD, ROOT
from .run import write_text
from . import char, kitbench, liberty, shiftbench

DIR = "datasheets"


def view_dir(build=BUILD):
    return build / liberty.VIEWS / DIR


def committed_dir():
    return ROOT / "lib" / DIR


def libraries(build=BUILD):
    """{corner: parsed Liberty} from build/views (each written if missing)."""
    out = {}
    for c in char.corner_names():
        p = liberty.lib_path(c, build)
        if not p.exists():
            liberty.step_liberty(c, build)
        out[c] = liberty.parse_liberty(p.read_text())
    return out


def delays(lib, full, load, tables=("cell_rise", "cell_fall")):
    """{(input, output): (rise, fall)} in ns from `tables` at the compare slew and `load` pF."""
    slew = char.config()["compare"]["slew"]
    out = {}
    for o, pin in lib["cells"][full]["pins"].items():
        for t in pin["timing"]:
            out[(t["related_pin"], o)] = tuple(liberty.lookup(t[k], slew, load) for k in tables)
    return out


def ps(v):
    return f"{v * 1000:.0f}"


# --- the comparison --------------------------------------------------------------------------

def compare_reference(build=BUILD, bench=None):
    """Each of our cells that has a kit cell beside it (cells/<name>/reference.toml), from the kit
    bench (etv/kitbench.py, `bench`: its result.json; run when missing): sites, ours and the kit's, and
    every figure of the bench at every corner, each output edge on its own, ours and the kit cell's on
    our bench, with the kit's published figure beside it where reference.toml has one.
    Targets: sites at most the kit's; every edge at most the kit cell's on our bench.
    Returns a list of dicts: cell, kit_cell, sites (ours, kit), slew ns, area (ours, kit), sites_met,
    figures [{corner, figure, load pF (None: FO4), edge, ours ps, bench ps, published ps or None, met}]."""
    bench = bench or kitbench.results(build)
    runs = bench["runs"]
    refs = dict(kitbench.pairs())
    out = []
    for p in bench["pairs"]:
        full, kit_cell = p["ours"], p["kit"]
        ref = refs[full]
        published = {(d["corner"], kitbench.load_name(d["load"])): d for d in ref["delays"]}
        figs = []
        for corner, (name, load), edge in itertools.product(char.corner_names(), kitbench.figures(), kitbench.EDGES):
            ours, kit_ = runs[full][corner]["delays"][name][edge], runs[kit_cell][corner]["delays"][name][edge]
            pub = published.get((corner, name), {}).get(edge)
            figs.append(dict(corner=corner, figure=name, load=load, edge=edge, ours=ours, bench=kit_,
                             published=pub, met=ours <= kit_))
        out.append(dict(cell=full, kit_cell=kit_cell, sites=tuple(p["sites"]), slew=bench["slew"],
                        area=(round(char.cell_record(full)["area"], 4), ref["area"]),
                        sites_met=p["sites"][0] <= p["sites"][1], figures=figs))
    return out


# --- the pages -------------------------------------------------------------------------------

def table(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
           ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]


def leakage_section(full, libs, rests, spec=None):
    """Per `when` state and corner: the Liberty's leakage power (pW, a two-supply cell's summed over
    its supplies) and the static current from each primary power supply (pA, from the
    characterisation's op of that state: VPWR, then a level shifter's VDDL)."""
    corners = list(libs)
    states = list(libs[corners[0]]["cells"][full]["leakage_states"])
    spec = char.spec_of(full, spec)[0]
    heads = [h for h, _ in char.supply_groups(spec)]
    rows = []
    for c in corners:
        amps = {x["when"]: x["current_pA"] for x in rests[c][full]}
        rows.append([c] + [f"{libs[c]['cells'][full]['leakage_states'][s] * 1000:.4g}" for s in states]
                    + [f"{libs[c]['cells'][full]['leakage'] * 1000:.4g}"]
                    + [f"{amps[s][h] + 0.0:.4g}" for h in heads for s in states])     # + 0.0: no "-0"
    return table(["corner"] + [f"when {s} pW" for s in states] + ["cell pW (mean)"]
                 + [f"I({h}) when {s} pA" for h in heads for s in states], rows) + \
        ["", f"Static power and current of the cell's own devices (ngspice gmin {char.config()['sim']['gmin']:g} S, "
             f"rules/corners.toml); I({heads[0]}) is what {heads[0]} drives into the cell at rest"
             + "".join(f", I({h}) what {h} does" for h in heads[1:]) + "."]


def supplies_section(rec, libs):
    """A two-supply cell's supplies: each pin's supply and level at every corner, the kind of level
    shifter and the voltage ranges its Liberty states (char.shifter_ranges says where they come from)."""
    corners = list(libs)
    heads = [s for s in rec["supplies"] if s in rec["related_power"].values()]
    pins = {h: ", ".join(p for p, s in sorted(rec["related_power"].items()) if s == h) for h in heads}
    rows = [[c] + [f"{char.supply_level(h, c):.2f}" for h in heads] for c in corners]
    cell = libs[corners[0]]["cells"][rec["cell"]]["attrs"]
    spec = char.spec_of(rec["cell"])[0]
    ranges = {c: char.shifter_ranges(spec, c) for c in corners}
    olo, ohi = ranges[corners[0]]["output_voltage_range"]
    stated = "; ".join(f"{c}: {r['input_voltage_range'][0]:.2f}-{r['input_voltage_range'][1]:.2f} V"
                       for c, r in ranges.items())
    gone = "".join(f" Not offered at {c} (its Liberty does not carry it): {why}." for c, why in char.not_offered(spec).items())
    return ["## Supplies", "",
            "Two supplies: " + "; ".join(f"{pins[h]} swing{'s' if ',' not in pins[h] else ''} 0 to {h}" for h in heads)
            + f". Level shifter, type {cell.get('level_shifter_type')} (Liberty level_shifter_type).", ""] + \
        table(["corner"] + [f"{h} V" for h in heads], rows) + \
        ["", f"VDDL range stated by each corner's Liberty (input_voltage_range: the corner's own VDDL, where it "
             f"is characterised, up to the specification's high end; proved by `make shiftbench`, below): {stated}.{gone} "
             f"VPWR {olo:.2f}-{ohi:.2f} V (output_voltage_range: the VPWR of the corners it is offered at). "
             "Delays run from 50 % of VDDL at the input to 50 % of VPWR at the output, transitions 20-80 % of each "
             "pin's own supply; each supply's internal power is a Liberty group of its own (related_pg_pin), "
             "the leakage power one group per input state, the supplies summed (each supply's static current: "
             "the Leakage table below).", ""]


def rest_states(build=BUILD):
    """{corner: {cell: the characterisation's leakage states}} (current_pA per supply)."""
    return {c: {r["cell"]: r["leakage"] for r in char.results(c, build) if not r["physical"]}
            for c in char.corner_names()}


def page(full, libs, comparison, rests, spec=None, shifters=None):
    """The datasheet of one logic cell; `spec`: the cell data of a cell not in cells/ (char.spec_of)."""
    rec = char.cell_record(full, spec)
    spec, _, _ = char.spec_of(full, spec)
    corners = list(libs)
    cmp_ = char.config()["compare"]
    slew = cmp_["slew"]
    out = [f"# {full}", "", spec["description"], "",
           "Generated by etv/datasheet.py from the Liberty files (ngspice on the Magic R+C extraction) and "
           f"cells/{spec['name']}/cell.toml. Delays 50 %-50 %, transitions 20-80 %, input slew {slew} ns.", "",
           "## Function", ""]
    out += [f"`{o} = {f}`" for o, f in rec["function"].items()] + [""]
    out += ["## Pins", ""]
    rows = []
    for p, d in sorted(rec["pins"].items()):
        caps = []
        for c in corners:
            pin = libs[c]["cells"][full]["pins"][p]
            caps.append(f"{pin['rise_capacitance'] * 1000:.2f} / {pin['fall_capacitance'] * 1000:.2f}"
                        if "rise_capacitance" in pin else "-")
        rows.append([p, d] + caps)
    out += table(["pin", "direction"] + [f"C rise / fall fF, {c}" for c in corners], rows)
    out += ["", f"Supplies: {', '.join(rec['supplies'])}.", ""]
    if "related_power" in rec:
        out += supplies_section(rec, libs)
    out += ["## Area", "",
            f"{rec['sites']} sites, {rec['width'] / 1000:.3f} x {rec['height'] / 1000:.3f} um = {rec['area']:.4f} um2", "",
            f"## Timing at {slew} ns input slew", ""]
    rows = []
    for c in corners:
        for load in cmp_["loads"]:
            dl, tr = delays(libs[c], full, load), delays(libs[c], full, load, ("rise_transition", "fall_transition"))
            for arc in dl:
                rows.append([c, f"{arc[0]} -> {arc[1]}", f"{load * 1000:g}", ps(dl[arc][0]), ps(dl[arc][1]),
                             ps(tr[arc][0]), ps(tr[arc][1])])
    out += table(["corner", "arc", "load fF", "rise ps", "fall ps", "rise tran ps", "fall tran ps"], rows)
    out += ["", "## Leakage", ""]
    out += leakage_section(full, libs, rests, spec)
    mine = [x for x in comparison if x["cell"] == full]
    if mine:
        out += beside_kit(mine[0], spec, libs)
    if shifters and full in shifters["cells"]:
        out += shifter_section(full, spec, rec, shifters)
    return "\n".join(out) + "\n"


KIT_SHIFTERS = ROOT / "rules" / "kit-shifters.toml"


def kit_shifters():
    """rules/kit-shifters.toml: the kit's shifters beside every level shifter, their published figures."""
    return tomllib.loads(KIT_SHIFTERS.read_text())["cells"]


def mv(v):
    return "-" if v is None else f"{v:.3f}"


def shifter_section(full, spec, rec, bench):
    """A level shifter's proofs on the shifter bench (etv/shiftbench.py: the R+C extraction at each
    condition), ours and the kit's up-shifters on the same bench, their published figures beside; the
    sizing reports of cells/<name>/."""
    kits = kit_shifters()
    cells_ = [full] + [k for k in kits if k in bench["cells"]]
    conds = list(bench["conditions"])
    out = ["", "## Proofs on the extracted netlist, beside the kit's up-shifters", "",
           f"The shifter bench (etv/shiftbench.py, rules/corners.toml [shifter]): each cell's R+C extraction by "
           f"our recipe (the kit's GDS from ../shared/kit-hvl), input slew {bench['slew']} ns (20-80 % of VDDL), "
           "delays from 50 % of VDDL to 50 % of VPWR; a cell flips when X leaves one rail, crosses 50 % and "
           f"ends within {bench['band']:.0%} of the other inside {bench['window']:g} ns per edge. Static currents "
           f"at the op of each input state, gmin {char.config()['sim']['gmin']:g} S.", ""]
    full_runs = [(c, cond, r) for c in cells_ for cond, r in bench["cells"][c]["conditions"].items() if "loads" in r]
    rows = [[c, cond, f"{r['vddl']:g}"] + [pair(x["delays"]) for x in r["loads"].values()]
            + [f"{x['swing']['min']:.2f}..{x['swing']['max']:.2f}" for x in r["loads"].values()][:1]
            for c, cond, r in full_runs]
    loads = list(next(iter(bench["cells"][full]["conditions"].values())).get("loads", {}))
    out += table(["cell", "condition", "VDDL V"] + [f"rise/fall ps, {x}" for x in loads] + ["X swing V"], rows)
    rows = [[c, cond] + [f"{s['vpwr_pA']:.3g} / {s['vddl_pA']:.3g}" for s in r["static"].values()]
            + [f"{p['X']:.2f} V, {p['vpwr_pA']:.3g} pA" for p in r["power_down"].values()]
            for c, cond, r in full_runs]
    states = list(next(r for r in bench["cells"][full]["conditions"].values() if "static" in r)["static"])
    pd = list(next(r for r in bench["cells"][full]["conditions"].values() if "power_down" in r)["power_down"])
    out += [""] + table(["cell", "condition"] + [f"I(VPWR) / I(VDDL) pA, {s}" for s in states]
                        + [f"VDDL off {p}: X, I(VPWR)" for p in pd], rows)
    rows = [[c] + [mv(bench["cells"][c]["conditions"][k]["min_vddl"]["value"]) for k in conds] for c in cells_]
    out += ["", f"Lowest VDDL that still flips (V; bisection of {bench['bisection']['steps']} steps from "
            f"{bench['bisection']['high']:g} V; '-': no flip there). The specification's range is "
            f"{bench['vddl_range'][0]:g}-{bench['vddl_range'][1]:g} V.", ""] + \
        table(["cell"] + conds, rows)
    out += range_section(full, bench)
    rows = []
    for c in cells_:
        for kind, w in bench["cells"][c]["soa"]["worst"].items():
            rows.append([c, kind, f"{w['device']} ({w['model']})", f"{w['volts']:.3f} {w['terminals']}",
                         w["condition"], f"{w['limit']:g}"])
    out += ["", "Safe operating area: the largest voltage between two terminals of any device over every "
            "transient and the power-down (lv: 1.8 V devices, hv: thick oxide).", ""] + \
        table(["cell", "class", "device", "V", "condition", "limit V"], rows)
    rows = [[k, v["sites"], f"{v['area']:g}"] + [pair(dict(zip(kitbench.EDGES, v["delays"].get(c, [None, None]))), "{:g}")
                                                 for c in char.corner_names()] for k, v in kits.items()]
    out += ["", "The kit's published figures (rules/kit-shifters.toml; double height; 0.2 ns, 5 fF), "
            "characterised with older models; ours: " f"{rec['sites']} sites, {rec['area']:.2f} um2, one row.", ""] + \
        table(["cell", "sites", "um2"] + [f"rise/fall ps, {c}" for c in char.corner_names()], rows)
    reports = [f"{what}: cells/{spec['name']}/{f}{make}" for f, what, make in SIZING_REPORTS
               if (spec["dir"] / f).exists()]
    text = "; ".join(reports)
    return out + ["", "## Sizing", "", text[:1].upper() + text[1:] + "."]


def range_section(full, bench):
    """The stated-range proof of each Liberty corner (etv/shiftbench.py corner_verdicts): each point
    from the ideal ramp and behind the weakest 1.8 V driver, and the verdict."""
    x = bench["cells"][full]
    rows = []
    for name, r in x["conditions"].items():
        for p in r.get("range", {}).get("points", []):
            rows.append([r["range"]["corner"], name, f"{p['vddl']:g}",
                         pair(p["ideal"]["delays"]) if p["ideal"]["flips"] else "no flip",
                         pair(p["driver"]["delays"]) if p["driver"]["flips"] else "no flip"])
    verdicts = [f"{k} ({v['range'][0]:g}-{v['range'][1]:g} V): " + ("offered" if v["offered"] else
                f"not offered, {len(v['faults'])} faults, the first: {v['faults'][0]}") for k, v in x["corners"].items()]
    return ["", f"Stated VDDL range of each Liberty corner, proved at {bench['range_points']} points at the corner's "
            f"condition and at those naming it (rules/corners.toml): X must follow the ideal ramp on A and the "
            f"weakest 1.8 V driver ({bench['driver']} on VDDL, its toggled input a {bench['slew']} ns ramp, its other "
            "inputs held (rules/driver-report.md); X follows its "
            f"output), each ideal edge at most {bench['vddl_range_delay_rel']:.0%} slower than at the corner's own "
            "VDDL. Delays at the first load, rise/fall of X, ps; behind the driver from its input at 50 % of VDDL.",
            ""] + table(["corner", "condition", "VDDL V", "ideal A rise/fall ps", "behind the driver rise/fall ps"],
                        rows) + ["", "Verdict: " + "; ".join(verdicts) + "."]


# a level shifter's sizing reports in its cells/<name>/ folder, those it has named in its datasheet
SIZING_REPORTS = [("screening.md", "The topologies screened on schematics", ""),
                  ("ratio-report.md", "the pass-to-bleed ratio by the lecture's open-loop method", " (`make ratio`)"),
                  ("candidates.md", "the candidates drawn, extracted and measured, and why this one",
                   " (`make candidates`)")]


def pair(values, fmt="{:.1f}"):
    """'rise/fall' of {edge: value}, '-' when a value is missing."""
    if any(values.get(e) is None for e in kitbench.EDGES):
        return "-"
    return "/".join(fmt.format(values[e]) for e in kitbench.EDGES)


def beside_kit(x, spec, libs):
    """The section comparing one of our cells with the kit cell of its drive: ours, the kit cell on
    our bench, the kit's published figures, at every corner and figure of the kit bench."""
    typ = char.config()["library"]["typical"]
    cin = max(p.get("capacitance", 0) for p in libs[typ]["cells"][x["cell"]]["pins"].values()) * 1000
    ref = dict(kitbench.pairs())[x["cell"]]
    out = ["", "## Beside the kit", "",
           f"hvl = {x['kit_cell']}, the kit's thick-oxide cell of the same drive, on our bench (etv/kitbench.py): "
           "its GDS from ../shared/kit-hvl extracted by our recipe (Magic R+C) and simulated in the same "
           "ngspice deck as ours. Beside it the kit's published figures (its Liberty, "
           f"cells/{spec['name']}/reference.toml), characterised with older models. Delays 50 %-50 % at "
           f"{char.config()['compare']['slew']} ns input slew. {kitbench.FO4_TEXT}.", ""]
    out += table(["cell", "sites", "um2", "Cin fF"],
                 [[x["cell"], x["sites"][0], f"{x['area'][0]:.3f}", f"{cin:.2f} (our Liberty, {typ})"],
                  [x["kit_cell"], x["sites"][1], f"{x['area'][1]:.3f}", f"{ref['cin']:.2f} (published)"]])
    rows = {}
    for f in x["figures"]:
        r = rows.setdefault((f["corner"], f["figure"]), ({}, {}, {}))
        for d, k in zip(r, ("ours", "bench", "published")):
            d[f["edge"]] = f[k]
    out += [""] + table(["corner", "load", "ours rise/fall ps", "hvl on our bench rise/fall ps",
                         "hvl published rise/fall ps"],
                        [[c, name, pair(o), pair(b), pair(p, "{:g}")] for (c, name), (o, b, p) in rows.items()])
    met = sum(f["met"] for f in x["figures"])
    out += ["", f"Targets (UNMET.md): sites at most the kit's: {'yes' if x['sites_met'] else 'no'}; "
            f"each edge at most the kit cell's on our bench: {met} of {len(x['figures'])} met."]
    return out


def write_datasheets(libs, rests, build=BUILD):
    comparison = compare_reference(build)
    bench = shiftbench.results(build) if shiftbench.library_shifters() else None
    return {f"{full}.md": page(full, {k: lib for k, lib in libs.items() if full in lib["cells"]}, comparison, rests,
                               shifters=bench) for full in char.logic_cells()}


def step_datasheets(build=BUILD):
    """build/views/datasheets/<cell>.md for every logic cell; returns the paths."""
    pages = write_datasheets(libraries(build), rest_states(build), build)
    return [write_text(view_dir(build) / name, text) for name, text in pages.items()]

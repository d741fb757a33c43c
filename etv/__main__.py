"""python -m etv <step> [--cell NAME] [--corner NAME]: run one named step of the flow (STEPS below;
python -m etv --help lists them). Exit 0 done or clean, 1 faults (one line each), 2 bad input or no
kit (one error line, nothing in build/ touched). A check that passes writes its stamp (flow.stamp),
the file make uses as its target; it removes the stamp when it starts, so a failed check has none.
python -m etv list [--logic | --make]: the library's cells, or the variables the Makefile includes."""
import argparse
import dataclasses
import pathlib
import re
import sys
from typing import Callable

from . import ROOT, InputError, cells, flow
from .kit import NoKit
from .run import ToolError, write_text


@dataclasses.dataclass
class Step:
    name: str
    help: str
    run: Callable               # (parsed arguments) -> (exit code, [output lines])
    needs: tuple = ()           # arguments it cannot run without: 'cell', 'corner', 'gds', 'rows'
    stamped: bool = False       # a check: writes flow.stamp(name, cell) when it passes


NEEDS = {"cell": "--cell NAME", "corner": "--corner NAME", "gds": "--gds FILE", "rows": "--rows FILE"}


def faults_code(faults, summary):
    """(1 if faults else 0, the faults one a line, then the summary)."""
    return (1 if faults else 0), [*faults, summary]


# --- one function a step: (exit code, lines) ----------------------------------------------------

def run_gds(a):
    return 0, [str(flow.step_gds())]


def run_lef(a):
    return 0, [str(flow.step_lef())]


def run_cdl(a):
    return 0, [str(flow.step_cdl())]


def run_tracks(a):
    return 0, [str(flow.step_tracks())]


def drc_code(r, what):
    n = flow.drc_total(r)
    return (1 if n else 0), [f"{what}: DRC {n} faults" + (f" {r}" if n else "")]


def run_drc(a):
    return drc_code(flow.step_drc(a.cell), a.cell)


def run_abutment(a):
    return drc_code(flow.step_abutment(), "abutment array")


def run_lvs(a):
    ok, summary = flow.step_lvs(a.cell)
    return (0 if ok else 1), [f"{a.cell}: LVS {summary}"]


def run_pins(a):
    faults = flow.step_pins(a.cell)
    return faults_code(faults, f"{a.cell}: pins {len(faults)} faults")


def run_check(a):
    r = flow.step_check(a.gds, a.cell, a.out)
    faults = r.faults()
    return faults_code(faults, f"{r.cell} in {a.gds}: " + (f"{len(faults)} faults" if faults else
                               "clean (DRC between taps and in the abutment array, LVS, pins)"))


def run_extract(a):
    return 0, [str(flow.step_extract_rc(a.cell))]


def run_char(a):
    flow.step_char(a.cell, a.corner)
    return 0, [f"{a.cell} at {a.corner}: characterised"]


def run_liberty(a):
    return 0, [str(p) for p in flow.step_liberty(corners=[a.corner] if a.corner else None)]


def run_view(a):
    """verilog, datasheet: one view written from the Liberty files."""
    out = getattr(flow, f"step_{a.step}")()
    return 0, [str(p) for p in (out if isinstance(out, list) else [out])]


def run_unmet(a):
    return 0, [str(flow.step_unmet(a.rows))]


def run_resim(a):
    from . import resim
    rows = flow.step_resim()
    bad = [r for r in rows if not r.ok]
    lines = [resim.line(r) for r in bad]
    return (1 if bad else 0), lines + [f"resim: {len(rows)} comparisons, {len(bad)} beyond their limits "
                                       "(build/resim/report.md)"]


def run_shiftbench(a):
    from . import shiftbench
    res = flow.step_shiftbench()
    ours = [c for c, x in res["cells"].items() if x["library"]]
    bad = [c for c in ours if res["cells"][c]["faults"]]
    where = shiftbench.result_path() if not bad else shiftbench.bench_dir() / "faults.json"
    return (1 if bad else 0), shiftbench.lines(res) + [
        f"shiftbench: {len(res['cells'])} level shifters ({len(ours)} ours), {len(bad)} of ours with faults ({where})"]


def run_views(a):
    faults = flow.step_views()
    return faults_code(faults, f"views: {len(faults)} faults")


def run_probes(a):
    from . import probes
    rows = flow.step_probes(keys=a.rule)
    bad = [v["key"] for v in probes.step_probes.last["verdicts"] if not probes.row_ok(v)]
    return (1 if bad else 0), [f"probes: {len(rows)} rules, {len(bad)} failing" + (f": {' '.join(bad)}" if bad else "")]


def run_xor(a):
    r = flow.step_xor()
    lines = []
    for cell, c in r["cells"].items():
        b = c["closest"] or {}
        lines.append(f"{cell}: closest {b.get('kit_cell')} ({b.get('kit_source')}) ratio {b.get('ratio')} "
                     f"{b.get('orientation', '')}")
    n = sum(r["compared"].values())
    lines.append(f"xor: {n} kit cells compared {r['compared']}, {len(r['near'])} near copies "
                 f"(ratio < {r['near_below']}): {r['near']}")
    return (1 if r["near"] or n == 0 else 0), lines


def run_block(a):
    r = flow.step_block()
    return (0 if r["ok"] else 1), [f"block: ok={r['ok']} drt={r['drt_violations']} drc={r['drc_total']} "
                                   f"lvs={r['lvs']['summary']}"]


def run_drivers(a):
    path, res = flow.step_drivers()
    from . import drivers
    lines = [f"{k}: the weakest {c} ({w['sinks_uA']:g} uA at output {w['output']}, inputs {w['vector']})"
             for k, rows in res.items() for c, w in drivers.ordered(rows)[:1]]
    return 0, lines + [f"drivers: {path}"]


def run_ratio(a):
    path, res = flow.step_ratio()
    lines = [f"{', '.join(p['members'])}: switching point {p['vm']:.4f} V, threshold ratio "
             + ("beyond the sweep" if p["threshold"] is None else f"{p['threshold']:.4g}") for p in res["pairs"]]
    low = [n for n, c in res["candidates"].items() if c["level"] >= c["vm"]]
    lines += [f"candidate {n}: PASS settles at or above the switching point (the bleed wins)" for n in low]
    return 0, lines + [f"ratio: {path} ({len(res['candidates'])} candidates, {len(low)} with the bleed too strong)"]


def run_candidates(a):
    from . import candidates
    path, rows, win, conds = flow.step_candidates(a.cell)
    name = cells.parse_cell(a.cell)[0]
    lines = [f"{r['name']}: " + " | ".join(candidates.cells_of(r, conds, list(r["min_vddl"]))[1 + len(r["sizes"]):])
             for r in rows]
    lines += [f"candidates: {path} ({len(rows)} candidates); winner {win['name'] if win else 'none'} "
              f"at {' and '.join(conds)}"]
    lines += [f"candidates: {f} (this step writes only the table, {path}; the drive's sizing and sites are "
              f"chosen in cells/{name}/cell.toml)" for f in candidates.cell_faults(name, path.read_text())]
    return 0, lines


def run_list(a):
    if a.make:
        return 0, make_vars()
    names = [(n, k) for n, k in cells.all_cells() if not (a.logic and cells.load_spec(n).get("physical"))]
    return 0, [" ".join(cells.cell_name(n, k) for n, k in names)]


# The steps (the Makefile says their order). To add one: a run_<name> function above, a row here, its
# target in the Makefile (its file and prerequisites), and what it needs of the kit in flow.kit_ready.
STEPS = {s.name: s for s in [
    Step("list", "the library's cells (--logic: those with devices; --make: the Makefile's variables)", run_list),
    Step("gds", "build/gds/etv130_hv.gds, every cell drawn from the rule table and the template", run_gds),
    Step("lef", "build/views/etv130_hv.lef: our SITE and every MACRO", run_lef),
    Step("cdl", "build/views/etv130_hv.cdl from the cells' CDL templates", run_cdl),
    Step("tracks", "build/views/etv130_hv.tracks: the row template's routing tracks (tracks.info form)", run_tracks),
    Step("probes", "every rule-table row drawn at its value and one grid step past, in every deck "
         "(--rule KEY: that row only)", run_probes, stamped=True),
    Step("drc", "Magic drc(full) and the KLayout decks on one cell between tap cells", run_drc, ("cell",), True),
    Step("abutment", "the same DRC on the abutment array (every cell beside every other)", run_abutment,
         stamped=True),
    Step("lvs", "Magic extraction + netgen against the cell's CDL, devices exactly the CDL's", run_lvs,
         ("cell",), True),
    Step("pins", "pins on drawing: the kit's pin deck and ours, one cell", run_pins, ("cell",), True),
    Step("xor", "no cell a near copy of a kit cell (libs.ref and ../shared/kit-hvl)", run_xor, stamped=True),
    Step("extract", "Magic R+C extraction of one logic cell (build/<cell>/rc/)", run_extract, ("cell",)),
    Step("char", "ngspice characterisation of one logic cell at one corner", run_char, ("cell", "corner")),
    Step("liberty", "build/views/etv130_hv__<corner>.lib (--corner: that one only)", run_liberty),
    Step("verilog", "build/views/etv130_hv.v, specify delays from the typical Liberty", run_view),
    Step("resim", "every Liberty entry against an independent bench at seeded points off the grid",
         run_resim, stamped=True),
    Step("kitbench", "the kit's hvl cells beside ours on our bench: build/kitbench/result.json", run_view),
    Step("shiftbench", "level shifters' proofs (ours and the kit's): delays, static current, minimum VDDL, "
         "power-down, SOA: build/shiftbench/result.json", run_shiftbench),
    Step("datasheet", "one page a logic cell: build/views/datasheets/<cell>.md", run_view),
    Step("views", "committed lib/ views against the regenerated ones; LEF pins on GDS pins", run_views,
         stamped=True),
    Step("block", "OpenROAD block of library cells, routed, merged, DRC + LVS", run_block, stamped=True),
    Step("drivers", "rules/driver-report.md: what each output of the kit's hd cells sinks held at 0.3 V, "
         "every input state, each Liberty corner (the weakest 1.8 V driver)", run_drivers),
    Step("ratio", "cells/lsup_pass/ratio-report.md: the pass-to-bleed ratio, open loop, at the slow "
         "condition and the lowest VDDL", run_ratio),
    Step("candidates", "cells/<name>/candidates.md of one cell drawn from candidate sizings: every candidate "
         "drawn, DRC, LVS, R+C, on the shifter bench; the fastest worst edge kept", run_candidates, ("cell",)),
    Step("unmet", "UNMET.md from the measured figures against the kit's, with the test suite's rows of items "
         "not built (--rows FILE: python -m tests.faults writes it)", run_unmet, ("rows",)),
    Step("check", "every sign-off of one cell of any GDS (--gds FILE --cell NAME [--out DIR])", run_check,
         ("gds", "cell")),
]}


# --- the Makefile's variables -------------------------------------------------------------------

IMPORT = re.compile(r"^\s*from \.(\w*) import (.+)$", re.M)


def etv_imports(text):
    """The etv modules a source imports (relative imports, at the top or inside a function)."""
    found = set()
    for module, names in IMPORT.findall(text):
        found |= {module} if module else {n.split(" as ")[0].strip() for n in names.split(",")}
    return found


def module_sources():
    """{module: sorted source files (relative to the repository) it runs: itself, etv/__init__.py and
    every etv module it imports, directly or not}."""
    texts = {p.stem: p.read_text() for p in (ROOT / "etv").glob("*.py")}
    direct = {m: etv_imports(t) & set(texts) for m, t in texts.items()}
    out = {}
    for m in texts:
        seen, todo = {m, "__init__"}, [m]
        while todo:
            new = direct[todo.pop()] - seen
            seen |= new
            todo += new
        out[m] = sorted(f"etv/{n}.py" for n in seen)
    return out


def make_vars():
    """The Makefile's include (build/make/vars.mk): the cell and corner lists, the cells drawn from
    candidate sizings, each cell's data folder, and SRC.<module>: the sources a helper module runs."""
    from . import candidates, char
    full = [(n, cells.cell_name(n, k)) for n, k in cells.all_cells()]
    lines = ["# written by python -m etv list --make (the Makefile includes it): do not edit",
             f"CELLS := {' '.join(f for _, f in full)}",
             f"LOGIC := {' '.join(char.logic_cells())}",
             f"CORNERS := {' '.join(char.corner_names())}",
             f"TYPICAL := {char.config()['library']['typical']}",
             f"SIZED := {' '.join(candidates.sized_cells())}"]
    lines += [f"DIR.{f} := cells/{n}" for n, f in full]
    lines += [f"SRC.{m} := {' '.join(files)}" for m, files in sorted(module_sources().items())]
    return lines


# --- the command line ---------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        """Bad arguments: one error line, exit 2 (argparse would print its usage too)."""
        print(f"etv: {message} (python -m etv --help lists the steps)", file=sys.stderr)
        sys.exit(2)


def parser():
    width = max(map(len, STEPS))
    ap = Parser(prog="python -m etv", allow_abbrev=False, formatter_class=argparse.RawDescriptionHelpFormatter,
                description="Run one named step of the etv130_hv flow (make says the order: make help).",
                epilog="steps:\n" + "\n".join(f"  {s.name:{width}}  {s.help}" for s in STEPS.values()))
    ap.add_argument("step", help="one of the steps below")
    ap.add_argument("--cell", help="a library cell: inv_1 or etv130_hv__inv_1")
    ap.add_argument("--corner", help="a corner of rules/corners.toml")
    ap.add_argument("--logic", action="store_true", help="with list: cells that have devices only")
    ap.add_argument("--make", action="store_true", help="with list: the variables the Makefile includes")
    ap.add_argument("--rule", action="append", help="with probes: only this row of the rule table (repeatable)")
    ap.add_argument("--gds", type=pathlib.Path, help="with check: the GDS file holding the cell")
    ap.add_argument("--out", type=pathlib.Path, help="with check: results folder (default build/check/<cell>)")
    ap.add_argument("--rows", type=pathlib.Path, help="with unmet: the test suite's rows of items not built")
    return ap


def missing(step, a):
    """The error line for a step run without an argument it needs, or None."""
    lacking = [n for n in step.needs if getattr(a, n) is None]
    if not lacking:
        return None
    from . import char
    known = {"cell": lambda: "cells: " + " ".join(f"{n}_{k}" for n, k in cells.all_cells()),
             "corner": lambda: "corners: " + " ".join(char.corner_names())}
    return (f"etv: {step.name} needs {' and '.join(NEEDS[n] for n in lacking)}"
            + "".join(f" ({known[n]()})" for n in lacking if n in known))


def run_step(step, a):
    """Run one step: its inputs and the kit looked for first, its stamp (a check's) removed before it
    runs and written only when it passes. (exit code, lines)."""
    if step.name not in ("list", "check"):     # check looks for its own inputs (etv/check.py)
        flow.ready(step.name, a.cell, a.corner, a.rule or ())
    stamp = flow.stamp(step.name, a.cell) if step.stamped else None
    if stamp:
        stamp.unlink(missing_ok=True)
    code, lines = step.run(a)
    if stamp and code == 0 and not a.rule:     # a run of some rows only is no pass of the table
        write_text(stamp, lines[-1] + "\n")
    return code, lines


def main(argv=None):
    a = parser().parse_args(argv)
    step = STEPS.get(a.step)
    try:
        if step is None:
            print(f"etv: unknown step '{a.step}' (steps: {' '.join(STEPS)})", file=sys.stderr)
            return 2
        error = missing(step, a)
        if error:
            print(error, file=sys.stderr)
            return 2
        code, lines = run_step(step, a)
    except (InputError, NoKit, ToolError) as e:
        print(f"etv: {e}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return code


if __name__ == "__main__":
    sys.exit(main())

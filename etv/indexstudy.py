"""The index study behind rules/corners.toml [index] (its result: rules/index-report.md): how coarse a
geometric NLDM index may be for bilinear interpolation between its points to stay within the
limits below at points off the grid. Run: python -m etv.indexstudy [--cells ...] [--corners ...]

Every candidate index is geometric and holds the compare points (slew 0.2 ns, loads 5 and 20 fF) and
the largest slew max_transition (1.5 ns): slew = 1.5 ns x 7.5^(-i/k), k points per factor 7.5 (0.2
to 1.5 ns), down to 1.5/7.5^2 ns; load = 5 fF x 4^(j/m), m points per factor 4 (5 to 20 fF), from
1.25 fF to 320 fF. All candidates span the same range, so one simulation of the union of their
grids and of SEEDED off-grid points (log-uniform over that range) measures every candidate."""
import argparse
import concurrent.futures
import itertools
import json

import numpy as np

from . import BUILD, ROOT
from . import char, liberty, resim

SEED = 6
N_POINTS = 128
CHOSEN = (4, 2)               # (k, m) of rules/corners.toml [index]: see rules/index-report.md
SLEW_PER = (2, 3, 4)          # k: slew index points per factor 7.5 (0.2 -> 1.5 ns)
LOAD_PER = (1, 2, 3)          # m: load index points per factor 4 (5 -> 20 fF)
SLEW_TOP, SLEW_SPAN, SLEW_DECADES = 1.5, 7.5, 2     # 1.5 ns down to 1.5 / 7.5^2 ns
LOAD_ANCHOR, LOAD_SPAN, LOAD_BELOW, LOAD_ABOVE = 0.005, 4.0, 1, 3   # 5 fF x 4^-1 .. 5 fF x 4^3
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def limits():
    """{kind: (relative, floor ns / pJ)}: the independent check's limits (etv/resim.py), power with its
    floor."""
    return {k: resim.limits()[k][:2] for k in KINDS}


def rounded(x):
    return float(f"{x:.4g}")


def slew_index(k):
    return [rounded(SLEW_TOP * SLEW_SPAN ** (-i / k)) for i in range(SLEW_DECADES * k, -1, -1)]


def load_index(m):
    return [rounded(LOAD_ANCHOR * LOAD_SPAN ** (j / m)) for j in range(-LOAD_BELOW * m, LOAD_ABOVE * m + 1)]


def union_grid():
    slews = sorted({s for k in SLEW_PER for s in slew_index(k)})
    loads = sorted({x for m in LOAD_PER for x in load_index(m)})
    return slews, loads


def offgrid_points(n=N_POINTS, seed=SEED):
    """n (slew ns, load pF) points log-uniform over the candidates' range, from default_rng(seed)."""
    rng = np.random.default_rng(seed)
    s = np.exp(rng.uniform(np.log(slew_index(1)[0]), np.log(SLEW_TOP), n))
    c = np.exp(rng.uniform(np.log(load_index(1)[0]), np.log(load_index(1)[-1]), n))
    return [(float(a), float(b)) for a, b in zip(s, c)]


def simulate(cell, corner_name, build=BUILD):
    """The union grid and the off-grid points, one ngspice run: {'grid': {(slew, load): values},
    'off': [(slew, load, values)]} for the first arc (values: char.point's)."""
    slews, loads = union_grid()
    grid = list(itertools.product(slews, loads))
    off = offgrid_points()
    work = build / char.spec_of(cell)[2] / "indexstudy" / corner_name
    spec = char.simulate(cell, corner_name, work, points=grid + off, build=build)
    vals = char.measure_points(spec, work, corner_name, grid + off)[0]
    return dict(grid=dict(zip(grid, vals[:len(grid)])), off=[(s, c, v) for (s, c), v in zip(off, vals[len(grid):])])


def table(grid, kind, slews, loads):
    return dict(index_1=slews, index_2=loads, values=[[grid[(s, c)][kind] for c in loads] for s in slews])


def errors(sim, k, m):
    """{kind: [(slew, load, simulated, interpolated, error / allowed)]} of candidate (k, m)."""
    slews, loads = slew_index(k), load_index(m)
    out = {}
    for kind, (rel, floor) in limits().items():
        tab = table(sim["grid"], kind, slews, loads)
        rows = []
        for s, c, v in sim["off"]:
            got = liberty.lookup(tab, s, c)
            rows.append((s, c, v[kind], got, abs(got - v[kind]) / max(rel * abs(v[kind]), floor)))
        out[kind] = rows
    return out


def worst(rows):
    return max(rows, key=lambda r: r[-1])


def worst_ratios(sims, k, m):
    """{kind: the largest error / allowed of candidate (k, m) over every cell, corner and point}."""
    errs = [errors(sim, k, m) for sim in sims.values()]
    return {kind: max(worst(e[kind])[-1] for e in errs) for kind in KINDS}


def size(k, m):
    return len(slew_index(k)) * len(load_index(m))


def choose(sims):
    """The coarsest candidate (fewest points) whose every worst error is within MARGIN of its limit."""
    ok = [(size(k, m), k, m) for k, m in itertools.product(SLEW_PER, LOAD_PER)
          if max(worst_ratios(sims, k, m).values()) <= MARGIN]
    return min(ok)[1:] if ok else None


def candidates_table(sims):
    """Markdown: for each candidate, the worst error / allowed per table kind (all cells, corners)."""
    lines = ["| k (slew per 7.5x) | m (load per 4x) | points | " + " | ".join(KINDS) + " |",
             "|---|---|---|" + "---|" * len(KINDS)]
    for k, m in itertools.product(SLEW_PER, LOAD_PER):
        w = worst_ratios(sims, k, m)
        lines.append(f"| {k} | {m} | {len(slew_index(k))}x{len(load_index(m))} | "
                     + " | ".join(f"{w[kind]:.2f}" for kind in KINDS) + " |")
    return lines


def detail(sims, k, m):
    """Markdown: the worst point of each kind for candidate (k, m)."""
    lines = ["| kind | cell | corner | slew ns | load fF | simulated ns, pJ | interpolated | error | error / allowed |",
             "|---|---|---|---|---|---|---|---|---|"]
    for kind in KINDS:
        (cell, corner_name), row = max(((key, worst(errors(sim, k, m)[kind])) for key, sim in sims.items()),
                                       key=lambda x: x[1][-1])
        s, c, v, got, ratio = row
        unit, scale = ("fJ", 1000) if "power" in kind else ("ps", 1000)
        lines.append(f"| {kind} | {cell} | {corner_name} | {s:.4g} | {c * 1000:.3g} | {v:.4g} | {got:.4g} | "
                     f"{(got - v) / abs(v) * 100:+.2f} % ({(got - v) * scale:+.2f} {unit}) | {ratio:.2f} |")
    return lines


def report(sims):
    """rules/index-report.md."""
    k, m = choose(sims)
    coarser = [(max(worst_ratios(sims, a, b).values()), a, b) for a, b in itertools.product(SLEW_PER, LOAD_PER)
               if size(a, b) < size(k, m)]
    out = ["# The NLDM index (rules/corners.toml [index])", "",
           "Written by `python -m etv.indexstudy --write` (etv/indexstudy.py). Every candidate index is geometric,",
           "holds the compare points (slew 0.2 ns; loads 5 and 20 fF) and ends at max_transition (1.5 ns):",
           "slew = 1.5 ns x 7.5^(-i/k) down to 1.5/7.5^2 = 0.02667 ns, k points per factor 7.5; load = 5 fF x",
           "4^(j/m) from 1.25 fF to 320 fF, m points per factor 4 (values to 4 digits). One ngspice run per",
           f"cell and corner simulates the union of all candidates' grids and {N_POINTS} off-grid points drawn",
           f"log-uniform over that range by numpy default_rng({SEED}); each candidate's tables are taken from",
           "the union grid and interpolated bilinearly (etv/liberty.py lookup, as an STA tool does) at the",
           "off-grid points.", "",
           "Limits: cell_rise/fall and rise/fall_transition within 5 % or 2 ps, whichever is larger;",
           "rise/fall_power within 10 % or 1 fJ (fall_power, the short-circuit energy less the load's",
           "C V^2 / 2, crosses zero as the load grows: no index meets 10 % of a value near zero).",
           f"An entry is the worst error / allowed error over every cell, corner and point (1.00 = at the",
           f"limit). Chosen: the coarsest candidate (fewest points) whose every entry is at most {MARGIN:.2f}",
           "(a third of each limit kept as margin against points the sample missed).", ""]
    out += candidates_table(sims)
    out += ["", f"Chosen: k = {k}, m = {m}, {len(slew_index(k))} x {len(load_index(m))} points:", "",
            f"- slew (ns): {slew_index(k)}", f"- load (pF): {load_index(m)}", "",
            "Its worst point of each table kind:", ""]
    out += detail(sims, k, m)
    for _, a, b in sorted(coarser)[:1]:
        out += ["", f"The best coarser candidate, k = {a}, m = {b}, passes without that margin:", ""]
        out += detail(sims, a, b)
    return "\n".join(out) + "\n"


REPORT = ROOT / "rules" / "index-report.md"
MARGIN = 2 / 3


SAVED = BUILD / "indexstudy.json"


def save(sims):
    SAVED.parent.mkdir(parents=True, exist_ok=True)
    SAVED.write_text(json.dumps([dict(cell=a, corner=b, grid=[[*p, v] for p, v in s["grid"].items()], off=s["off"])
                                 for (a, b), s in sims.items()]))


def load():
    return {(x["cell"], x["corner"]): dict(grid={(s, c): v for s, c, v in x["grid"]}, off=x["off"])
            for x in json.loads(SAVED.read_text())}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=char.logic_cells())
    ap.add_argument("--corners", nargs="*", default=char.corner_names())
    ap.add_argument("--write", action="store_true", help=f"write {REPORT} (else print it)")
    ap.add_argument("--reuse", action="store_true", help=f"read the simulations from {SAVED}")
    args = ap.parse_args()
    if args.reuse:
        sims = load()
    else:
        keys = list(itertools.product(args.cells, args.corners))
        for c in args.cells:
            char.netlist(c)
        with concurrent.futures.ThreadPoolExecutor(2) as ex:
            sims = dict(zip(keys, ex.map(lambda kc: simulate(*kc), keys)))
        save(sims)
    text = report(sims)
    if args.write:
        REPORT.write_text(text)
    print(text)


if __name__ == "__main__":
    main()

"""The pass-to-bleed ratio of lsup_pass by the lecture's open-loop method (Teman, Lecture 9, "Level
Restorer Sizing"): on a falling input the pass device pulls PASS down through A while the bleed, its
gate still at XB = 0, holds PASS up; the pass device must win, pulling PASS below the restoring
inverter's switching point. So the loop is opened: the bleed's gate is held at 0 V (fully on), A at
0 V, the pass device's gate at VDDL, PASS starts at VPWR, and the level PASS settles at is read for
a sweep of the ratio; the threshold ratio is where that level meets the switching point, measured by
a DC sweep of the same restoring inverter. All at the slow condition of rules/corners.toml [shifter]
and the lowest VDDL the library states, one ngspice run, the schematic from the cell's CDL template
(cells/lsup_pass/lsup_pass.cdl) filled from each candidate of cells/lsup_pass/candidates.toml.

ratio = (m W / L of the pass device) / (m W / L of the bleed), per finger W and L as drawn. A sweep
keeps the candidates' pass and bleed fingers and scales the pass device's finger count m
continuously; candidates of the same fingers share it. Each distinct restoring inverter (rn, rp)
has its switching point, and each pair of a sweep and an inverter its threshold ratio.
Written by `make ratio` to cells/lsup_pass/ratio-report.md; tests/test_3_ratio.py regenerates it and
holds every figure to TOLERANCE."""
import math
import re

from . import BUILD, InputError, candidates, cells, char, kit, spec
from .run import ToolError, write_text

CONDITION = "ss_100C_3v00"     # the slow condition of [shifter.conditions]
RATIOS = (0.5, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 3.0, 4.0, 6.0, 8.0)
SETTLE_NS = 200.0              # ns of transient from PASS = VPWR
CHECK_NS = 150.0               # PASS at CHECK_NS and at SETTLE_NS within SETTLED_V: settled
SETTLED_V = 1e-4
DC_STEP = 0.0005               # V, the inverter's DC sweep
TOLERANCE = 0.01               # every figure of the committed report within 1 % of the regenerated one
CELL = "lsup_pass"             # the pass-gate shifter, the one cell of a pass-to-bleed ratio
REPORT = cells.CELLS_DIR / CELL / "ratio-report.md"
HELD = "GBLEED"                # the bleed's gate, cut from XB and held at 0 V


def conditions():
    """(condition dict of [shifter.conditions], the lowest stated VDDL)."""
    sh = char.config()["shifter"]
    if CONDITION not in sh["conditions"]:
        raise InputError(f"{char.CORNERS}: no [shifter.conditions.{CONDITION}]")
    return sh["conditions"][CONDITION], spec.vddl_range()[0]


def strength(dev):
    return dev["m"] * dev["w"] / dev["l"]


def ratio(s):
    return strength(s["pass"]) / strength(s["bleed"])


def finger(dev):
    """(w, l) of one finger."""
    return dev["w"], dev["l"]


def whole(dev):
    """(w, l, m)."""
    return dev["w"], dev["l"], dev["m"]


def sweep_key(s):
    """What the settled PASS depends on besides the ratio: the pass device's and the bleed's fingers
    (the inverter's gates draw no current at rest)."""
    return finger(s["pass"]), finger(s["bleed"])


def inverter_key(s):
    return whole(s["rn"]), whole(s["rp"])


def at_ratio(s, r):
    """Sizing `s` with the pass device's finger count scaled to give ratio r."""
    w, l = finger(s["pass"])
    return dict(s, **{"pass": dict(w=w, l=l, m=r * strength(s["bleed"]) / (w / l))})


def open_loop(s, name):
    """The cell's subcircuit with the bleed's gate cut from XB onto a port of its own (HELD); PASS and
    XB brought out as ports."""
    device, _, nodes = cells.sized_devices(cells.load_spec(CELL))["bleed"]
    inst = f"X{device}"             # the CDL template's instance of the device
    out = []
    for line in candidates.subckt(CELL, s, name).splitlines():
        f = line.split()
        if f and f[0] == ".subckt":
            line = f"{line} PASS {nodes[1]} {HELD}"
        elif f and f[0] == inst:
            f[2] = HELD
            line = " ".join(f)
        out.append(line)
    return "\n".join(out)


def instance(name, ports, pass_node, xb_node):
    """One open-loop copy: A, VGND, VNB and the bleed's gate at 0, VPWR and VPB at vpwr, VDDL at vddl."""
    at = {"A": "0", "X": f"x_{name}", "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0", "VDDL": "vddl",
          "PASS": pass_node, "XB": xb_node, HELD: "0"}
    return f"X{name} {' '.join(at[p] for p in ports)} {name}"


def first_of(cands, key):
    """{key(s): the first candidate's name having it}, in the candidates' order."""
    out = {}
    for name, s in cands.items():
        out.setdefault(key(s), name)
    return out


def plan(cands):
    """Every copy to simulate: the sweeps [(name, sizing)] (sweep_<j>_<k>: sweep j at RATIOS[k]), the
    candidates as they are (cand_<name>), one inverter per distinct rn, rp (inv_<i>)."""
    sweeps = [(f"sweep_{j}_{k}", at_ratio(cands[first], r))
              for j, first in enumerate(first_of(cands, sweep_key).values()) for k, r in enumerate(RATIOS)]
    own = [(f"cand_{name}", s) for name, s in cands.items()]
    inverters = [(f"inv_{i}", cands[first]) for i, first in enumerate(first_of(cands, inverter_key).values())]
    return sweeps, own, inverters


def deck(cands):
    cond, vddl = conditions()
    V = cond["voltage"]
    sweeps, own, inverters = plan(cands)
    lines = [f"* lsup_pass open-loop ratio sweep: {CONDITION}, VDDL {vddl}",
             f".lib {kit.spice_lib()} {cond['section']}", f".temp {cond['temperature']}", char.gmin_option()]
    subckts = [open_loop(s, n) for n, s in sweeps + own + inverters]
    ports = subckts[0].split(".subckt", 1)[1].split("\n", 1)[0].split()[1:]
    lines += subckts
    lines += [f"vvpwr vpwr 0 {V:.9g}", f"vvddl vddl 0 {vddl:.9g}", "vsweep vin 0 0"]
    lines += [instance(n, ports, f"pass_{n}", f"xb_{n}") for n, _ in sweeps + own]
    lines += [instance(n, ports, "vin", f"xb_{n}") for n, _ in inverters]
    lines += [".ic " + " ".join(f"v(pass_{n})={V:.9g}" for n, _ in sweeps + own)]
    lines += [".control", "option numdgt=10", "set wr_singlescale", "set wr_vecnames",
              f"dc vsweep 0 {V:.9g} {DC_STEP:.9g}",
              "wrdata vm.txt " + " ".join(f"v(xb_{n})" for n, _ in inverters),
              f"tran 0.01n {SETTLE_NS:.9g}n",
              "wrdata settle.txt " + " ".join(f"v(pass_{n})" for n, _ in sweeps + own),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switching_point(vin, vout):
    """Where the inverter's output equals its input (V)."""
    return float(char.crossing(vin, vout - vin, 0.0, False, -1.0))


def settled(t, v, name):
    k1 = int(abs(t - CHECK_NS * 1e-9).argmin())
    if abs(v[-1] - v[k1]) > SETTLED_V:
        raise ToolError(f"{name}: PASS still moves {abs(v[-1] - v[k1]) * 1e3:.2f} mV from {CHECK_NS:g} to "
                        f"{SETTLE_NS:g} ns (open loop not settled)")
    return float(v[-1])


def threshold(levels, vm):
    """The ratio at which the settled PASS (falling with the ratio) meets vm, interpolated in log
    ratio between the sweep points either side; None if the sweep does not cross vm."""
    for k in range(1, len(RATIOS)):
        a, b = levels[k - 1], levels[k]
        if a >= vm > b:
            x = math.log(RATIOS[k - 1]) + (vm - a) / (b - a) * math.log(RATIOS[k] / RATIOS[k - 1])
            return math.exp(x)
    return None


def measure(build=BUILD):
    """One ngspice run: the switching point of each distinct restoring inverter, the settled PASS of
    each sweep at each ratio and of each candidate as it is. A dict the report is written from:
    sweeps [{key, members, levels}], inverters [{key, members, vm}], pairs [{sweep, inverter,
    members, vm, threshold}] (each pair of a sweep and an inverter some candidate has), candidates
    {name: {ratio, level, vm, threshold, pair}}."""
    cands = candidates.load(CELL)
    cond, vddl = conditions()
    kit.spice_lib(), kit.tool("ngspice")
    work = build / CELL / "ratio"
    char.ngspice(deck(cands), work)
    sweeps, own, inverters = plan(cands)
    vin, xbs = char.read_wrdata(work / "vm.txt", len(inverters))
    t, levels = char.read_wrdata(work / "settle.txt", len(sweeps) + len(own))
    levels = [settled(t, v, n) for (n, _), v in zip(sweeps + own, levels)]
    n = len(RATIOS)
    s_keys, i_keys = list(first_of(cands, sweep_key)), list(first_of(cands, inverter_key))
    members = lambda key, k: [c for c, s in cands.items() if key(s) == k]
    out_sweeps = [dict(key=k, members=members(sweep_key, k), levels=levels[j * n:(j + 1) * n])
                  for j, k in enumerate(s_keys)]
    out_invs = [dict(key=k, members=members(inverter_key, k), vm=switching_point(vin, xbs[i]))
                for i, k in enumerate(i_keys)]
    pairs, out_cands = [], {}
    for (name, s), level in zip(cands.items(), levels[len(sweeps):]):
        j, i = s_keys.index(sweep_key(s)), i_keys.index(inverter_key(s))
        pair = next((p for p in pairs if (p["sweep"], p["inverter"]) == (j, i)), None)
        if pair is None:
            vm = out_invs[i]["vm"]
            pair = dict(sweep=j, inverter=i, members=[], vm=vm, threshold=threshold(out_sweeps[j]["levels"], vm))
            pairs.append(pair)
        pair["members"].append(name)
        out_cands[name] = dict(ratio=ratio(s), level=level, vm=pair["vm"], threshold=pair["threshold"],
                               pair=pairs.index(pair))
    return dict(condition=CONDITION, section=cond["section"], temperature=cond["temperature"],
                voltage=cond["voltage"], vddl=vddl, gmin=char.config()["sim"]["gmin"], ratios=list(RATIOS),
                sweeps=out_sweeps, inverters=out_invs, pairs=pairs, candidates=out_cands,
                drawn=cells.load_spec(CELL)["drives"][candidates.DRIVE]["sizing"])


# --- the report -------------------------------------------------------------------------------

def dev_text(d):
    w, l, m = d
    return f"{m:g} x {w}/{l}"


def finger_text(f):
    return f"{f[0]}/{f[1]}"


def threshold_text(th):
    return "beyond the sweep" if th is None else f"{th:.4g}"


def render(res):
    V, vddl = res["voltage"], res["vddl"]
    s_names = [f"s{j + 1}" for j in range(len(res["sweeps"]))]
    out = ["# lsup_pass: the pass-to-bleed ratio, open loop", "",
           "Written by `make ratio` (etv/ratio.py); tests/test_3_ratio.py regenerates it and holds every figure",
           f"to {TOLERANCE:.0%}. The lecture's method (Lecture 9, \"Level Restorer Sizing\"): the loop opened, the",
           "bleed's gate held at 0 V (fully on), A at 0 V, the pass device's gate at VDDL, PASS starting at VPWR;",
           "the level PASS settles at must lie below the restoring inverter's switching point VM, or the",
           "pass device cannot flip the cell on a falling input. Schematic from cells/lsup_pass/lsup_pass.cdl",
           "and cells/lsup_pass/candidates.toml, the kit's models (libs.tech/combined/sky130.lib.spice), one",
           f"ngspice run: section {res['section']}, {res['temperature']:g} C, VPWR {V:.2f} V, VDDL {vddl:.2f} V "
           f"(the lowest stated), gmin {res['gmin']:g} S.",
           f"PASS read {SETTLE_NS:g} ns after the start (settled: it moves less than {SETTLED_V * 1e3:g} mV after "
           f"{CHECK_NS:g} ns).", "",
           "ratio = (m W / L of the pass device) / (m W / L of the bleed), W and L per finger (nm). A sweep keeps",
           "the candidates' pass and bleed fingers and scales the pass device's finger count m; the settled PASS",
           "depends on nothing else (the inverter's gates draw no current at rest).", "",
           "| ratio | " + " | ".join(f"{n}: PASS settled (V)" for n in s_names) + " |",
           "|---|" + "---|" * len(s_names)]
    for k, r in enumerate(res["ratios"]):
        out.append(f"| {r:g} | " + " | ".join(f"{s['levels'][k]:.4f}" for s in res["sweeps"]) + " |")
    out += ["", "| sweep | pass finger | bleed finger | candidates |", "|---|---|---|---|"]
    for n, s in zip(s_names, res["sweeps"]):
        out.append(f"| {n} | {finger_text(s['key'][0])} | {finger_text(s['key'][1])} | {', '.join(s['members'])} |")
    out += ["", "The restoring inverter's switching point VM (its output equal to its input), a DC sweep of rn and",
            f"rp in {DC_STEP * 1e3:g} mV steps at the same condition; the threshold ratio, where the settled PASS",
            "meets VM (interpolated in log ratio between the sweep points either side):", "",
            "| candidates | rn | rp | VM (V) | sweep | threshold ratio |", "|---|---|---|---|---|---|"]
    for p in res["pairs"]:
        rn, rp = res["inverters"][p["inverter"]]["key"]
        out.append(f"| {', '.join(p['members'])} | {dev_text(rn)} | {dev_text(rp)} | {p['vm']:.4f} | "
                   f"{s_names[p['sweep']]} | {threshold_text(p['threshold'])} |")
    out += ["", "Where each candidate sits (PASS settled with its own devices, the same open loop):", "",
            "| candidate | ratio | threshold | ratio / threshold | PASS settled (V) | VM (V) | PASS below VM |",
            "|---|---|---|---|---|---|---|"]
    for name, c in res["candidates"].items():
        margin = "-" if c["threshold"] is None else f"{c['ratio'] / c['threshold']:.4g}"
        out.append(f"| {name} | {c['ratio']:.4g} | {threshold_text(c['threshold'])} | {margin} | {c['level']:.4f} | "
                   f"{c['vm']:.4f} | {'yes' if c['level'] < c['vm'] else 'NO'} |")
    drawn = res["candidates"].get(res["drawn"])
    if drawn:
        margin = "" if drawn["threshold"] is None else f", {drawn['ratio'] / drawn['threshold']:.4g} times its threshold"
        out += ["", f"The library's {candidates.full_name(CELL)} is drawn with {res['drawn']} (cell.toml, the winner of "
                f"cells/lsup_pass/candidates.md):", f"ratio {drawn['ratio']:.4g}{margin}."]
    return "\n".join(out) + "\n"


def step_ratio(build=BUILD):
    """Measure and write the report; returns (report path, the measured dict)."""
    res = measure(build)
    return write_text(REPORT, render(res)), res


# --- comparing a report with a regenerated one --------------------------------------------------

NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:e[-+]?\d+)?(?![\w.])")


def figures(text):
    """(the text with every figure replaced by '#', the figures as floats)."""
    return NUMBER.sub("#", text), [float(x) for x in NUMBER.findall(text)]


def faults(committed, fresh, tolerance=TOLERANCE):
    """Where a committed report and a regenerated one differ: words and layout exactly, every figure
    within `tolerance` (relative). One line each."""
    skel_a, nums_a = figures(committed)
    skel_b, nums_b = figures(fresh)
    if skel_a != skel_b:
        la, lb = skel_a.splitlines(), skel_b.splitlines()
        k = next((i for i, (a, b) in enumerate(zip(la, lb)) if a != b), min(len(la), len(lb)))
        return [f"line {k + 1}: the report's text differs from the regenerated one "
                f"({la[k] if k < len(la) else 'end'!r} vs {lb[k] if k < len(lb) else 'end'!r})"]
    out = []
    lines = committed.splitlines()
    pos = [m.start() for m in NUMBER.finditer(committed)]
    for p, a, b in zip(pos, nums_a, nums_b):
        if not char.within(a, b, tolerance):
            line = committed.count("\n", 0, p)
            out.append(f"line {line + 1}: {a:g} in the report, {b:g} regenerated (more than {tolerance:.0%} "
                       f"apart): {lines[line]}")
    return out

"""The two-supply proof bench of level shifters, on the R+C netlist: any cell, given its netlist and a
pin map, at each condition of rules/corners.toml [shifter].

The bench's pins are ROLES: A (input, 0..VDDL), X (output, 0..VPWR), VPWR, VGND, VPB, VNB, VDDL. A
pin map {role: the cell's port} names the cell's port of each role where it differs (hvl's VDDL is
LVPWR: [shifter].kit_pins); a port the map does not name is taken by its own name. The wells are
read from the layout, never from a Liberty file (hvl's swaps VPB and VNB): every nMOS body must sit
on VNB's port, every thick-oxide pMOS body on VPB's and every 1.8 V pMOS body on VDDL's (`wells`),
or the bench stops with one error line. dut.spice wraps the netlist as subcircuit `dut` with the
ports in ROLES order, so deck.sp is the same text for every cell at a condition.

One ngspice process per cell and condition (the models load once, ~6 s), driven through a pipe
(`Spice`): each transient or operating point is a few commands, its saved vectors written to a
binary rawfile and read here; the minimum-VDDL bisection decides each next VDDL from the last run.
The commands sent are kept in commands.sp, ngspice's answers in ngspice.log. Runs:
build/shiftbench/<cell>/<condition>/ (deck.sp, dut.spice, the netlist, *.raw, result.json); all
results in build/shiftbench/result.json.

Conditions ([shifter].conditions): a kit section, a temperature, VPWR (`voltage`) and VDDL. One that
carries min_vddl_only gets the minimum VDDL only; the others every proof below.
Times: the input A is a linear ramp of [shifter].slew / 0.6 ns rail to rail (20-80 % of VDDL is the
slew), rising at LEAD, falling one half-period later; each edge is given the ramp plus
[shifter].window ns (its window) before the next edge starts (the run ends one window after the
falling edge). X drives a load capacitor to ground.

- Delays, each output edge on its own: from 50 % of VDDL on A to 50 % of VPWR on X (ps), at each
  [shifter].loads, on transients of the [sim] max_step; the output transition 20-80 % of VPWR (ps).
  Output swing: the most and least X reaches over the run, and X at the end of each edge's window.
- Flips: a run flips when, for each input edge in turn (rising, then falling), X at the start of
  the edge's window is within band x VPWR ([shifter].band) of the rail it leaves (VGND before the
  rising edge, VPWR before the falling one), X crosses 50 % of VPWR towards the other rail inside
  the window, and X at the end of the window (the instant the next edge starts, or the run's end)
  is within band x VPWR of that rail (it has settled there). Levels are read between samples by
  linear interpolation, X against the bench's VGND node; `flip_faults` says what failed.
- Minimum VDDL: the lowest VDDL at which the cell flips (at the first load, A swinging 0..VDDL),
  by bisection between [shifter].bisection low and high in its fixed count of steps: the cell must
  flip at high (else: none); each step runs the midpoint of the bracket [lo, hi] (lo not known to
  flip, hi known to flip) and keeps the half the flip decides; the answer is hi, within
  (high - low) / 2^steps above the true threshold if flipping is monotonic in VDDL. Transients of
  [shifter].flip_max_step.
- Static current (pA) with A held high (at VDDL) and held low, each from an operating point at the
  [sim] gmin: every source's current is read where that source sits at 0 V, the whole bench shifted
  by a constant (VPWR and VPB read with the bench VPWR volts down, VDDL and a high A with it VDDL
  down, VGND, VNB and a low A unshifted), since ngspice reads a source's current exactly only at
  0 V (char.leakage, resim.dc_lines); the sum of all six (Kirchhoff) is kept as a check.
  vpwr_pA = VPWR + VPB (the 3.3 V supply; VPB sits on it in a block), vddl_pA = VDDL.
- Power-down: from A held low and from A held high, VDDL (and A with it) ramps to 0 V over the
  input ramp while VPWR stays on, the bench VPWR volts down (VPWR's and VPB's sources at 0 V).
  X_window: X one window later (a transient of flip_max_step). X and vpwr_pA (VPWR + VPB): at DC,
  the end of a second run of the same sources to [shifter].settle ns with gear integration and
  ngspice's own steps, by which every node has settled (a floating node still discharges nA a
  microsecond after; an operating point from scratch can find a latch in another state).
- Stated VDDL range of a Liberty corner K (a condition named as a Liberty corner; the [shifter]
  conditions that name K in `liberty` are held to K's range too): the range is [K's VDDL, the
  specification's vddl_range high], the Liberty's input_voltage_range. At [shifter].range_points
  VDDL values evenly spaced over it (both ends among them), at K's condition and at each condition
  naming K: one pulse from the ideal ramp on A, and one from the weakest 1.8 V driver (the
  specification's [input_drive.vddl], a kit cell of libs.ref/<its library>/spice that sinks the
  least at its output of the kit's hd cells, rules/driver-report.md; powered from VDDL: its VPWR and
  VPB on VDDL, VGND and VNB on the bench's; its toggled input IN the bench's ramp 0..VDDL, its other
  inputs held on their rails, its output on A: driver()), each at the first load on transients of [shifter].flip_max_step. Each must flip
  (X follows A, and behind the driver X follows the driver's output, the inverse of IN), and no
  edge of an ideal pulse may be slower than the same edge at K's own VDDL and condition by more than
  the specification's [limits] vddl_range_delay_rel: inside the range the corner's Liberty
  (characterised at K's VDDL) bounds the cell's delays. A cell that passes is offered at K; one that
  does not is not (its Liberty at K must not carry it: cells/<name>/cell.toml not_offered, held to
  this verdict by tests/test_3_twosupply.py). Path delays behind the driver (IN at 50 % of VDDL to
  X at 50 % of VPWR) at K's own VDDL are the weakest-driver figures of UNMET.md.
- Safe operating area: in every transient above (delays, bisection, power-down, stated range), for each device
  of the netlist (model name: 1.8 V devices sky130_fd_pr__[np]fet_01v8*, thick oxide
  *_g5v0d10v5), the largest voltage between any two of its terminals (d, g, s, b) at any sample,
  against the specification's [limits] soa_V lv (1.8 V) or hv (thick oxide): a device above its limit in any run is a
  fault. Reported: the worst device of each class over every run ('worst'), over the runs at
  the condition's own VDDL, delays and power-down ('worst_at_vddl'), and over every run but the
  stated range's ('worst_proofs': what a bench without ranges sees, etv/candidates.py); device names are those of
  the run's copy of the netlist (char.local_copy numbers them in a fixed order).

The entry for one cell: bench_cell(cell, netlist, pins, ...); step_shiftbench runs every
library cell with a VDDL supply and the kit's cells of [shifter].kit."""
import concurrent.futures
import itertools
import json
import os
import re
import subprocess
import time

import numpy as np

from . import BUILD, InputError, cells, char, drivers, gds_path, kit, kitbench, magic, spec
from .run import ToolError, fresh_json, write_text

DIR = "shiftbench"
ROLES = ("A", "X", "VPWR", "VGND", "VPB", "VNB", "VDDL")
SOURCES = ("VPWR", "VGND", "VPB", "VNB", "VDDL", "A")     # each on a source v_<role>
DRIVEN = ("VPWR", "VGND", "VPB", "VNB", "VDDL", "IN")     # behind the driver: its input IN on a source, A on its output
# a 1.8 V driver's supplies -> the bench's nodes: powered from VDDL as the survey powers it (drivers.POWER; its
# output on A, its toggled input on IN, each held input on VDDL or VGND: driver())
DRIVER_SUPPLIES = {p: ("vddl" if node == "vddl" else p.lower()) for p, node in drivers.POWER.items()}
HELD_NODES = {"VDDL": "vddl", "VGND": "vgnd"}
EDGES = ("rise", "fall")
BISECT = "bisect_"         # the minimum-VDDL runs: bisect_0 (at the bisection's high), bisect_1, ...
RANGE, DRIVEN_RUN = "range_", "driven_"     # the stated-range runs: from the ideal ramp, behind the driver
LEAD = char.LEAD
TERMINALS = ("d", "g", "s", "b")
# model name -> SOA class; a device of any other model stops the bench (nothing is left unchecked)
MODELS = ((re.compile(r"sky130_fd_pr__[np]fet_01v8(_\w+)?"), "lv"),
          (re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5"), "hv"))
SETTLE_POINTS = 1000     # the settling run's print step is its length / this (its steps are ngspice's own)
SPICEINIT = char.SPICEINIT + "set nomoremode\nset filetype=binary\n"


def bench_dir(build=BUILD):
    return build / DIR


def result_path(build=BUILD):
    return bench_dir(build) / "result.json"


# --- the conditions --------------------------------------------------------------------------

def config():
    """[shifter] of rules/corners.toml, checked (check_config), with the specification's limits of the
    safe operating area ('soa': {lv, hv} V)."""
    return dict(check_config(char.config(), char.CORNERS), soa=spec.limit("soa_V"))


def check_config(c, path):
    """[shifter] of the corners file `c` (read from `path`), or an InputError naming `path`: every
    condition has a section, temperature, voltage and vddl, and one named as a Liberty corner has
    that corner's; the bisection, band, window and steps are usable."""
    s = c.get("shifter")
    if not s:
        raise InputError(f"{path}: no [shifter] section (the level shifters' proof conditions)")
    for name, cond in s["conditions"].items():
        missing = [k for k in ("section", "temperature", "voltage", "vddl") if k not in cond]
        if missing:
            raise InputError(f"{path}: [shifter.conditions.{name}] lacks {', '.join(missing)}")
        lib = c["corners"].get(name)
        differ = [k for k in ("section", "temperature", "voltage", "vddl") if lib and lib.get(k) != cond[k]]
        if differ:
            raise InputError(f"{path}: [shifter.conditions.{name}] {', '.join(differ)} differ from "
                             f"[corners.{name}]")
    b = s["bisection"]
    if not 0 < b["low"] < b["high"] or int(b["steps"]) != b["steps"] or b["steps"] < 1:
        raise InputError(f"{path}: shifter.bisection needs 0 < low < high and a whole number of steps >= 1")
    if not s["loads"] or not 0 < s["band"] < 0.5 or min(s["window"], s["flip_max_step"], s["settle"]) <= 0:
        raise InputError(f"{path}: shifter needs loads, 0 < band < 0.5, and window, flip_max_step and settle > 0")
    n = s.get("range_points")
    if not isinstance(n, int) or isinstance(n, bool) or n < 2:
        raise InputError(f"{path}: shifter.range_points must be a whole number >= 2 (the VDDL points of a stated range)")
    for name, cond in s["conditions"].items():
        k = cond.get("liberty")
        if k is not None and (k not in c["corners"] or k not in s["conditions"]):
            raise InputError(f"{path}: [shifter.conditions.{name}] liberty = '{k}' is not a Liberty corner "
                             f"with a condition of its own")
    return s


def condition_names():
    return list(config()["conditions"])


def liberty_corner(cond_name):
    """The Liberty corner whose stated VDDL range condition `cond_name` holds: its own name where it
    is a Liberty corner, the corner it names in `liberty`, else None."""
    cond = condition(cond_name)
    return cond_name if cond_name in char.corner_names() else cond.get("liberty")


def range_points(corner_name):
    """The VDDL values (V, to 1 mV) the range proof runs over the corner's stated range, both ends among them."""
    lo, hi = char.stated_vddl_range(corner_name)
    n = config()["range_points"]
    return [round(lo + (hi - lo) * k / (n - 1), 3) for k in range(n)]


def condition(name):
    conds = config()["conditions"]
    if name not in conds:
        raise InputError(f"{char.CORNERS}: unknown shifter condition '{name}' (known: {', '.join(conds)})")
    return conds[name]


# --- the cell: ports, devices, wells ------------------------------------------------------------

def port_map(ports, pins, where):
    """{role: the cell's port}: `pins` where given, else the role's own name; every role a port of
    the cell and every port a role, or a ToolError naming `where`."""
    pins = pins or {}
    unknown = sorted(set(pins) - set(ROLES))
    if unknown:
        raise ToolError(f"{where}: pin map names {', '.join(unknown)}, not pins of the bench ({' '.join(ROLES)})")
    out = {r: pins.get(r, r) for r in ROLES}
    lacking = [f"{r} (port {p})" for r, p in out.items() if p not in ports]
    extra = sorted(set(ports) - set(out.values()))
    if lacking or extra or len(set(out.values())) != len(ROLES):
        raise ToolError(f"{where}: ports {' '.join(ports)} do not map to the bench's pins: "
                        f"missing {', '.join(lacking) or '-'}; unmapped {', '.join(extra) or '-'}")
    return out


def subckt_body(text, cell):
    """The lines of .subckt `cell` (continuations joined)."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((i for i, x in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", x, re.I)), None)
    if start is None:
        raise ToolError(f"no .subckt {cell}")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start + 1:end]


def model_class(model):
    return next((k for rx, k in MODELS if rx.fullmatch(model)), None)


def devices(text, cell):
    """[(name, model, class, (d, g, s, b) nodes)] of every transistor of .subckt `cell`; a subcircuit
    instance of no known model is a ToolError (the SOA check must see every device)."""
    out = []
    for line in subckt_body(text, cell):
        w = line.split()
        if not w or w[0][0] not in "Xx":
            continue
        model = next((x for x in w[1:] if "=" not in x and x.startswith("sky130_fd_pr__")), None)
        kind = model_class(model) if model else None
        if kind is None:
            raise ToolError(f"{cell}: device {w[0]} of model {model or w[-1]} is neither a 1.8 V device "
                            f"(nfet/pfet_01v8*) nor thick oxide (g5v0d10v5): no SOA limit for it")
        out.append((w[0], model, kind, tuple(w[1:5])))
    return out


def net_names(netlist):
    """{node: net} of an R+C netlist (magic.rc_nets, from the .ext files beside it), or {} where
    there are none (a netlist of nets only)."""
    top = netlist.name.removesuffix(".rc.spice")
    if (netlist.parent / f"{top}.ext").exists() and (netlist.parent / f"{top}.res.ext").exists():
        return magic.rc_nets(netlist)
    return {}


def wells(devs, nets, roles, cell):
    """Fault lines: a device whose body is not on the well the layout says (nMOS on VNB, thick-oxide
    pMOS on VPB, 1.8 V pMOS on VDDL), `roles` being {the cell's port: role}."""
    faults = []
    for name, model, kind, (_, _, _, b) in devs:
        want = "VNB" if "nfet" in model else ("VPB" if kind == "hv" else "VDDL")
        got = roles.get(nets.get(b, b))
        if got != want:
            faults.append(f"{cell}: {name} ({model}) has its body on {nets.get(b, b)} (bench pin {got}), "
                          f"not on {want}: map VPB/VNB by the layout's wells")
    return faults


def wrapper(cell, netlist, pmap):
    """dut.spice: the cell as subcircuit `dut`, its ports in ROLES order."""
    role_of = {p: r for r, p in pmap.items()}
    ports = magic_ports(netlist, cell)
    mapped = ", ".join(f"{r}={p}" for r, p in pmap.items() if r != p) or "none renamed"
    return "\n".join([f"* {cell} as dut, its ports mapped to the bench's pins ({mapped})",
                      f".include {netlist.name}",
                      f".subckt dut {' '.join(ROLES)}",
                      f"X0 {' '.join(role_of[p] for p in ports)} {cell}",
                      ".ends", ""])


def magic_ports(netlist, cell):
    ports = magic.subckt_ports(netlist, cell)
    if ports is None:
        raise ToolError(f"{netlist}: no .subckt {cell}")
    return ports


def node_of(terminal, role_of):
    """The bench's vector name of a node of the cell (inside X1's X0)."""
    return f"v({role_of[terminal].lower()})" if terminal in role_of else f"v(x1.x0.{terminal.lower()})"


# --- the deck --------------------------------------------------------------------------------

def kit_ports(name, where):
    """(netlist, ports) of kit cell `name`: a .subckt of libs.ref/<its library>/spice/<library>.spice;
    an InputError naming `where` otherwise."""
    lib = name.split("__")[0]
    net = kit.path(f"libs.ref/{lib}/spice/{lib}.spice")
    ports = drivers.subckt_ports(net.read_text()).get(name)
    if ports is None:
        raise InputError(f"{where}: '{name}' is no .subckt of {net}")
    return net, ports


def driver(drive=None, where=None):
    """The 1.8 V driver of a driven bench: `drive` {cell, output, toggled, held: {input: 'VDDL' or
    'VGND'}} (default: the specification's weakest, [input_drive.vddl]), a cell of the kit's library
    its name starts with (libs.ref/<library>/spice). Returns {cell, net, nodes: the bench's node of
    each port in port order}: its supplies on VDDL and the bench's grounds (DRIVER_SUPPLIES), its
    output on A, its toggled input on IN, each held input on its rail. Every port must be placed
    once: an InputError naming `where` (default the specification) otherwise. With the held inputs
    so, the cell must invert its toggled input (X then follows IN's inverse): the flip check fails
    a driver that does not."""
    where = where or f"{spec.PATH}: [input_drive.vddl]"
    d = drive or drivers.spec_driver()
    name = d.get("cell")
    if not isinstance(name, str) or "__" not in name:
        raise InputError(f"{where}: cell {name!r} is no kit cell name")
    net, ports = kit_ports(name, where)
    held = d.get("held", {})
    place = {d.get("output"): "a", d.get("toggled"): "in"}
    place.update({p: HELD_NODES.get(v) for p, v in held.items()})
    bad = [p for p in held if held[p] not in HELD_NODES]
    nodes = [DRIVER_SUPPLIES.get(p) or place.get(p) for p in ports]
    signals = [d.get("output"), d.get("toggled"), *held]
    if bad or None in nodes or len(set(signals)) != len(signals) or not set(signals) <= set(ports):
        raise InputError(f"{where}: output {d.get('output')!r}, toggled {d.get('toggled')!r}, held "
                         f"{held!r} do not place each signal port of {name} ({' '.join(ports)}) once "
                         f"(held at VDDL or VGND)")
    return dict(cell=name, net=net, nodes=nodes)


def deck(cond, driven=False):
    """The bench of one condition (a [shifter] condition's name, or a condition of its own: {section,
    temperature, ...}); the same text for every cell (the cell is dut.spice). `driven`: A on a 1.8 V
    driver's output (True: the specification's weakest; or driver()'s dict of another), the driver's
    toggled input IN on a source (DRIVEN) instead of A."""
    c = condition(cond) if isinstance(cond, str) else cond
    where = cond if isinstance(cond, str) else f"{c['section']}, {c['temperature']:g} C"
    lines = [f"* level shifter bench at {where} (etv/shiftbench.py): dut.spice is the cell"
             + (f", A behind {driven['cell'] if isinstance(driven, dict) else 'the weakest 1.8 V driver'}"
                if driven else ""),
             f".lib {kit.spice_lib()} {c['section']}",
             ".include dut.spice",
             f".temp {c['temperature']}",
             char.gmin_option(),
             f"X1 {' '.join(r.lower() for r in ROLES)} dut"]
    if driven:
        d = driven if isinstance(driven, dict) else driver()
        lines += [f".include {d['net']}", f"x_drv {' '.join(d['nodes'])} {d['cell']}"]
    lines += [f"v_{r.lower()} {r.lower()} 0 pwl(0 0 1n 0)" for r in (DRIVEN if driven else SOURCES)]
    lines += [f"c_x x 0 {config()['loads'][0]:.9g}p", ".end"]
    return "\n".join(lines) + "\n"


def ramp():
    lo, hi = char.config()["library"]["slew_thresholds"]
    return config()["slew"] / (hi - lo)


def times():
    """(rising edge start, falling edge start, end), ns."""
    half = ramp() + config()["window"]
    return LEAD, LEAD + half, LEAD + 2 * half


def pwl(points):
    return "[ " + " ".join(f"{t:.9g}n {v:.9g}" for t, v in points) + " ]"


def levels(V, L, a_high, shift=0.0):
    """{source: volts} at rest: the bench `shift` volts up (negative: down)."""
    base = dict(VPWR=V, VPB=V, VGND=0.0, VNB=0.0, VDDL=L, A=L if a_high else 0.0)
    return {r: v + shift for r, v in base.items()}


def alter_lines(points_of):
    """alter commands: {source: [(t ns, volts)]}."""
    return [f"alter @v_{r.lower()}[pwl] = {pwl(p)}" for r, p in points_of.items()]


def constant(v):
    return [(0.0, v), (1.0, v)]


def pulse_sources(V, L, driven=False):
    """A pulses 0..L (rising at LEAD, falling half a period later); supplies at rest. `driven`: the
    driver's input IN pulses so instead, and A is no source."""
    r0, f0, _ = times()
    rr = ramp()
    pts = {r: constant(v) for r, v in levels(V, L, False).items()}
    pulse = [(0.0, 0.0), (r0, 0.0), (r0 + rr, L), (f0, L), (f0 + rr, 0.0)]
    if driven:
        del pts["A"]
        pts["IN"] = pulse
    else:
        pts["A"] = pulse
    return pts


def power_down_sources(V, L, a_high):
    """VDDL (and A, if high) ramp from L to 0 at LEAD; the bench V volts down (VPWR's sources at 0 V)."""
    r0, rr = LEAD, ramp()
    pts = {r: constant(v) for r, v in levels(V, L, a_high, -V).items()}
    down = lambda v: [(0.0, v - V), (r0, v - V), (r0 + rr, -V)]
    pts["VDDL"] = down(L)
    if a_high:
        pts["A"] = down(L)
    return pts


# --- ngspice through a pipe --------------------------------------------------------------------

class Spice:
    """One ngspice process in `work` on deck.sp, driven command by command (ngspice -p); every
    command kept in commands.sp, every answer in ngspice.log. A line that reports an error, an
    unknown command or a failed analysis is a ToolError; so is ngspice ending early."""
    ERROR = re.compile(r"^\s*(Error|.*fatal|.*no such command|.*simulation\(s\) aborted|.*singular matrix"
                       r"|.*timestep too small)", re.I)

    def __init__(self, deck_text, work):
        self.work, self.n = work, 0
        for old in list(work.glob("*.raw")) + list(work.glob("*.json")):
            old.unlink()
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / "deck.sp").write_text(deck_text)
        self.commands = open(work / "commands.sp", "w")
        self.log = open(work / "ngspice.log", "w")
        self.p = subprocess.Popen([kit.tool("ngspice"), "-p", "deck.sp"], cwd=work, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        try:
            self.do()
        except ToolError:
            self.close()
            raise

    def do(self, *commands):
        """Send `commands`, wait for them to finish; ngspice's answer, one string."""
        self.n += 1
        began = time.monotonic()
        mark = f"ETV-DONE-{self.n}"
        text = "\n".join(commands + (f"echo {mark}",)) + "\n"
        self.commands.write("\n".join(commands) + ("\n" if commands else ""))
        try:
            self.p.stdin.write(text)
            self.p.stdin.flush()
        except BrokenPipeError:
            raise ToolError(f"ngspice in {self.work} ended early; see {self.work / 'ngspice.log'}") from None
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                self.log.writelines(out)
                self.log.flush()
                raise ToolError(f"ngspice in {self.work} ended early; see {self.work / 'ngspice.log'}")
            if line.strip() == mark:
                break
            out.append(line)
        self.log.writelines(out)
        self.log.flush()
        self.commands.write(f"* ({time.monotonic() - began:.2f} s)\n")
        for line in out:
            if self.ERROR.match(line):
                raise ToolError(f"ngspice in {self.work}: {line.strip()}; see {self.work / 'ngspice.log'}")
        return "".join(out)

    def close(self):
        if self.p.poll() is None:
            try:
                self.p.stdin.write("quit\n")
                self.p.stdin.close()
                self.p.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.p.kill()
                self.p.wait()
        self.commands.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def read_raw(path):
    """{vector name: array} of an ngspice binary rawfile of real vectors (names as ngspice writes
    them: 'time', 'v(x)', 'i(v_vpwr)')."""
    data = path.read_bytes()
    at = data.find(b"Binary:\n")
    if at < 0:
        raise ToolError(f"{path}: not a binary rawfile")
    head = data[:at].decode(errors="replace").splitlines()
    field = lambda k: next((x.split(":", 1)[1].strip() for x in head if x.startswith(k)), None)
    if "complex" in (field("Flags") or ""):
        raise ToolError(f"{path}: complex vectors, expected real")
    nv, npts = int(field("No. Variables")), int(field("No. Points"))
    k = head.index("Variables:")
    names = [head[k + 1 + j].split()[1].lower() for j in range(nv)]
    a = np.frombuffer(data[at + 8:], dtype="<f8", count=nv * npts).reshape(npts, nv)
    return {n: a[:, j] for j, n in enumerate(names)}


# --- measuring -------------------------------------------------------------------------------

def crossing_after(t, v, level, rising, after, before):
    """First crossing of `level` in the direction after `after` and no later than `before` (s), or None."""
    try:
        tc = char.crossing(t, v, level, rising, after)
    except ToolError:
        return None
    return tc if tc <= before else None


def flip_faults(t, x, V, band, windows):
    """[] when X flips at every edge (see the module's docstring), else one line per fault.
    windows: [(start s, end s, output rising)], in order."""
    faults = []
    for t0, t1, rising in windows:
        edge = "rise" if rising else "fall"
        start, end = (float(np.interp(u, t, x)) for u in (t0, t1))
        leaves, goes = (0.0, V) if rising else (V, 0.0)
        if abs(start - leaves) > band * V:
            faults.append(f"{edge}: X starts at {start:.4g} V, not within {band:.0%} of {leaves:g} V")
        if crossing_after(t, x, V / 2, rising, t0, t1) is None:
            faults.append(f"{edge}: X does not cross {V / 2:.4g} V in its window")
        if abs(end - goes) > band * V:
            faults.append(f"{edge}: X ends its window at {end:.4g} V, not within {band:.0%} of {goes:g} V")
    return faults


def pulse_windows(inverted=False):
    """[(start s, end s, X rising)] of a pulse's two edges; `inverted`: X follows the inverse of the
    pulsed source (the driver's input)."""
    r0, f0, stop = (u * 1e-9 for u in times())
    return [(r0, f0, not inverted), (f0, stop, inverted)]


def edges_of(t, a, x, V, L, inverted=False):
    """({edge: delay ps}, {edge: transition ps}) of a pulse run, `a` the pulsed source's wave (X follows
    its inverse when `inverted`); None where X does not cross. Edges are named by X's direction."""
    d, tr = {}, {}
    lo, hi = (V * k for k in char.config()["library"]["slew_thresholds"])
    for t0, t1, rising in pulse_windows(inverted):
        e = "rise" if rising else "fall"
        t_in = crossing_after(t, a, L / 2, rising != inverted, t0, t1)
        t_out = crossing_after(t, x, V / 2, rising, t0, t1)
        d[e] = None if t_in is None or t_out is None else round((t_out - t_in) * 1e12, 1)
        ta = crossing_after(t, x, lo if rising else hi, rising, t0, t1)
        tb = crossing_after(t, x, hi if rising else lo, rising, t0, t1)
        tr[e] = None if ta is None or tb is None else round((tb - ta) * 1e12, 1)
    return {e: d[e] for e in EDGES}, {e: tr[e] for e in EDGES}


def stress(devs, wave, role_of):
    """{device: (volts, terminals 'g-b', time s)}: the largest voltage between any two of the device's
    terminals at any instant of the waveforms `wave` ({vector: array}, 'time' among them)."""
    out = {}
    for name, _, _, terms in devs:
        v = np.array([wave[node_of(n, role_of)] for n in terms])
        spread = v.max(axis=0) - v.min(axis=0)
        k = int(np.argmax(spread))
        pair = f"{TERMINALS[int(np.argmax(v[:, k]))]}-{TERMINALS[int(np.argmin(v[:, k]))]}"
        out[name] = (float(spread[k]), pair, float(wave["time"][k]) if "time" in wave else None)
    return out


def soa_worst(devs, seen, limits):
    """The worst device of each class ('lv', 'hv') over `seen` ({run: stress()}), and the fault lines
    of every device above its class's limit (`limits`: the specification's soa_V) in any run."""
    worst, faults = {}, []
    for name, model, kind, _ in devs:
        for run_name, st in seen.items():
            v, pair, when = st[name]
            if v > limits[kind]:
                faults.append(f"{name} ({model}) sees {v:.4f} V {pair} in {run_name}, above {limits[kind]} V")
            w = worst.get(kind)
            if w is None or v > w["volts"]:
                worst[kind] = dict(device=name, model=model, volts=volts(v), terminals=pair, run=run_name,
                                   time_ns=None if when is None else round(when * 1e9, 3), limit=limits[kind])
    return worst, faults


def volts(v):
    """Volts to 0.1 mV; never -0.0."""
    return round(float(v), 4) + 0.0


def pa(amps, unit=1e12, digits=5):
    """A current in pA to `digits` significant digits (`unit`: pA per unit of `amps`); never -0.0."""
    return float(f"{amps * unit:.{digits}g}") + 0.0


def bisect(flips, low, high, steps):
    """Minimum VDDL by bisection (see the module's docstring): (hi, [lo, hi], trials [(vddl, flips)]);
    hi None when the cell does not flip at `high`."""
    trials = [(high, bool(flips(high)))]
    if not trials[0][1]:
        return None, [high, high], trials
    lo, hi = low, high
    for _ in range(steps):
        mid = (lo + hi) / 2
        ok = bool(flips(mid))
        trials.append((mid, ok))
        lo, hi = (lo, mid) if ok else (mid, hi)
    return hi, [lo, hi], trials


# --- one cell at one condition -------------------------------------------------------------------

class Run:
    """The runs of one cell at one condition in one ngspice session; `driven`: the session's deck has A
    behind a driver (deck(driven=...))."""

    def __init__(self, spice, devs, role_of, cond, driven=False):
        self.spice, self.devs, self.role_of, self.driven = spice, devs, role_of, driven
        self.V, self.L = cond["voltage"], cond["vddl"]
        self.seen = {}      # run name -> stress()

    def save_lines(self):
        sources = DRIVEN if self.driven else SOURCES
        names = {f"v({r.lower()})" for r in ROLES + sources} | {f"i(v_{r.lower()})" for r in sources}
        names |= {node_of(n, self.role_of) for _, _, _, terms in self.devs for n in terms}
        names = sorted(names)
        return [f"save {' '.join(names[k:k + 16])}" for k in range(0, len(names), 16)]

    def tran(self, name, sources, load, stop, step=None):
        """A transient to `stop` ns at the largest step `step` ns; step None: a settling run, gear
        integration with SETTLE_POINTS steps of its own choosing."""
        if step:
            run = [f"tran {step:.9g}n {stop:.9g}n 0 {step:.9g}n"]
        else:
            run = ["option method=gear", f"tran {stop / SETTLE_POINTS:.9g}n {stop:.9g}n", "option method=trap"]
        self.spice.do(*alter_lines(sources), f"alter c_x {load:.9g}p", *run, f"write {name}.raw", "destroy all")
        wave = read_raw(self.spice.work / f"{name}.raw")
        self.seen[name] = stress(self.devs, wave, self.role_of)
        return wave

    def op(self, name, sources):
        self.spice.do(*alter_lines(sources), "op", f"write {name}.raw", "destroy all")
        return {k: float(v[0]) for k, v in read_raw(self.spice.work / f"{name}.raw").items()}

    def x_of(self, wave):
        return wave["v(x)"] - wave["v(vgnd)"]

    def pulse(self, name, L, load, step):
        """A pulse run at VDDL L (of the driver's input IN in a driven session, X then following its
        inverse): (wave, flip faults)."""
        wave = self.tran(name, pulse_sources(self.V, L, self.driven), load, times()[2], step)
        return wave, flip_faults(wave["time"], self.x_of(wave), self.V, config()["band"], pulse_windows(self.driven))

    def range_point(self, name, L):
        """One pulse at VDDL L, the first load, flip_max_step: {flips, faults, delays}; delays from
        the pulsed source (A, or the driver's input IN) at 50 % of L to X at 50 % of VPWR."""
        wave, faults = self.pulse(name, L, config()["loads"][0], config()["flip_max_step"])
        src = wave["v(in)" if self.driven else "v(a)"] - wave["v(vgnd)"]
        d, _ = edges_of(wave["time"], src, self.x_of(wave), self.V, L, self.driven)
        return dict(flips=not faults, faults=faults, delays=d)

    def delays(self):
        out = {}
        for k, load in enumerate(config()["loads"]):
            wave, faults = self.pulse(f"delay_{k}", self.L, load, char.config()["sim"]["max_step"])
            t, x = wave["time"], self.x_of(wave)
            d, tr = edges_of(t, wave["v(a)"] - wave["v(vgnd)"], x, self.V, self.L)
            ends = [float(np.interp(u, t, x)) for _, u, _ in pulse_windows()]
            out[kitbench.load_name(load)] = dict(
                delays=d, transitions=tr, flips=not faults, faults=faults,
                swing=dict(max=volts(x.max()), min=volts(x.min()), high_end=volts(ends[0]), low_end=volts(ends[1])))
        return out

    def static(self):
        """Per input state: every source's current (pA) read at 0 V, the Kirchhoff sum, X (V)."""
        out = {}
        for a_high in (False, True):
            frames = [(0.0, ("VGND", "VNB") + (() if a_high else ("A",))),
                      (-self.V, ("VPWR", "VPB")), (-self.L, ("VDDL",) + (("A",) if a_high else ()))]
            cur, x = {}, None
            for k, (shift, read) in enumerate(frames):
                r = self.op(f"static_a{int(a_high)}_{k}", {s: constant(v) for s, v in
                                                           levels(self.V, self.L, a_high, shift).items()})
                cur.update({s: -r[f"i(v_{s.lower()})"] * 1e12 for s in read})
                x = r["v(x)"] - r["v(vgnd)"] if shift == 0.0 else x
            out[f"A={int(a_high)}"] = dict(current_pA={s: pa(cur[s], 1.0) for s in SOURCES},
                                           vpwr_pA=pa(cur["VPWR"] + cur["VPB"], 1.0), vddl_pA=pa(cur["VDDL"], 1.0),
                                           kcl_pA=pa(sum(cur.values()), 1.0, 3), X=volts(x))
        return out

    def power_down(self):
        """From A low and from A high: X one window after VDDL reached 0 V (on the run of
        flip_max_step), then X and the 3.3 V supply's current at DC (the settling run to
        [shifter].settle)."""
        out = {}
        stop = LEAD + ramp() + config()["window"]
        for a_high in (False, True):
            name, src = f"powerdown_a{int(a_high)}", power_down_sources(self.V, self.L, a_high)
            first = self.tran(name, src, config()["loads"][0], stop, config()["flip_max_step"])
            wave = self.tran(f"{name}_settle", src, config()["loads"][0], config()["settle"])
            i = {s: pa(-wave[f"i(v_{s.lower()})"][-1]) for s in ("VPWR", "VPB")}
            out[f"from A={int(a_high)}"] = dict(X_window=volts(self.x_of(first)[-1]), X=volts(self.x_of(wave)[-1]),
                                                vpwr_pA=pa(i["VPWR"] + i["VPB"], unit=1.0), current_pA=i)
        return out

    def min_vddl(self):
        b = config()["bisection"]
        n = itertools.count()
        load = config()["loads"][0]
        flips = lambda L: not self.pulse(f"{BISECT}{next(n)}", L, load, config()["flip_max_step"])[1]
        value, bracket, trials = bisect(flips, b["low"], b["high"], int(b["steps"]))
        return dict(value=None if value is None else round(value, 5), bracket=[round(v, 5) for v in bracket],
                    trials=[[round(v, 5), ok] for v, ok in trials])


def run_condition(cell, netlist, pmap, cond_name, out, ranges=True):
    """One cell at one condition in out/<condition>/ (the driven runs in its driven/): writes and
    returns its result. `ranges`: the stated-range proof too, where the condition holds a Liberty
    corner's range."""
    cond = condition(cond_name)
    work = out / cond_name
    work.mkdir(parents=True, exist_ok=True)
    net = char.local_copy(netlist, work)
    devs = devices(net.read_text(), cell)
    role_of = {p: r for r, p in pmap.items()}
    write_text(work / "dut.spice", wrapper(cell, net, pmap))
    start = time.monotonic()
    with Spice(deck(cond_name), work) as spice:
        run = Run(spice, devs, role_of, cond)
        spice.do(*run.save_lines())
        res = dict(cell=cell, condition=cond_name, vpwr=cond["voltage"], vddl=cond["vddl"],
                   section=cond["section"], temperature=cond["temperature"])
        if not cond.get("min_vddl_only"):
            res.update(loads=run.delays(), static=run.static(), power_down=run.power_down())
        res["min_vddl"] = run.min_vddl()
        corner = liberty_corner(cond_name) if ranges else None
        if corner:
            points = [dict(vddl=L, ideal=run.range_point(f"{RANGE}{k}", L)) for k, L in enumerate(range_points(corner))]
    if corner:
        behind, seen, _ = pulse_runs(cell, netlist, pmap, cond_name, [p["vddl"] for p in points], True,
                                     work / "driven", DRIVEN_RUN)
        run.seen.update(seen)       # char.local_copy names the devices alike in every copy
        for p, d in zip(points, behind):
            p["driver"] = d
        res["range"] = dict(corner=corner, range=char.stated_vddl_range(corner), driver=driver()['cell'], points=points)
    worst, faults = soa_worst(devs, run.seen, config()["soa"])
    but = lambda *skip: soa_worst(devs, {k: v for k, v in run.seen.items() if not k.startswith(skip)}, config()["soa"])[0]
    res.update(soa=dict(worst=worst, worst_at_vddl=but(BISECT, RANGE, DRIVEN_RUN), worst_proofs=but(RANGE, DRIVEN_RUN),
                        faults=faults, runs=sorted(run.seen)),
               seconds=round(time.monotonic() - start, 1))
    write_text(work / "result.json", json.dumps(res, indent=1))
    return res


def pulse_runs(cell, netlist, pmap, cond, vddls, driven, work, prefix="pulse_"):
    """One ngspice session in `work` on a copy of `netlist` (`pmap` its port map): one pulse at each
    VDDL of `vddls` (Run.range_point: the first load, flip_max_step), at condition `cond` (a
    [shifter] condition's name or {section, temperature, voltage}), A from the ideal ramp or
    (`driven`) behind a 1.8 V driver (True: the specification's weakest; a driver() dict: that one),
    the runs named `prefix`<k>: ([{flips, faults,
    delays}], {run name: stress()}, the copy's devices: the names stress() uses)."""
    c = dict(condition(cond) if isinstance(cond, str) else cond)
    work.mkdir(parents=True, exist_ok=True)
    net = char.local_copy(netlist, work)
    write_text(work / "dut.spice", wrapper(cell, net, pmap))
    with Spice(deck(c, driven), work) as spice:
        run = Run(spice, devices(net.read_text(), cell), {p: r for r, p in pmap.items()}, dict(c, vddl=vddls[0]), driven)
        spice.do(*run.save_lines())
        out = [run.range_point(f"{prefix}{k}", L) for k, L in enumerate(vddls)]
    return out, run.seen, run.devs


def pulses(cell, netlist, cond, vddls, driven, work):
    """pulse_runs of `cell` (`netlist` its R+C netlist, its ports by their own names) in `work`:
    [{vddl, flips, faults, delays}], and the SOA faults of those runs (soa_worst against the
    specification's soa_V)."""
    out, seen, devs = pulse_runs(cell, netlist, prepare(cell, netlist)[0], cond, vddls, driven, work)
    return [dict(vddl=L, **p) for L, p in zip(vddls, out)], soa_worst(devs, seen, config()["soa"])[1]


def function_faults(cell, netlist, cond_name, vddl, out):
    """The extracted function check: one pulse of A (0..`vddl`) at condition `cond_name` with the
    first load, on the flip run's step, in out/function/: the flip faults (flip_faults; [] when X
    follows A both ways)."""
    return one_pulse(cell, netlist, cond_name, vddl, out)[0]


def one_pulse(cell, netlist, cond_name, vddl, out):
    """One pulse of A (0..`vddl`) at condition `cond_name` with the first load, on the flip run's
    step, in out/function/: (flip faults, SOA faults of that run: soa_worst against [shifter].soa)."""
    (p,), soa = pulses(cell, netlist, cond_name, [vddl], False, out / "function")
    return p["faults"], soa


def prepare(cell, netlist, pins=None):
    """(port map, devices, well faults) of a cell's netlist; ToolError for a pin map that does not fit."""
    pmap = port_map(magic_ports(netlist, cell), pins, netlist)
    devs = devices(netlist.read_text(), cell)
    roles = {p: r for r, p in pmap.items()}
    return pmap, devs, wells(devs, net_names(netlist), roles, cell)


def bench_cell(cell, netlist, pins=None, build=BUILD, conditions=None, out=None, jobs=2, ranges=True):
    """The proofs of one level shifter: `cell` the .subckt name in `netlist` (its R+C netlist by our
    recipe, the .ext files beside it), `pins` {bench role: the cell's port} where they differ (None:
    the same names: A X VPWR VGND VPB VNB VDDL), at `conditions` (default every [shifter] condition),
    runs in `out` (default build/shiftbench/<cell>/: <condition>/ each), `jobs` ngspice at a time;
    `ranges`: the stated-range proof too (run_condition).
    Returns and writes to out/result.json {'cell', 'pins', 'devices', 'conditions': {name: result},
    'soa': {'worst', 'worst_at_vddl', 'worst_proofs'}, 'faults', 'seconds'}: the cell passes when faults
    is empty.
    A pin map that does not fit the ports or the wells is a ToolError before anything is run."""
    pmap, devs, well_faults = prepare(cell, netlist, pins)
    if well_faults:
        raise ToolError(well_faults[0])
    names = conditions or condition_names()
    out = out or bench_dir(build) / cell
    with concurrent.futures.ThreadPoolExecutor(jobs) as ex:
        done = list(ex.map(lambda c: run_condition(cell, netlist, pmap, c, out, ranges), names))
    res = summary(cell, pmap, devs, dict(zip(names, done)))
    write_text(out / "result.json", json.dumps(res, indent=1))
    return res


def summary(cell, pmap, devs, runs):
    """A cell's record: its runs by condition, the worst SOA device of each class over them, the
    faults (a device above its SOA limit: the cell is unsafe, the step fails), each Liberty corner's
    verdict ('corners', corner_verdicts) and the misses (no flip at a full condition's own VDDL, none
    at the bisection's high, a corner it is not offered at: measured figures that UNMET.md states,
    not faults of the bench)."""
    worst, faults, misses = {"worst": {}, "worst_at_vddl": {}, "worst_proofs": {}}, [], []
    for name, r in runs.items():
        for which, kinds in worst.items():
            for kind, w in r["soa"][which].items():
                if kind not in kinds or w["volts"] > kinds[kind]["volts"]:
                    kinds[kind] = dict(w, condition=name)
        faults += [f"{name}: {f}" for f in r["soa"]["faults"]]
        misses += [f"{name} {load}: {f}" for load, x in r.get("loads", {}).items() for f in x["faults"]]
        if r["min_vddl"]["value"] is None:
            misses.append(f"{name}: does not flip at VDDL {config()['bisection']['high']} V")
    corners = corner_verdicts(runs, spec.limit("vddl_range_delay_rel"))
    misses += [f"not offered at {k}: {v['faults'][0]} ({len(v['faults'])} in all)" for k, v in corners.items()
               if not v["offered"]]
    counts = {k: sum(1 for d in devs if d[2] == k) for k in ("lv", "hv")}
    return dict(cell=cell, pins=pmap, devices=counts, conditions=runs, soa=worst, corners=corners, faults=faults,
                misses=misses, seconds=round(sum(r["seconds"] for r in runs.values()), 1))


def corner_verdicts(runs, rel):
    """{Liberty corner: {offered, range, driver, conditions, faults, path_delay_ps}} over the runs
    ({condition: result}) that hold a corner's range ('range'), for each corner whose own condition
    is among them. Offered when every point of every such run flips from the ideal ramp and behind
    the driver, and no ideal edge is slower than the same edge at the corner's own VDDL and condition
    (the first point of its own run) by more than `rel`. path_delay_ps: behind the driver at the
    corner's own VDDL and condition, each edge (None: no flip)."""
    out = {}
    for k in (r["range"]["corner"] for r in runs.values() if "range" in r):
        if k in out or k not in runs or "range" not in runs[k]:
            continue
        held = [(name, r["range"]) for name, r in runs.items() if r.get("range", {}).get("corner") == k]
        ref = runs[k]["range"]["points"][0]
        faults = []
        for name, rg in held:
            for p in rg["points"]:
                for how in ("ideal", "driver"):
                    faults += [f"{name}, VDDL {p['vddl']:g} V, {'A from ' + rg['driver'] if how == 'driver' else 'ideal A'}: "
                               f"{f}" for f in p[how]["faults"]]
                for e, d in p["ideal"]["delays"].items():
                    r0 = ref["ideal"]["delays"][e]
                    if d is not None and r0 is not None and d > r0 + rel * abs(r0):
                        faults.append(f"{name}, VDDL {p['vddl']:g} V: {e} {d:.1f} ps, over {rel:.0%} above its "
                                      f"{r0:.1f} ps at {k}'s own VDDL {ref['vddl']:g} V")
        out[k] = dict(offered=not faults, range=runs[k]["range"]["range"], driver=runs[k]["range"]["driver"],
                      conditions=[name for name, _ in held], faults=faults,
                      path_delay_ps=ref["driver"]["delays"])
    return out


# --- the step ------------------------------------------------------------------------------------

def library_shifters():
    """Our logic cells with a VDDL supply."""
    return [cells.cell_name(n, k) for n, k in cells.all_cells()
            if cells.is_level_shifter(cells.load_spec(n)) and not cells.load_spec(n).get("physical")]


def kit_cells():
    return list(config().get("kit", []))


def extract_kit(cell, shared, build):
    """A kit cell's R+C netlist by our recipe (its GDS checked against SHA256SUMS.cells)."""
    return magic.extract(kitbench.kit_gds(cell, shared), cell, bench_dir(build) / cell / "rc", "rc")


def step_shiftbench(build=BUILD, shared=None, jobs=2):
    """Every level shifter of ours (library cells with a VDDL supply) and the kit's of [shifter].kit
    on the bench; writes build/shiftbench/result.json only when none of ours has a fault (else
    build/shiftbench/faults.json, and result.json is removed). Returns the content. The kit, its
    checksums and the tools are checked before anything under build/ is touched."""
    config()
    kit_gds = {c: kitbench.kit_gds(c, shared) for c in kit_cells()}
    kit.spice_lib(), kit.magicrc(), kit.tool("ngspice"), kit.tool("magic"), driver()
    ours = library_shifters()
    result_path(build).unlink(missing_ok=True)
    todo = []        # (cell, netlist, pins, ours?)
    for full in ours:
        todo.append((full, char.netlist(full, build), None, True))
    for c in kit_gds:
        todo.append((c, extract_kit(c, shared, build), config().get("kit_pins"), False))
    prepared = {c: prepare(c, net, pins) for c, net, pins, _ in todo}
    bad = [f for p in prepared.values() for f in p[2]]
    if bad:
        raise ToolError(bad[0])
    jobs_ = [(c, net, cond, mine) for c, net, _, mine in todo for cond in condition_names()]
    with concurrent.futures.ThreadPoolExecutor(jobs) as ex:     # the range proof for ours only
        done = list(ex.map(lambda j: run_condition(j[0], j[1], prepared[j[0]][0], j[2], bench_dir(build) / j[0],
                                                   ranges=j[3]), jobs_))
    runs = {}
    for (c, _, cond, _), r in zip(jobs_, done):
        runs.setdefault(c, {})[cond] = r
    cells = {c: dict(summary(c, prepared[c][0], prepared[c][1], runs[c]), library=mine,
                     netlist=str(net.relative_to(build)) if net.is_relative_to(build) else str(net))
             for c, net, _, mine in todo}
    res = dict(conditions=config()["conditions"], loads=config()["loads"], slew=config()["slew"],
               window=config()["window"], band=config()["band"], soa=config()["soa"],
               bisection=config()["bisection"], vddl_range=spec.vddl_range(), range_points=config()["range_points"],
               vddl_range_delay_rel=spec.limit("vddl_range_delay_rel"), driver=driver()['cell'], cells=cells)
    write_results(res, build)
    return res


def results(build=BUILD):
    """build/shiftbench/result.json, run again when missing or older than our GDS."""
    return fresh_json(result_path(build), [gds_path(build)], lambda: step_shiftbench(build))


def write_results(res, build=BUILD):
    """result.json when none of our cells has a fault, else faults.json (and no result.json): the
    target make sees exists only for a bench that passed. Returns the path written."""
    faulty = any(x["faults"] for x in res["cells"].values() if x["library"])
    keep, drop = (bench_dir(build) / "faults.json", result_path(build)) if faulty else \
        (result_path(build), bench_dir(build) / "faults.json")
    drop.unlink(missing_ok=True)
    return write_text(keep, json.dumps(res, indent=1))


def lines(res):
    """The step's report: one line per cell and condition, then the faults of our cells."""
    out = []
    for c, x in res["cells"].items():
        for cond, r in x["conditions"].items():
            parts = [f"{c} {cond}:"]
            for load, v in r.get("loads", {}).items():
                d = v["delays"]
                parts.append(f"{load} {d['rise']}/{d['fall']} ps")
            for state, s in r.get("static", {}).items():
                parts.append(f"{state} VPWR {s['vpwr_pA']:.4g} VDDL {s['vddl_pA']:.4g} pA")
            for state, p in r.get("power_down", {}).items():
                parts.append(f"off {state}: X {p['X']:.3g} V {p['vpwr_pA']:.4g} pA")
            parts.append(f"min VDDL {r['min_vddl']['value']} V")
            out.append("; ".join([parts[0] + " " + parts[1]] + parts[2:]) if len(parts) > 1 else parts[0])
        for which, kinds in x["soa"].items():
            for kind, w in kinds.items():
                out.append(f"{c} SOA {which} {kind}: {w['device']} ({w['model']}) {w['volts']} V {w['terminals']} "
                           f"at {w['condition']} {w['run']} (limit {w['limit']} V)")
        for k, v in x.get("corners", {}).items():
            d = v["path_delay_ps"]
            out.append(f"{c} {k} VDDL {v['range'][0]:g}-{v['range'][1]:g} V: "
                       f"{'offered' if v['offered'] else 'NOT offered'}; behind {v['driver']} {d['rise']}/{d['fall']} ps")
        if x["library"]:
            out += [f"FAULT {c}: {f}" for f in x["faults"]]
            out += [f"miss {c} (a figure for UNMET.md): {f}" for f in x.get("misses", [])]
        elif x["faults"]:
            out.append(f"{c} (the kit's, reported only): {len(x['faults'])} faults, the first: {x['faults'][0]}")
    return out

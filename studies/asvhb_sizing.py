import argparse
import datetime
import itertools
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from snugring import characterise

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "studies/asvhb_sizing.py"
CELL = "ASVHB_OR2"
SCHEMATIC = "cells/ASVHB_OR2/ASVHB_OR2.spice"
DECK = "benches/keeper_or2.sp"
DEFAULT_WORK = "build/asvhb_sizing"
KIT = "ihp-sg13g2"
PINS = ("A_T", "A_F", "B_T", "B_F", "LVALA", "LVALB", "RACK", "RST_N")
VALIDITY = ("LVALA", "LVALB", "RACK")
RAILS = {"t": ("IQT", "S_T", "Q_T"), "f": ("IQF", "S_F", "Q_F")}
CODES = {"n": (0, 0), "t": (1, 0), "f": (0, 1)}
POINTS = (("tt", 1.2, 25), ("tt", 0.6, 25), ("ss", 1.2, 125), ("ss", 0.6, 125),
          ("ss", 1.2, -40), ("ss", 0.6, -40))
LIMIT_NA = 50

# sweep of the stress, 1 nA * sinh(x), from -2 uA to 134 uA
SWEEP = (-8.3, 12.5, 0.1)

# Each storage node is clamped 20 % of the supply from its held rail. A cell that flips makes
# ngspice fall back to gmin stepping, which moved the other cells off their held branch.
CLAMP_SHARE = 0.2
CLAMP_SIEMENS = "10m"
CLAMP_WIDTH_SHARE = 0.005

# On 2026-12-20 the keeper sweep of one point took 26 to 33 s, the sweep of every state 876 s,
# a latency run 84 to 103 s and the leakage run 176 s.
KEEPER_LIMIT_S = 1800
NGSPICE_LIMIT_S = 900


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class HoldState:
    rail: str
    held: int
    vector: tuple

    @property
    def levels(self):
        return dict(zip(PINS, self.vector))

    @property
    def label(self):
        levels = self.levels
        code = {value: key for key, value in CODES.items()}
        a = code[(levels["A_T"], levels["A_F"])]
        b = code[(levels["B_T"], levels["B_F"])]
        return (f"{self.rail}{self.held}_a{a}b{b}_v{levels['LVALA']}{levels['LVALB']}"
                f"_r{levels['RACK']}")


# hold states from the state functions

def legal_vectors():
    """Every input vector with RST_N high and each input pair a dual-rail code."""
    for a, b in itertools.product(CODES, repeat=2):
        for validity in itertools.product((0, 1), repeat=len(VALIDITY)):
            yield (*CODES[a], *CODES[b], *validity, 1)


def hold_states(cell):
    """Each rail, held level and input vector in which neither pre-charge nor evaluate acts."""
    found = []
    for rail, (node, _, _) in RAILS.items():
        for vector in legal_vectors():
            levels = dict(zip(PINS, vector))
            cleared = characterise.next_state(cell, levels, {"IQT": 0, "IQF": 0, node: 0})[node]
            set_ = characterise.next_state(cell, levels, {"IQT": 0, "IQF": 0, node: 1})[node]
            if cleared == 0 and set_ == 1:
                found.extend(HoldState(rail, held, vector) for held in (0, 1))
    return found


# keeper paths from the schematic

def device_words(path, name, error, capacitors=False):
    """The words of every lv MOS line of a flat subcircuit. Any other line inside it fails, except
    the capacitors of an extracted netlist where capacitors is set."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist at {path}")
    found = []
    inside = False
    for raw in path.read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and capacitors and words[0][0] in "Cc":
            continue
        if inside:
            if not words[0][0] in "Xx" or len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise error(f"{path.name}: unreadable device line {raw.strip()!r}")
            found.append(words)
    if not found:
        raise error(f"{path.name}: no subcircuit {name} with devices")
    return found


def read_devices(path, name=CELL):
    """(device, drain, gate, source, model) of every transistor of a flat subcircuit."""
    return [(words[0], words[1], words[2], words[3], words[5]) for words in device_words(path, name, SizingError)]


def keeper_path(devices, state):
    """The conducting devices that lie on some path from the storage node to its held rail."""
    _, node, output = RAILS[state.rail]
    levels = {**state.levels, node: 1 - state.held, output: state.held, "VDD": 1, "VSS": 0}
    rail = "VDD" if state.held == 0 else "VSS"
    edges = []
    for name, drain, gate, source, model in devices:
        if gate not in levels:
            continue
        on = levels[gate] == (1 if model == "sg13_lv_nmos" else 0)
        if on:
            edges.append((name, drain, source))

    members = set()

    def walk(net, seen, used):
        for name, drain, source in edges:
            if name in used:
                continue
            for here, there in ((drain, source), (source, drain)):
                if here != net:
                    continue
                if there == rail:
                    members.update(used | {name})
                elif there not in seen and there not in ("VDD", "VSS"):
                    walk(there, seen | {there}, used | {name})

    walk(node, {node}, frozenset())
    return frozenset(members)


def representative(states):
    """The member of a group whose free inputs leave its keeper the least help from leakage.
    Hold 0 takes every free validity input high, and hold 1 takes both inputs null."""
    def weakness(state):
        levels = state.levels
        if state.held == 0:
            return sum(levels[pin] for pin in ("LVALA", "LVALB"))
        return -sum(levels[pin] for pin in ("A_T", "A_F", "B_T", "B_F"))
    return max(states, key=lambda state: (weakness(state), state.vector))


def device_order(name):
    match = re.fullmatch(r"(\D+)(\d+)", name)
    return (match[1], int(match[2])) if match else (name, 0)


def keeper_groups(cell, devices):
    """Hold states grouped by rail, held level and keeper path, each with its representative."""
    groups = {}
    for state in hold_states(cell):
        path = keeper_path(devices, state)
        if not path:
            raise SizingError(f"{state.label}: no conducting path holds the node")
        groups.setdefault((state.rail, state.held, path), []).append(state)
    return [(representative(members), key[2], members) for key, members in groups.items()]


# the bench

def write_deck(groups):
    lines = [
        f"* ASVHB_OR2 keeper bench, written by {GENERATOR} deck",
        "* one cell for each keeper path of each rail, fed by its weakest hold state",
        ".csparam vsupply={vdd}",
        "",
        "VDD vdd 0 {vdd}",
        "VHIGH high 0 {vdd}",
        "VX x 0 0",
        "",
        "* the stress into each node is 1 nA * sinh(v(x)), positive towards the rail it does not hold",
    ]
    clamp = f"{CLAMP_SIEMENS}*{CLAMP_WIDTH_SHARE}*{{vdd}}"
    names = []
    for state, path, members in sorted(groups, key=lambda group: group[0].label):
        name = state.label
        node = f"x{name}.{RAILS[state.rail][1].lower()}"
        other = f"x{name}.{RAILS['f' if state.rail == 't' else 't'][1].lower()}"
        pins = " ".join("high" if level else "0" for level in state.vector)
        held_by = " ".join(sorted(path, key=device_order))
        lines += ["", f"* {name}: {len(members)} states, held by {held_by}",
                  f"x{name} {pins} qt_{name} qf_{name} lack_{name} rvalq_{name} vdd 0 {CELL}"]
        if state.held == 0:
            level = 1 - CLAMP_SHARE
            lines += [f"bs_{name} {node} 0 i=1n*sinh(v(x))",
                      f"bc_{name} 0 {node} i={clamp}*ln(1+exp(({level}*{{vdd}}-v({node}))/"
                      f"({CLAMP_WIDTH_SHARE}*{{vdd}})))",
                      f".nodeset v({node})={{vdd}} v({other})={{vdd}}"]
        else:
            level = CLAMP_SHARE
            lines += [f"bs_{name} 0 {node} i=1n*sinh(v(x))",
                      f"bc_{name} {node} 0 i={clamp}*ln(1+exp((v({node})-{level}*{{vdd}})/"
                      f"({CLAMP_WIDTH_SHARE}*{{vdd}})))",
                      f".nodeset v({node})=0 v({other})={{vdd}}"]
        names.append((name, node, state.held))

    start, stop, step = SWEEP
    lines += [
        "",
        ".control",
        f"dc vx {start} {stop} {step}",
        "let vd = vsupply",
        "let high = 0.9 * vd",
        "let low = 0.1 * vd",
        "",
        "* a failed meas leaves its vector as it was, so each one is first set to a value that no crossing gives",
        "let void = -1e30",
        "let lost = 0",
        "let icrit_na = 1e30",
    ]
    for name, node, held in names:
        crossing = f"when v({node})=$&high fall=1" if held == 0 else f"when v({node})=$&low rise=1"
        lines += [
            f"let x_{name} = void",
            f"meas dc x_{name} {crossing}",
            f"let lost = lost + (x_{name} eq void)",
            f"let icrit_{name}_na = sinh(x_{name})",
            f"if icrit_{name}_na lt icrit_na",
            f"  let icrit_na = icrit_{name}_na",
            "end",
        ]
    lines += [
        "",
        "* a lost crossing withholds every figure, so that each row of the run fails for want of it",
        "if lost eq 0",
    ]
    lines += [f"  print icrit_{name}_na" for name, _, _ in names]
    lines += [
        "  print icrit_na",
        "else",
        "  echo keeper_or2: $&lost cells had no crossing, so no figure is printed",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bench_text(root=ROOT, schematic=SCHEMATIC):
    cell = characterise.read_cell(CELL, root)
    return write_deck(keeper_groups(cell, read_devices(Path(root) / schematic)))


# own decks for latency and leakage

def deck_header(netlist, process, vdd, temp, pdk_root, title):
    return [
        f"* {title}, written by {GENERATOR}",
        f'.lib "{Path(pdk_root) / KIT / characterise.CORNER_LIBRARY}" mos_{process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        "VDD vdd 0 {vdd}",
        "VHIGH high 0 {vdd}",
    ]


def instance(name, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SizingError(f"no net for port {', '.join(missing)} of {CELL}")
    return f"x{name} {' '.join(nets[port] for port in ports)} {CELL}"


def latency_deck(netlist, ports, process, vdd, temp, pdk_root):
    """Every valid code, with A or B arriving last, through one forward and one return edge."""
    ramp, first, last, null, release, stop = 0.1, 100, 200, 400, 500, 700
    lines = deck_header(netlist, process, vdd, temp, pdk_root, "ASVHB_OR2 latency")

    def pulse(rise, fall):
        return (f"pwl(0 0 {rise}n 0 {rise + ramp}n {{vdd}} {fall}n {{vdd}} {fall + ramp}n 0)")

    lines += [
        f"VLVAL lval 0 {pulse(last, null)}",
        f"VRACK rack 0 pwl(0 0 20n 0 {20 + ramp}n {{vdd}} {release}n {{vdd}} {release + ramp}n 0)",
        f"VRST rst_n 0 pwl(0 0 5n 0 {5 + ramp}n {{vdd}})",
    ]
    runs = []
    for a, b in itertools.product("tf", repeat=2):
        for late in "ab":
            name = f"a{a}b{b}_{late}"
            nets = {"LVALA": "lval", "LVALB": "lval", "RACK": "rack", "RST_N": "rst_n",
                    "VDD": "vdd", "VSS": "0"}
            for pin, code in (("A", a), ("B", b)):
                for rail in "TF":
                    net = f"{pin.lower()}_{rail.lower()}_{name}"
                    nets[f"{pin}_{rail}"] = net
                    if rail.lower() == code:
                        start = last if pin.lower() == late else first
                        lines.append(f"V{net} {net} 0 {pulse(start, null)}")
                    else:
                        lines.append(f"V{net} {net} 0 0")
            for pin in ("Q_T", "Q_F", "LACK", "RVALQ"):
                nets[pin] = f"{pin.lower()}_{name}"
                lines.append(f"C{pin.lower()}_{name} {nets[pin]} 0 5f")
            lines.append(instance(name, ports, nets))
            output = "q_t" if (a, b) != ("f", "f") else "q_f"
            trigger = f"{late}_{a if late == 'a' else b}_{name}"
            runs.append((name, trigger, f"{output}_{name}"))

    lines += [".control", "set num_threads=1", f"tran 0.1n {stop}n", f"let half = {vdd / 2:g}"]
    for name, trigger, output in runs:
        lines += [
            f"meas tran forward_{name} trig v({trigger}) val=$&half rise=1 targ v({output}) val=$&half rise=1",
            f"meas tran return_{name} trig v(rack) val=$&half fall=1 targ v({output}) val=$&half fall=1",
            f'echo "result forward_{name} $&forward_{name}"',
            f'echo "result return_{name} $&return_{name}"',
        ]
    lines += ['echo "result done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _, _ in runs]


def leakage_deck(netlist, ports, states, process, vdd, temp, pdk_root):
    """Every hold state with its node forced to the held rail; the forcing source carries the leakage."""
    lines = deck_header(netlist, process, vdd, temp, pdk_root, "ASVHB_OR2 off-state leakage")
    for state in states:
        name = state.label
        nets = {pin: "high" if level else "0" for pin, level in state.levels.items()}
        nets.update({"VDD": "vdd", "VSS": "0"})
        nets.update({pin: f"{pin.lower()}_{name}" for pin in ("Q_T", "Q_F", "LACK", "RVALQ")})
        lines.append(instance(name, ports, nets))
        node = f"x{name}.{RAILS[state.rail][1].lower()}"
        lines.append(f"Vforce_{name} vdd {node} 0" if state.held == 0 else f"Vforce_{name} {node} 0 0")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "result {state.label} $&i(vforce_{state.label})"' for state in states]
    lines += ['echo "result done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_folder(folder, deck, pdk_root):
    """A fresh run folder that holds the kit's .spiceinit and the deck as deck.sp."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = Path(pdk_root) / KIT / characterise.SPICEINIT
    if not spiceinit.is_file():
        raise FileNotFoundError(f"no .spiceinit at {spiceinit}")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    return folder


def run_own(folder, deck, pdk_root, name):
    folder = run_folder(folder, deck, pdk_root)
    return characterise.parse_log(
        characterise.run_ngspice(folder, "deck.sp", pdk_root, name, NGSPICE_LIMIT_S), name)


def latency(netlist, point, work, pdk_root):
    process, vdd, temp = point
    ports = characterise.subckt_ports(netlist, CELL)
    deck, names = latency_deck(netlist, ports, process, vdd, temp, pdk_root)
    values = run_own(Path(work) / "latency" / point_folder(point), deck, pdk_root, "latency")
    expected = {f"{kind}_{name}" for kind in ("forward", "return") for name in names}
    if set(values) != expected:
        raise SizingError(f"latency at {point_folder(point)}: figures differ from the codes run")
    if any(value <= 0 for value in values.values()):
        raise SizingError(f"latency at {point_folder(point)}: an edge came before its cause")
    return worst(values, "forward"), worst(values, "return")


def worst(values, kind):
    """The greatest figure of one kind, with the case that gave it."""
    picked = [(value, key) for key, value in values.items() if key.startswith(f"{kind}_")]
    if not picked:
        raise SizingError(f"no {kind} figure")
    value, key = max(picked)
    return value, key[len(kind) + 1:]


def leakage(netlist, cell, work, pdk_root, point=("ss", 1.2, 125)):
    process, vdd, temp = point
    ports = characterise.subckt_ports(netlist, CELL)
    states = hold_states(cell)
    deck = leakage_deck(netlist, ports, states, process, vdd, temp, pdk_root)
    values = run_own(Path(work) / "leakage", deck, pdk_root, "leakage")
    if set(values) != {state.label for state in states}:
        raise SizingError("leakage: figures differ from the hold states")
    value, label = max((value, label) for label, value in values.items())
    return value, label


# the keeper bench in own runs, as signoff runs it

def point_folder(point):
    process, vdd, temp = point
    return f"{process}_{temp:g}C_{vdd:g}V"


def keeper_deck(netlist, point, pdk_root, text):
    """The bench with the models, temperature, supply and netlist that signoff would give it."""
    process, vdd, temp = point
    lines = text.splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SizingError("the keeper bench does not end in .end")
    header = [
        lines[0],
        f'.lib "{Path(pdk_root) / KIT / characterise.CORNER_LIBRARY}" mos_{process}',
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
    ]
    return "\n".join(header + lines[1:]) + "\n"


def keeper_run(netlist, point, folder, pdk_root, text=None):
    """Log of the keeper bench at one point; an ngspice error or a stop fails."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist at {netlist}")
    text = (ROOT / DECK).read_text() if text is None else text

    # the bench connects the cell by the port order of the schematic
    ports = characterise.subckt_ports(netlist, CELL)
    if ports != characterise.subckt_ports(ROOT / SCHEMATIC, CELL):
        raise SizingError(f"{netlist.name}: ports of {CELL} are not in the order of the schematic")

    folder = run_folder(folder, keeper_deck(netlist, point, pdk_root, text), pdk_root)
    log = characterise.run_ngspice(folder, "deck.sp", pdk_root, "keeper_or2", KEEPER_LIMIT_S)
    problems = [line.strip() for line in log.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
                or "singular matrix" in line.lower() or "no convergence" in line.lower()]
    if problems:
        raise SizingError(f"keeper_or2 at {point_folder(point)}: " + " | ".join(problems[:3]))
    return log


def keeper(netlist, points, work, pdk_root, jobs=2):
    """The critical currents of every keeper state at each point."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = pool.map(lambda point: keeper_run(netlist, point, Path(work) / "keeper" /
                                                 point_folder(point), pdk_root), points)
        return {point: keeper_figures(log) for point, log in zip(points, logs)}


FIGURE = re.compile(r"^(icrit_\w+_na|icrit_na) = (\S+)$")


def keeper_figures(log):
    """The critical currents of one run; a run that printed no least figure fails."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match[1] in values:
                raise SizingError(f"keeper_or2: {match[1]} given twice")
            values[match[1]] = float(match[2])
    if "icrit_na" not in values:
        raise SizingError("keeper_or2: the bench printed no icrit_na")
    least = values.pop("icrit_na")
    if not values or least != min(values.values()):
        raise SizingError("keeper_or2: icrit_na is not the least of the states")
    state = min(values, key=values.get)
    return least, state[len("icrit_"):-len("_na")], values


# every state in a cell of its own

def grouping_check(point, work, pdk_root, root=ROOT):
    """Critical current of every hold state against that of its group's representative."""
    cell = characterise.read_cell(CELL, root)
    groups = keeper_groups(cell, read_devices(Path(root) / SCHEMATIC))
    singles = [(state, path, [state]) for _, path, members in groups for state in members]
    log = keeper_run(Path(root) / SCHEMATIC, point, Path(work) / "states" / point_folder(point),
                     pdk_root, write_deck(singles))
    _, _, values = keeper_figures(log)
    rows = []
    for state, _, members in groups:
        chosen = values[f"icrit_{state.label}_na"]
        others = [values[f"icrit_{member.label}_na"] for member in members]
        rows.append((min(others) / chosen - 1, state.label, len(members)))
    return rows


# stack current for the hand check

HAND_STATE = "t0_atbn_v11_r1"
HAND_POINT = ("ss", 0.6, -40)
HAND_DEVICES = ("XPT5", "XPT7", "XPT8", "XPT10", "XPT11")


def stack_deck(schematic, point, pdk_root):
    """The hold-0 devices of the weakest true-rail state alone, with S forced 10 % below VDD
    and every gate at VSS as in that state (Q_T, A_F, B_T and B_F low)."""
    process, vdd, temp = point
    chosen = {}
    for raw in Path(schematic).read_text().splitlines():
        words = raw.split()
        if words and words[0] in HAND_DEVICES:
            chosen[words[0]] = words
    missing = [name for name in HAND_DEVICES if name not in chosen]
    if missing:
        raise SizingError(f"{Path(schematic).name}: no device {', '.join(missing)}")
    nets = {"VDD": "vdd", "S_T": "s", "Q_T": "0", "A_F": "0", "B_T": "0", "B_F": "0"}
    lines = deck_header(schematic, process, vdd, temp, pdk_root, "ASVHB_OR2 hold-0 stack alone")[:5]
    lines = [line for line in lines if not line.startswith(".include")]
    lines += ["VDD vdd 0 {vdd}", "VS vdd s {0.1*vdd}"]
    for name in HAND_DEVICES:
        words = chosen[name]
        lines.append(" ".join([words[0]] + [nets.get(net, net) for net in words[1:5]] + words[5:]))
    lines += [".control", "set num_threads=1", "op", 'echo "result stack $&i(vs)"',
              'echo "result done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stack_current(schematic, work, pdk_root, point=HAND_POINT):
    values = run_own(Path(work) / "stack", stack_deck(schematic, point, pdk_root), pdk_root, "stack")
    if set(values) != {"stack"}:
        raise SizingError("stack: no current")
    return abs(values["stack"])


# the table

def report(netlist, work=DEFAULT_WORK, root=ROOT, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    netlist = Path(root) / netlist
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist at {netlist}")
    cell = characterise.read_cell(CELL, root)
    work = Path(root) / work
    critical = keeper(netlist, POINTS, work, pdk_root)
    rows = ["| point | least critical current | weakest state | forward latency | slowest code "
            "| return latency | slowest code |", "|---|---|---|---|---|---|---|"]
    for point in POINTS:
        least, state, _ = critical[point]
        (forward, forward_case), (back, back_case) = latency(netlist, point, work, pdk_root)
        rows.append(f"| {point[0]} {point[2]:g} C {point[1]:g} V | {least:.1f} nA | {state} "
                    f"| {forward * 1e9:.3f} ns | {forward_case} | {back * 1e9:.3f} ns | {back_case} |")
    leak, label = leakage(netlist, cell, work, pdk_root)
    rows += ["", f"worst off-state leakage into a storage node at ss 125 C 1.2 V: {leak * 1e9:.3f} nA ({label})"]
    if Path(netlist).resolve() == (Path(root) / SCHEMATIC).resolve():
        stack = stack_current(netlist, work, pdk_root)
        bench = critical[HAND_POINT][2][f"icrit_{HAND_STATE}_na"]
        rows.append(f"hold-0 stack of {HAND_STATE} alone at {point_folder(HAND_POINT)} with S at 0.9 VDD: "
                    f"{stack * 1e9:.2f} nA, bench {bench:.2f} nA")
    least = min(value[0] for value in critical.values())
    rows.append(f"least critical current of all points: {least:.1f} nA, limit {LIMIT_NA} nA")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="keeper strength, leakage and latency of ASVHB_OR2")
    parser.add_argument("action", choices=("table", "deck", "states"),
                        help="deck rewrites the keeper bench, states runs every hold state at ss 125 C 0.6 V")
    parser.add_argument("--extracted", action="store_true",
                        help="use the extracted netlist instead of the schematic")
    parser.add_argument("--work", default=DEFAULT_WORK)
    args = parser.parse_args(argv)
    try:
        if args.action == "deck":
            (ROOT / DECK).write_text(bench_text())
            return 0
        if args.action == "states":
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise SizingError("PDK_ROOT is not set")
            rows = grouping_check(("ss", 0.6, 125), ROOT / args.work, pdk_root)
            for gap, label, count in sorted(rows):
                print(f"{label:16s} {count:3d} states, least member {gap * 100:+.4f} % from it")
            return 0
        netlist = characterise.DEFAULT_NETLIST.format(cell=CELL) if args.extracted else SCHEMATIC
        text = report(netlist, args.work)
    except (SizingError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"asvhb_sizing: {error}", file=sys.stderr)
        return 1
    stamp = datetime.date.today().isoformat()
    heading = f"{CELL} on the {'extracted netlist' if args.extracted else 'schematic'}, {stamp}\n\n"
    (ROOT / args.work).mkdir(parents=True, exist_ok=True)
    (ROOT / args.work / "table.md").write_text(heading + text)
    print(heading + text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

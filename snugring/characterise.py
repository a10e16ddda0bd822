import argparse
import functools
import itertools
import math
import operator
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from snugring import lef, liberty, template

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "snugring/characterise.py"
KIT = "ihp-sg13g2"
CORNER_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
DEFAULT_NETLIST = "build/extracted/{cell}.spice"
DEFAULT_WORK = "build/characterise"
DEFAULT_OUT = "build/lib"
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    voltage: float
    temperature: float

    @property
    def library(self):
        volts = f"{self.voltage:.2f}".replace(".", "p")
        return f"snugring_{self.name}_{volts}V_{self.temperature:g}C"


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25),
    "ss": Corner("ss", "mos_ss", 1.08, 125),
}

# Input slew (ns, 30 % to 70 % of the swing) and output load (pF) over the kit's range. The
# points are closest between 0.12 and 0.24 ns and 0.025 and 0.07 pF, where the nets of a block
# lie. Bilinear interpolation cuts across the bend of the output slew from following the input
# to following the load, and only close points keep it within 2 % there. The Verilog delays are
# read at 0.24 ns and 0.05 pF and the kit studies at 0.12 ns and 0.013 pF, so these stay on the grid.
SLEWS = (0.01, 0.02, 0.04, 0.07, 0.12, 0.17, 0.24, 0.5, 1.2, 2.5)
LOADS = (0.001, 0.0025, 0.006, 0.013, 0.025, 0.04, 0.05, 0.07, 0.15, 0.3)

DELAY_SHARE = 0.5
SLEW_LOW = 0.3
SLEW_HIGH = 0.7

# Time allowed for an output to settle after its input ramp ends. With 1 ns at the base, LACK of
# ASVHB_OR2 at ss was still 1 % short of its rail after a 0.01 ns fall of RST_N into 0.05 pF.
START_NS = 0.1
SETTLE_BASE_NS = 1.5
SETTLE_NS_PER_PF = 40.0

# The largest time step is a tenth of the faster of the input ramp and the
# output edge of a unit drive. ngspice's own step control lets a fast edge
# through in one or two steps, which puts a 10 ps slew 10 % off.
STEPS_PER_EDGE = 10
EDGE_BASE_PS = 5.0
EDGE_PS_PER_PF = 2000.0
MAX_STEP_PS = 10.0
MIN_STEP_PS = 0.5

# Screening runs take three times the step. On ASVHB_OR2 this moved no delay by more than
# 0.23 % and chose the same side states as the finer step.
SCREEN_STEP_FACTOR = 3

# an output counts as settled within this share of the swing from its rail
SETTLED_SHARE = 0.01

# Shorter indices that a cell may give some of its input pins in its metadata. Each is drawn
# from the points of SLEWS and LOADS and holds 0.24 ns and 0.05 pF, where the Verilog delays
# are read. A wide stage run over the whole index for every pin takes several times the
# CPU time that its characterisation is allowed. Each index starts below that point, so that
# a slow-corner table reaches below the typical delay of the Verilog view.
INDICES = {
    "data": ((0.01, 0.12, 0.24, 0.5), (0.001, 0.013, 0.025, 0.05)),
    "control": ((0.01, 0.24), (0.001, 0.05)),
}

# A cell with more stable states than this gives its leakage by the levels of its outputs, and
# each group is measured in at most LEAKAGE_SAMPLE of its states, spread evenly over the group.
# ASVHB_OR2 has 301 stable states, whose operating points took a fifth of its characterisation.
LEAKAGE_STATES = 16
LEAKAGE_SAMPLE = 16

# Recovery and removal of a clear pin are bisected over the offset of the related pin's storing
# edge after the pin's release (ns), to a bracket of 1 ns / 2**8 = 3.9 ps, and the written values
# lie RELEASE_GUARD_PS outside it. With a step of 20 ps the bracket of one side state of
# ASVHB_OR2 at tt was the same to 1 ps as with 5 ps, at half the CPU time of 10 ps. With 50 ps
# two of eight brackets moved by 3.9 ps.
RELEASE_BRACKET_NS = (0.0, 1.0)
RELEASE_STEPS = 8
RELEASE_STEP_PS = 20
RELEASE_GUARD_PS = 10

# The slowest deck, C2_X1 at ss, took 260 s of wall time in make characterise with
# two jobs on 2026-12-20, and INV_X1 took 18 s. A run still going after 3600 s has hung.
NGSPICE_LIMIT_S = 3600


# cell metadata

@dataclass
class CellInfo:
    name: str
    sites: int
    inputs: list
    outputs: list
    functions: dict
    role: str = ""
    states: dict = field(default_factory=dict)
    legal: str = "1"
    storage: list = field(default_factory=list)
    index: dict = field(default_factory=dict)
    # {clear pin: (related pin, edge of the related pin that stores)} for recovery and removal
    recovery: dict = field(default_factory=dict)

    @property
    def area(self):
        return round(template.cell_width(self.sites) * template.ROW_HEIGHT, 4)


def _pin_name(text):
    return text not in SUPPLIES and re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", text)


def read_cell(name, root=ROOT):
    path = Path(root) / "cells" / name / "cell.toml"
    if not path.is_file():
        raise FileNotFoundError(f"no cell metadata at {path}")
    try:
        data = lef.read_metadata(path)
    except lef.LefError as error:
        raise ValueError(str(error)) from None
    functions = data.get("function", {})
    missing = [pin for pin in data["outputs"] if pin not in functions]
    if missing:
        raise ValueError(f"{path}: no function for {', '.join(missing)}")
    extra = [pin for pin in functions if pin not in data["outputs"]]
    if extra:
        raise ValueError(f"{path}: function for a pin that is no output: {', '.join(extra)}")
    for pin in data["inputs"] + data["outputs"]:
        if not _pin_name(pin):
            raise ValueError(f"{path}: bad pin name {pin!r}")

    # the next-state function of each storage node, in terms of the inputs and the nodes
    states = data.get("state", {})
    if not isinstance(states, dict) or not all(isinstance(text, str) for text in states.values()):
        raise ValueError(f"{path}: [state] must give each node a next-state function")
    for node in states:
        if not _pin_name(node) or node in data["inputs"] + data["outputs"]:
            raise ValueError(f"{path}: bad state node name {node!r}")

    # input combinations that the environment may apply, as signoff's legal key
    legal = data.get("legal", "1")
    if not isinstance(legal, str):
        raise ValueError(f"{path}: legal must be a function of the inputs")

    names = data["inputs"] + list(states)
    for text in list(functions.values()) + list(states.values()) + [legal]:
        try:
            for levels in itertools.product((0, 1), repeat=len(names)):
                evaluate(text, dict(zip(names, levels)))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    if any(node in _tokens(legal) for node in states):
        raise ValueError(f"{path}: legal may name only inputs")

    # the storage nodes of the netlist, each the complement of the state node in its place
    storage = data.get("storage", [])
    if not isinstance(storage, list) or not all(isinstance(node, str) and _pin_name(node) for node in storage):
        raise ValueError(f"{path}: storage must be a list of node names")
    if storage and len(storage) != len(states):
        raise ValueError(f"{path}: {len(storage)} storage nodes for {len(states)} state nodes")

    index = data.get("index", {})
    if not isinstance(index, dict):
        raise ValueError(f"{path}: index must give input pins the name of a shorter index")
    for pin, kind in index.items():
        if pin not in data["inputs"] or kind not in INDICES:
            raise ValueError(f"{path}: index {pin} = {kind!r} needs an input pin and one of "
                             f"{', '.join(INDICES)}")
    recovery = {}
    given = data.get("recovery", {})
    if not isinstance(given, dict):
        raise ValueError(f"{path}: recovery must give each clear pin its related pin and edge")
    for pin, entry in given.items():
        related = entry.get("related") if isinstance(entry, dict) else None
        edge = entry.get("edge") if isinstance(entry, dict) else None
        if (pin not in data["inputs"] or related not in data["inputs"] or related == pin
                or edge not in ("rise", "fall") or set(entry) != {"related", "edge"}):
            raise ValueError(f"{path}: recovery {pin} needs an input pin, another input as related "
                             "and an edge of rise or fall")
        recovery[pin] = (related, edge)
    info = CellInfo(name, data["sites"], data["inputs"], data["outputs"], dict(functions),
                    data.get("role") or "", dict(states), legal, list(storage), dict(index), recovery)
    if not any(allowed(info, vector) for vector in input_vectors(info)):
        raise ValueError(f"{path}: no input vector meets legal = {legal!r}")
    return info


# boolean functions in Liberty syntax: ! & | ^, parentheses, 0 and 1

def _tokens(text):
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S", text)
    for token in tokens:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]", token):
            raise ValueError(f"function {text!r}: unexpected {token!r}")
    return tokens


def evaluate(text, values):
    """Value (0 or 1) of a Liberty function for the given pin values."""
    code, names = _compiled(text)
    for name in names:
        if name not in values:
            raise ValueError(f"function {text!r}: unknown pin {name!r}")
    return eval(code, {}, {f"p_{name}": int(values[name]) for name in names}) & 1


@functools.lru_cache(maxsize=None)
def _compiled(text):
    """A function checked once and turned into Python bitwise operations, which keep
    Liberty's order of ! & ^ | and give the value in the lowest bit."""
    tokens = _tokens(text)
    names = tuple(sorted({token for token in tokens if re.fullmatch(r"[A-Za-z_]\w*", token)}))
    _parse(text, dict.fromkeys(names, 0))
    python = " ".join("~" if token == "!" else f"p_{token}" if token in names else token for token in tokens)
    return compile(python, "<function>", "eval"), names


def _parse(text, values):
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            raise ValueError(f"function {text!r} ends early")
        position += 1
        return token

    def binary(symbol, combine, operand):
        value = operand()
        while peek() == symbol:
            take()
            value = combine(value, operand())
        return value

    def unary():
        token = take()
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            if take() != ")":
                raise ValueError(f"function {text!r}: unbalanced parentheses")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in values:
            return int(values[token])
        raise ValueError(f"function {text!r}: unknown pin {token!r}")

    def conjunction():
        return binary("&", operator.and_, unary)

    def exclusive():
        return binary("^", operator.xor, conjunction)

    def either():
        return binary("|", operator.or_, exclusive)

    value = either()
    if peek() is not None:
        raise ValueError(f"function {text!r}: unexpected {peek()!r}")
    return value


# states and arcs

def pin_index(cell, pin):
    """The slews and loads of the tables of arcs from one input pin."""
    kind = cell.index.get(pin)
    if kind is None:
        return tuple(SLEWS), tuple(LOADS)
    slews, loads = INDICES[kind]
    outside = [value for value in slews if value not in SLEWS] + [value for value in loads if value not in LOADS]
    if outside:
        raise ValueError(f"{cell.name}: the {kind} index of {pin} has points {outside} off the grid")
    return tuple(slews), tuple(loads)


def input_vectors(cell):
    return [dict(zip(cell.inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def allowed(cell, vector):
    return evaluate(cell.legal, vector) == 1


def when(vector):
    return "&".join(pin if level else f"!{pin}" for pin, level in vector.items())


def next_state(cell, vector, state):
    values = {**vector, **state}
    return {node: evaluate(text, values) for node, text in cell.states.items()}


def settle(cell, vector, state):
    """The state that the cell comes to rest in once its inputs are at vector."""
    for _ in range(len(cell.states) + 1):
        following = next_state(cell, vector, state)
        if following == state:
            return state
        state = following
    raise ValueError(f"{cell.name}: no steady state at {when(vector)}")


def _frozen(pair):
    vector, state = pair
    return tuple(vector.items()), tuple(state.items())


def _power_up(cell, vector):
    """The state that vector sets whatever the nodes held, or None where some node keeps its level."""
    found = {_frozen((vector, settle(cell, vector, dict(zip(cell.states, levels)))))
             for levels in itertools.product((0, 1), repeat=len(cell.states))}
    return dict(found.pop()[1]) if len(found) == 1 else None


def stable_states(cell):
    """Every (input vector, state) that the cell holds and that legal input changes reach from
    power-up, one pin at a time; a combinational cell has one per legal vector."""
    key = (cell.name, tuple(cell.inputs), tuple(cell.states.items()), cell.legal)
    if key not in _STABLE:
        _STABLE[key] = _stable_states(cell)
    return [(dict(vector), dict(state)) for vector, state in _STABLE[key]]


_STABLE = {}


def _stable_states(cell):
    reached = {}
    queue = []
    for vector in input_vectors(cell):
        state = _power_up(cell, vector) if allowed(cell, vector) else None
        if state is not None and _frozen((vector, state)) not in reached:
            reached[_frozen((vector, state))] = (vector, state)
            queue.append((vector, state))
    while queue:
        vector, state = queue.pop(0)
        for pin in cell.inputs:
            moved = {**vector, pin: 1 - vector[pin]}
            if not allowed(cell, moved):
                continue
            following = (moved, settle(cell, moved, state))
            if _frozen(following) not in reached:
                reached[_frozen(following)] = following
                queue.append(following)
    found = []
    for vector in input_vectors(cell):
        for levels in itertools.product((0, 1), repeat=len(cell.states)):
            pair = (vector, dict(zip(cell.states, levels)))
            if _frozen(pair) in reached:
                found.append(pair)
    return found


def output_levels(cell, vector, state):
    return {pin: evaluate(cell.functions[pin], {**vector, **state}) for pin in cell.outputs}


def conditions(cell):
    """The Liberty condition of every stable state. A held state is told apart by its outputs."""
    found = []
    for vector, state in stable_states(cell):
        if cell.states:
            text = "&".join(filter(None, (when(vector), when(output_levels(cell, vector, state)))))
        else:
            text = when(vector)
        found.append(text)
    if len(set(found)) != len(found):
        raise ValueError(f"{cell.name}: two held states have the same inputs and outputs")
    return found


def leakage_groups(cell):
    """The leakage conditions as [(when, indices of the stable states it covers)]. A cell with
    more than LEAKAGE_STATES stable states is grouped by the levels of its outputs."""
    texts = conditions(cell)
    if len(texts) <= LEAKAGE_STATES:
        return [(text, [index]) for index, text in enumerate(texts)]
    groups = {}
    for index, (vector, state) in enumerate(stable_states(cell)):
        groups.setdefault(when(output_levels(cell, vector, state)), []).append(index)
    return list(groups.items())


def leakage_states(cell):
    """The indices of the stable states whose leakage is measured, in increasing order."""
    measured = []
    for _, indices in leakage_groups(cell):
        count = min(len(indices), LEAKAGE_SAMPLE)
        measured += [indices[(k * len(indices)) // count] for k in range(count)]
    return sorted(measured)


def statetable(cell):
    """The rows of a Liberty statetable as (input levels, next level of each node): L, H or N."""
    rows = []
    for vector in input_vectors(cell):
        following = []
        for node in cell.states:
            pairs = []
            for levels in itertools.product((0, 1), repeat=len(cell.states)):
                state = dict(zip(cell.states, levels))
                pairs.append((state[node], next_state(cell, vector, state)[node]))
            if len({after for _, after in pairs}) == 1:
                following.append("H" if pairs[0][1] else "L")
            elif all(before == after for before, after in pairs):
                following.append("N")
            else:
                raise ValueError(f"{cell.name}: the next {node} at {when(vector)} is neither "
                                 "a constant nor its present value")
        rows.append((["H" if level else "L" for level in vector.values()], following))
    return liberty.Statetable(list(cell.inputs), list(cell.states), rows)


@dataclass
class Arc:
    output: str
    input: str
    sense: str
    # for a rising and a falling output: the other inputs and the state before the edge;
    # an arc that moves its output one way only has no side state for the other edge
    side_states: dict


@dataclass
class Side:
    """A stable state from which one input edge moves some outputs, as {output: edge}."""
    vector: dict
    state: dict
    moves: dict


def input_sides(cell):
    """{(input, 'rise'|'fall'): [Side]} for every input edge that moves an output."""
    found = {}
    for pin in cell.inputs:
        for into in ("rise", "fall"):
            for vector, state in stable_states(cell):
                if vector[pin] != (0 if into == "rise" else 1):
                    continue
                moved = {**vector, pin: 1 - vector[pin]}
                if not allowed(cell, moved):
                    continue
                before = output_levels(cell, vector, state)
                after = output_levels(cell, moved, settle(cell, moved, state))
                moves = {output: "rise" if after[output] else "fall"
                         for output in cell.outputs if before[output] != after[output]}
                if moves:
                    found.setdefault((pin, into), []).append(Side(vector, state, moves))
    return found


def find_arcs(cell):
    sides = input_sides(cell)
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            edges, senses = {"rise": [], "fall": []}, set()
            for into in ("rise", "fall"):
                for side in sides.get((pin, into), []):
                    if output in side.moves:
                        edge = side.moves[output]
                        rest = {other: level for other, level in side.vector.items() if other != pin}
                        edges[edge].append({**rest, **side.state})
                        senses.add("positive_unate" if edge == into else "negative_unate")
            if len(senses) > 1:
                raise ValueError(f"{cell.name}: {pin} to {output} is not unate; "
                                 "split arcs with when are not supported")
            if senses:
                arcs.append(Arc(output, pin, senses.pop(), edges))
    return arcs


def release_sides(cell, pin, related, edge):
    """The stable states from which releasing the clear pin before or after the storing edge of
    the related pin leaves different outputs, as Side(vector, state, moves), where moves are the
    outputs that an early release changes. The pin must move the same way from each of them."""
    before = 1 if edge == "fall" else 0
    sides = []
    for vector, state in stable_states(cell):
        if vector[related] != before:
            continue
        released = {**vector, pin: 1 - vector[pin]}
        stored = {**vector, related: 1 - before}
        both = {**released, related: 1 - before}
        if not all(allowed(cell, moved) for moved in (released, stored, both)):
            continue
        early = output_levels(cell, both, settle(cell, both, settle(cell, released, state)))
        late = output_levels(cell, both, settle(cell, both, settle(cell, stored, state)))
        moves = {output: "rise" if early[output] else "fall"
                 for output in cell.outputs if early[output] != late[output]}
        if moves:
            sides.append(Side(vector, state, moves))
    if len({side.vector[pin] for side in sides}) > 1:
        raise ValueError(f"{cell.name}: {pin} clears on both levels against {related}")
    return sides


# netlist

def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"{path}: no subcircuit {name}")


# decks

@dataclass
class Run:
    """One transient: an input edge from the operating point of one side state, at one grid point."""
    key: str
    input: str
    into: str
    side_index: int
    side: Side
    slew: float
    load: float
    slew_index: int
    load_index: int
    screen: bool = False

    @property
    def ramp(self):
        return self.slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)

    @property
    def settle(self):
        return (SETTLE_BASE_NS + SETTLE_NS_PER_PF * self.load) * 1e-9

    @property
    def begin(self):
        return START_NS * 1e-9

    @property
    def stop(self):
        return self.begin + self.ramp + self.settle

    @property
    def max_step(self):
        edge = (EDGE_BASE_PS + EDGE_PS_PER_PF * self.load) * 1e-12
        step = min(self.ramp, edge) / STEPS_PER_EDGE
        step = max(MIN_STEP_PS * 1e-12, min(MAX_STEP_PS * 1e-12, step))
        return step * SCREEN_STEP_FACTOR if self.screen else step

    @property
    def after(self):
        """The inputs and the state that the edge leaves."""
        vector = self.side.vector
        moved = {**vector, self.input: 1 - vector[self.input]}
        return moved, self.side.state


@dataclass
class Deck:
    cell: CellInfo
    corner: Corner
    part: str
    netlist: Path
    arcs: list
    leakage: bool
    runs: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.cell.name}.{self.corner.name}.{self.part}"


@dataclass
class Release:
    """A bisection of the time from the clear pin's release to the related pin's storing edge,
    from one side state at one pair of slews. A release earlier than the offset moves the outputs."""
    key: str
    side_index: int
    side: Side
    related_slew: float
    slew: float
    load: float
    related_index: int
    slew_index: int

    def ramp(self, slew):
        return slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)

    @property
    def edge_time(self):
        """The middle of the related edge, late enough for the earliest release of the bracket."""
        return START_NS * 1e-9 + self.ramp(self.slew) / 2 + RELEASE_BRACKET_NS[1] * 1e-9

    @property
    def stop(self):
        latest = self.edge_time - RELEASE_BRACKET_NS[0] * 1e-9 + self.ramp(self.slew) / 2
        return max(latest, self.edge_time + self.ramp(self.related_slew) / 2) + \
            (SETTLE_BASE_NS + SETTLE_NS_PER_PF * self.load) * 1e-9


@dataclass
class ReleaseDeck:
    cell: CellInfo
    corner: Corner
    pin: str
    related: str
    edge: str
    netlist: Path
    releases: list
    screen: bool = False

    @property
    def name(self):
        return f"{self.cell.name}.{self.corner.name}.{self.pin}.release{'.screen' if self.screen else ''}"


def release_decks(cell, corner, netlist, choice=None, screen=False):
    """One deck per clear pin. A screen runs every side state at the screen point of the pin's
    index; otherwise every pair of slews of the related pin and the pin is run from the side
    states that choice names, or from all of them."""
    decks = []
    for pin, (related, edge) in cell.recovery.items():
        sides = release_sides(cell, pin, related, edge)
        if not sides:
            raise ValueError(f"{cell.name}: no side state in which the release of {pin} races "
                             f"the {'falling' if edge == 'fall' else 'rising'} {related}")
        slews, loads = pin_index(cell, pin)
        related_slews = pin_index(cell, related)[0]
        if screen:
            i, j = screen_point(related_slews, slews)
            points = [(i, j)]
            taken = range(len(sides))
        else:
            points = [(i, j) for i in range(len(related_slews)) for j in range(len(slews))]
            taken = range(len(sides)) if choice is None else choice.get(pin, range(len(sides)))
        releases = []
        for index in taken:
            for i, j in points:
                releases.append(Release(f"b{len(releases)}", index, sides[index], related_slews[i],
                                        slews[j], loads[0], i, j))
        decks.append(ReleaseDeck(cell, corner, pin, related, edge, netlist, releases, screen))
    return decks


def screen_point(slews, loads):
    """The grid point at which the side states of an input edge are compared."""
    return len(slews) // 2, len(loads) // 2


def _input_decks(cell, corner, netlist, choice, screen):
    arcs = find_arcs(cell)
    decks = []
    sides = input_sides(cell)
    for pin in cell.inputs:
        mine = [arc for arc in arcs if arc.input == pin]
        slews, loads = pin_index(cell, pin)
        if screen:
            points = [screen_point(slews, loads)]
        else:
            points = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
        runs = []
        for into in ("rise", "fall"):
            found = sides.get((pin, into), [])
            if screen and len(found) < 2:
                continue
            taken = range(len(found)) if screen or choice is None else choice.get((pin, into), range(len(found)))
            for index in taken:
                for i, j in points:
                    runs.append(Run(f"r{len(runs)}", pin, into, index, found[index],
                                    slews[i], loads[j], i, j, screen))
        if runs:
            part = f"{pin}.screen" if screen else pin
            decks.append(Deck(cell, corner, part, netlist, mine, leakage=False, runs=runs))
    return decks


def plan_decks(cell, corner, netlist, choice=None):
    """The leakage deck and one deck per input pin that moves an output, over the whole grid.
    choice keeps, for each input edge, only the side states it names by index."""
    decks = [Deck(cell, corner, "leakage", netlist, [], leakage=True)]
    return decks + _input_decks(cell, corner, netlist, choice, screen=False)


def screen_decks(cell, corner, netlist):
    """Decks that run every side state of each input edge with more than one, at one grid point."""
    return _input_decks(cell, corner, netlist, None, screen=True)


def choose_sides(results):
    """{(input, edge): [indices]}, the slowest side state of each output that the edge moves,
    from parsed screening runs."""
    delays = {}
    for deck, values in results:
        for run in deck.runs:
            for output in run.side.moves:
                name = f"{run.key}o{deck.cell.outputs.index(output)}delay"
                delays.setdefault((run.input, run.into, output), []).append(
                    (_value(values, name, deck), run.side_index))
    choice = {}
    for (pin, into, _), found in sorted(delays.items()):
        slowest_index = found[0][1]
        longest = found[0][0]
        for delay, index in found[1:]:
            if delay > longest:
                slowest_index, longest = index, delay
        taken = choice.setdefault((pin, into), [])
        if slowest_index not in taken:
            taken.append(slowest_index)
    return {key: sorted(value) for key, value in choice.items()}


def _number(value):
    return f"{value:.6g}"


def _deck_head(cell, corner, netlist, pdk_root, part):
    """The title, models, cell and supplies of a deck."""
    ports = subckt_ports(netlist, cell.name)
    known = set(cell.inputs) | set(cell.outputs) | set(SUPPLIES)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise ValueError(f"{netlist}: ports {unknown} are not in the cell metadata")
    absent = [pin for pin in sorted(known) if pin not in ports]
    if absent:
        raise ValueError(f"{netlist}: no port for {', '.join(absent)}")
    return [
        f"* generated by {GENERATOR}: {cell.name} {part} at {corner.name}",
        f'.lib "{Path(pdk_root) / KIT / CORNER_LIBRARY}" {corner.section}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temperature:g}",
        f"Xdut {' '.join(ports)} {cell.name}",
        f"Vvdd VDD 0 {corner.voltage:g}",
        "Vvss VSS 0 0",
    ]


def write_deck(deck, pdk_root):
    cell, corner = deck.cell, deck.corner
    vdd = corner.voltage
    lines = _deck_head(cell, corner, deck.netlist, pdk_root, deck.part)
    lines.append(f".param vdd={vdd:g} ramp=1e-11 load=1e-15 t1=1e-10")
    for pin in cell.inputs:
        lines.append(f".param dc_{pin}=0 v1_{pin}=0")
    for pin in cell.inputs:
        lines.append(f"Vin_{pin} {pin} 0 dc {{dc_{pin}}} "
                     f"pwl(0 {{dc_{pin}}} {{t1}} {{dc_{pin}}} {{t1+ramp}} {{v1_{pin}}})")
    if deck.runs:
        lines += [f"Cload_{pin} {pin} 0 {{load}}" for pin in cell.outputs]

    # A held state has two operating points. The outputs and the storage nodes are steered to
    # the wanted one together, because a nodeset on the outputs alone let ASVHB_OR2 settle at
    # the other point. A transient starts from the same levels.
    if cell.states:
        nodes = _held_nodes(cell)
        lines.append(".param " + " ".join(f"ns_{name}=0" for name, _ in nodes))
        lines += [f".nodeset v({node})={{ns_{name}}}" for name, node in nodes]
        if deck.runs:
            lines += [f".ic v({node})={{ns_{name}}}" for name, node in nodes]

    lines += [".control", "set num_threads=1"]

    # leakage in the measured stable states
    measured = set(leakage_states(cell)) if deck.leakage else set()
    for index, (vector, state) in enumerate(stable_states(cell) if deck.leakage else []):
        if index not in measured:
            continue
        for pin, level in vector.items():
            lines.append(f"alterparam dc_{pin}={_number(level * vdd)}")
        lines += _nodeset_lines(cell, vector, state, vdd)
        lines += ["reset", "op", f'echo "result leak{index}_supply $&i(vvdd)"']
        lines += [f'echo "result leak{index}_{pin} $&i(vin_{pin})"' for pin in cell.inputs]
        if cell.states:
            lines += [f'echo "result leak{index}_out{k} $&v({pin})"' for k, pin in enumerate(cell.outputs)]
        lines.append("destroy all")

    # timing, energy and input charge of every input edge
    for run in deck.runs:
        lines += _run_lines(run, cell, vdd)

    lines += ['echo "result done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_release_deck(deck, pdk_root):
    """A deck that bisects, from each side state, the offset of the related pin's storing edge
    after the clear pin's release at which the outputs just move. Each step counts as moved when
    any output of the side's moves passes the middle of the swing, which is also where a glitch
    that falls back would count."""
    cell, corner = deck.cell, deck.corner
    vdd = corner.voltage
    lines = _deck_head(cell, corner, deck.netlist, pdk_root, f"{deck.pin} release")
    lines.append(".param load=1e-15")
    for pin in cell.inputs:
        lines.append(f".param dc_{pin}=0 v1_{pin}=0 t1_{pin}=1e-10 ramp_{pin}=1e-11")
        lines.append(f"Vin_{pin} {pin} 0 dc {{dc_{pin}}} "
                     f"pwl(0 {{dc_{pin}}} {{t1_{pin}}} {{dc_{pin}}} {{t1_{pin}+ramp_{pin}}} {{v1_{pin}}})")
    lines += [f"Cload_{pin} {pin} 0 {{load}}" for pin in cell.outputs]
    if cell.states:
        nodes = _held_nodes(cell)
        lines.append(".param " + " ".join(f"ns_{name}=0" for name, _ in nodes))
        lines += [f".nodeset v({node})={{ns_{name}}}" for name, node in nodes]
    lines += [".control", "set num_threads=1"]

    middle = _number(DELAY_SHARE * vdd)
    low, high = RELEASE_BRACKET_NS
    step = _number(RELEASE_STEP_PS * 1e-12)
    for release in deck.releases:
        side = release.side
        pin_ramp, related_ramp = release.ramp(release.slew), release.ramp(release.related_slew)
        edge_time = release.edge_time
        lines += [f"alterparam load={_number(release.load * 1e-12)}",
                  f"alterparam ramp_{deck.pin}={_number(pin_ramp)}",
                  f"alterparam ramp_{deck.related}={_number(related_ramp)}",
                  f"alterparam t1_{deck.related}={_number(edge_time - related_ramp / 2)}"]
        for pin in cell.inputs:
            level = side.vector[pin]
            after = 1 - level if pin in (deck.pin, deck.related) else level
            lines.append(f"alterparam dc_{pin}={_number(level * vdd)}")
            lines.append(f"alterparam v1_{pin}={_number(after * vdd)}")
        lines += _nodeset_lines(cell, side.vector, side.state, vdd)

        moved = []
        for k, (output, way) in enumerate(side.moves.items()):
            moved.append(f"(peak{k} gt {middle})" if way == "rise" else f"(peak{k} lt {middle})")
        lines += [f"let low = {_number(low * 1e-9)}", f"let high = {_number(high * 1e-9)}",
                  "let seen_moved = 0", "let seen_stood = 0",
                  f"repeat {RELEASE_STEPS}",
                  "let offset = (low + high) / 2",
                  f"let begin = {_number(edge_time - pin_ramp / 2)} - offset",
                  f"alterparam t1_{deck.pin} = $&begin",
                  "reset",
                  f"tran {step} {_number(release.stop + RELEASE_STEP_PS * 1e-12)} 0 {step}"]
        begin, end = _number(START_NS * 1e-9), _number(release.stop)
        for k, (output, way) in enumerate(side.moves.items()):
            lines.append(f"meas tran peak{k} {'max' if way == 'rise' else 'min'} v({output}) "
                         f"from={begin} to={end}")
        lines += [f"let moved = {' or '.join(moved)}",
                  "if moved", "let high = offset", "let seen_moved = 1",
                  "else", "let low = offset", "let seen_stood = 1", "end",
                  "destroy all", "end"]
        lines += [f'echo "result {release.key}low $&low"', f'echo "result {release.key}high $&high"',
                  f'echo "result {release.key}moved $&seen_moved"',
                  f'echo "result {release.key}stood $&seen_stood"']
    lines += ['echo "result done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _held_nodes(cell):
    """(parameter name, node) of every output and storage node that a held state is steered by."""
    return [(pin, pin) for pin in cell.outputs] + [(f"s{k}", f"xdut.{node}") for k, node in enumerate(cell.storage)]


def _nodeset_lines(cell, vector, state, vdd):
    if not cell.states:
        return []
    levels = dict(output_levels(cell, vector, state))
    levels.update({f"s{k}": 1 - state[node] for k, node in enumerate(cell.states) if k < len(cell.storage)})
    return [f"alterparam ns_{name}={_number(levels[name] * vdd)}" for name, _ in _held_nodes(cell)]


def _run_lines(run, cell, vdd):
    lines = [f"alterparam ramp={_number(run.ramp)}",
             f"alterparam load={_number(run.load * 1e-12)}",
             f"alterparam t1={_number(run.begin)}"]
    moved, _ = run.after
    for pin in cell.inputs:
        lines.append(f"alterparam dc_{pin}={_number(run.side.vector[pin] * vdd)}")
        lines.append(f"alterparam v1_{pin}={_number(moved[pin] * vdd)}")
    lines += _nodeset_lines(cell, run.side.vector, run.side.state, vdd)
    step = _number(run.max_step)
    # the run goes one step past its window so that the window's end is inside the result
    lines += ["reset", f"tran {step} {_number(run.stop + run.max_step)} 0 {step}"]

    middle = DELAY_SHARE * vdd
    begin, end = _number(run.begin), _number(run.stop)
    into = run.into
    measures = {
        f"{run.key}supply": f"integ i(vvdd) from={begin} to={end}",
        f"{run.key}charge": f"integ i(vin_{run.input}) from={begin} to={end}",
    }
    for output, out in run.side.moves.items():
        name = f"{run.key}o{cell.outputs.index(output)}"
        first, last = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if out == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
        after = f"td={begin}"
        measures[name + "delay"] = (f"trig v({run.input}) val={_number(middle)} {after} {into}=1 "
                                    f"targ v({output}) val={_number(middle)} {after} {out}=1")
        measures[name + "slew"] = (f"trig v({output}) val={_number(first)} {after} {out}=1 "
                                   f"targ v({output}) val={_number(last)} {after} {out}=1")
        measures[name + "before"] = f"find v({output}) at={begin}"
        measures[name + "after"] = f"find v({output}) at={end}"
    for name, text in measures.items():
        lines.append(f"meas tran {name} {text}")
    lines += [f'echo "result {name} $&{name}"' for name in measures]
    lines.append("destroy all")
    return lines


# runs

def run_deck(deck, work, pdk_root):
    folder = Path(work) / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = Path(pdk_root) / KIT / SPICEINIT
    if not spiceinit.is_file():
        raise FileNotFoundError(f"no .spiceinit at {spiceinit}")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    writer = write_release_deck if isinstance(deck, ReleaseDeck) else write_deck
    (folder / "deck.sp").write_text(writer(deck, pdk_root))
    return parse_log(run_ngspice(folder, "deck.sp", pdk_root, deck.name), deck.name)


def run_ngspice(folder, deck_file, pdk_root, name, limit=None):
    """Runs one deck in batch mode in its folder and returns the text of ngspice.log."""
    limit = NGSPICE_LIMIT_S if limit is None else limit
    log_path = Path(folder) / "ngspice.log"

    # OpenMP would take every core by default, so each run is held to one thread
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        with log_path.open("w") as log:
            result = subprocess.run(["ngspice", "-b", deck_file], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=limit)
    except FileNotFoundError as error:
        raise RuntimeError("ngspice is not installed or not on PATH") from error
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: ngspice did not finish within {limit:g} s and was stopped, "
                           f"see {log_path}") from None
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    return log_path.read_text()


def parse_log(text, name="ngspice"):
    """The 'result NAME VALUE' lines of a run; any error, failed measure or gap fails."""
    problems = [line.strip() for line in text.splitlines()
                if re.match(r"\s*error", line, re.IGNORECASE) or "failed!" in line]
    if problems:
        raise RuntimeError(f"{name}: ngspice reported: " + " | ".join(problems[:5]))
    values = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = re.fullmatch(r"result (\w+) (\S+)", line.strip())
        if not match:
            raise RuntimeError(f"{name}: unreadable result line {line.strip()!r}")
        key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise RuntimeError(f"{name}: {key} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise RuntimeError(f"{name}: {key} is {value}")
        if key in values:
            raise RuntimeError(f"{name}: {key} given twice")
        values[key] = number
    if values.pop("done", None) != 1:
        raise RuntimeError(f"{name}: the run did not finish")
    return values


# results

@dataclass
class Edge:
    delay: float
    slew: float
    energy: float


def _value(values, name, deck):
    if name not in values:
        raise RuntimeError(f"{deck.name}: no result {name}")
    return values[name]


def leakage(deck, values):
    """Leakage power (W) in every stable state, in the order of stable_states, as
    (power from every source, power from VDD alone). A state that is not measured takes the
    mean of the measured states of its leakage group."""
    vdd = deck.corner.voltage
    measured = set(leakage_states(deck.cell))
    found = {}
    for index, (vector, state) in enumerate(stable_states(deck.cell)):
        if index not in measured:
            continue
        if deck.cell.states:
            levels = output_levels(deck.cell, vector, state)
            for k, (pin, level) in enumerate(levels.items()):
                volts = _value(values, f"leak{index}_out{k}", deck)
                if abs(volts - level * vdd) > SETTLED_SHARE * vdd:
                    raise RuntimeError(f"{deck.name}: {pin} is at {volts:.4g} V in state "
                                       f"{conditions(deck.cell)[index]}, not at {level * vdd:g} V")
        supply = -_value(values, f"leak{index}_supply", deck) * vdd
        total = supply - sum(_value(values, f"leak{index}_{pin}", deck) * level * vdd
                             for pin, level in vector.items())
        if supply < 0 or total < 0:
            raise RuntimeError(f"{deck.name}: a source takes power in state "
                               f"{conditions(deck.cell)[index] or 'static'}")
        found[index] = (total, supply)

    powers = {}
    for _, indices in leakage_groups(deck.cell):
        known = [found[index] for index in indices if index in found]
        mean = tuple(sum(values) / len(known) for values in zip(*known))
        for index in indices:
            powers[index] = found.get(index, mean)
    return [powers[index] for index in range(len(powers))]


def measure_edges(deck, values, powers):
    """Edges of every run as {(input, output, 'rise'|'fall', i, j): [Edge of each side state]},
    and the input charges as [(input, edge, pF)]."""
    cell, vdd = deck.cell, deck.corner.voltage
    stable = stable_states(cell)
    edges, charges = {}, []
    for run in deck.runs:
        supplied = -_value(values, run.key + "supply", deck) * vdd
        final = stable.index((run.after[0], settle(cell, *run.after)))
        energy = supplied - powers[final][1] * (run.stop - run.begin)
        found = {}
        for output, out in run.side.moves.items():
            name = f"{run.key}o{cell.outputs.index(output)}"
            output_rises = out == "rise"
            before = _value(values, name + "before", deck)
            after = _value(values, name + "after", deck)
            start, finish = (0.0, vdd) if output_rises else (vdd, 0.0)
            for level, rail, moment in ((before, start, "before"), (after, finish, "after")):
                if abs(level - rail) > SETTLED_SHARE * vdd:
                    raise RuntimeError(f"{deck.name}: {output} is at {level:.4g} V {moment} the "
                                       f"{'rising' if run.into == 'rise' else 'falling'} edge of {run.input} "
                                       f"(slew {run.slew} ns, load {run.load} pF), not at {rail:g} V")
            if output_rises:
                energy -= run.load * 1e-12 * vdd * vdd
            delay = _value(values, name + "delay", deck)
            slew = _value(values, name + "slew", deck)
            if slew <= 0:
                raise RuntimeError(f"{deck.name}: {name} has a slew of {slew}")
            found[output] = (delay, slew)

        # outputs that move together share the energy of the edge
        for output, (delay, slew) in found.items():
            key = (run.input, output, run.side.moves[output], run.slew_index, run.load_index)
            edges.setdefault(key, []).append(Edge(delay * 1e9, slew * 1e9, energy / len(found) * 1e12))

        charge = -_value(values, run.key + "charge", deck)
        swing = vdd if run.into == "rise" else -vdd
        charges.append((run.input, run.into, charge / swing * 1e12))
    return edges, charges


def release_offsets(deck, values):
    """{release key: (low, high)} in ns: the outputs stood when the related edge came low after
    the release and moved when it came high after it."""
    found = {}
    for release in deck.releases:
        low, high = (_value(values, release.key + name, deck) * 1e9 for name in ("low", "high"))
        moved, stood = (_value(values, release.key + name, deck) for name in ("moved", "stood"))
        if not moved or not stood:
            never = "moved" if not moved else "stood"
            raise RuntimeError(f"{deck.name}: the outputs never {never} over offsets of "
                               f"{RELEASE_BRACKET_NS[0]} to {RELEASE_BRACKET_NS[1]} ns from "
                               f"{when(release.side.vector)}, so the offset lies outside the bracket")
        if not low < high:
            raise RuntimeError(f"{deck.name}: bracket {low} to {high} ns of {release.key} is empty")
        found[release.key] = (low, high)
    return found


def choose_releases(results):
    """{pin: [side indices]}: the side state of the latest move, which sets recovery, and that of
    the earliest stand, which sets removal, from screening runs; ties go to the first."""
    choice = {}
    for deck, values in results:
        offsets = release_offsets(deck, values)
        latest = earliest = deck.releases[0]
        for release in deck.releases[1:]:
            if offsets[release.key][1] > offsets[latest.key][1]:
                latest = release
            if offsets[release.key][0] < offsets[earliest.key][0]:
                earliest = release
        choice[deck.pin] = sorted({latest.side_index, earliest.side_index})
    return choice


def release_constraints(deck, values):
    """Recovery and removal of the deck's pin as liberty.Constraint tables over the slews of the
    related pin (rows) and of the pin (columns), each the worst of the side states run."""
    offsets = release_offsets(deck, values)
    related_slews = pin_index(deck.cell, deck.related)[0]
    slews = pin_index(deck.cell, deck.pin)[0]
    guard = RELEASE_GUARD_PS * 1e-3
    recovery = [[None] * len(slews) for _ in related_slews]
    removal = [[None] * len(slews) for _ in related_slews]
    for release in deck.releases:
        low, high = offsets[release.key]
        i, j = release.related_index, release.slew_index
        recovery[i][j] = high + guard if recovery[i][j] is None else max(recovery[i][j], high + guard)
        removal[i][j] = guard - low if removal[i][j] is None else max(removal[i][j], guard - low)
    if any(value is None for row in recovery for value in row):
        raise ValueError(f"{deck.name}: a pair of slews was not run")
    pin_edge = "rise" if deck.releases[0].side.vector[deck.pin] == 0 else "fall"
    kind = "falling" if deck.edge == "fall" else "rising"
    index = (related_slews, slews)
    return [liberty.Constraint(deck.related, f"recovery_{kind}", pin_edge, recovery, index),
            liberty.Constraint(deck.related, f"removal_{kind}", pin_edge, removal, index)]


def slowest(candidates):
    """The edge of greatest delay among the side states; ties go to the first."""
    if not candidates:
        raise ValueError("no side state to choose from")
    best = candidates[0]
    for edge in candidates[1:]:
        if edge.delay > best.delay:
            best = edge
    return best


def timing(arc, edges, index=None):
    slews, loads = index or (tuple(SLEWS), tuple(LOADS))
    tables = {}
    for direction in ("rise", "fall"):
        if not arc.side_states[direction]:
            continue
        grid = []
        for i in range(len(slews)):
            row = []
            for j in range(len(loads)):
                found = edges.get((arc.input, arc.output, direction, i, j))
                if not found:
                    raise ValueError(f"no {direction} of {arc.output} from {arc.input} was measured "
                                     f"at slew {slews[i]} ns, load {loads[j]} pF")
                row.append(slowest(found))
            grid.append(row)
        tables[f"cell_{direction}"] = [[edge.delay for edge in row] for row in grid]
        tables[f"{direction}_transition"] = [[edge.slew for edge in row] for row in grid]
        tables[f"{direction}_power"] = [[edge.energy for edge in row] for row in grid]
    own = None if (slews, loads) == (tuple(SLEWS), tuple(LOADS)) else (slews, loads)
    return liberty.Timing(arc.input, arc.sense, tables, own)


def build_cell(cell, results):
    """A Liberty cell from the parsed results of its decks at one corner."""
    constraints = {}
    for deck, values in results:
        if isinstance(deck, ReleaseDeck):
            constraints[deck.pin] = release_constraints(deck, values)
    missing = [pin for pin in cell.recovery if pin not in constraints]
    if missing:
        raise ValueError(f"{cell.name}: the release of {', '.join(missing)} was not run")
    results = [(deck, values) for deck, values in results if not isinstance(deck, ReleaseDeck)]

    leaking = [(deck, values) for deck, values in results if deck.leakage]
    if len(leaking) != 1:
        raise ValueError(f"{cell.name}: {len(leaking)} runs measure leakage, not one")
    powers = leakage(*leaking[0])
    if cell.inputs:
        leaks = [(text, sum(powers[index][0] for index in indices) / len(indices) * 1e12)
                 for text, indices in leakage_groups(cell)]
    else:
        leaks = [("", powers[0][0] * 1e12)]

    timings, charges, edges = {}, {}, {}
    for deck, values in results:
        found, measured_charges = measure_edges(deck, values, powers)
        for key, value in found.items():
            edges.setdefault(key, []).extend(value)
        for pin, direction, capacitance in measured_charges:
            charges.setdefault((pin, direction), []).append(capacitance)
    for arc in find_arcs(cell):
        timings.setdefault(arc.output, []).append(timing(arc, edges, pin_index(cell, arc.input)))

    pins = []
    for pin in cell.inputs:
        rise, fall = charges.get((pin, "rise")), charges.get((pin, "fall"))
        if not rise and not fall:
            raise ValueError(f"{cell.name}: input {pin} drives no arc, so its capacitance was not measured")
        pins.append(liberty.Pin(pin, "input", capacitance=(
            sum(rise) / len(rise) if rise else None, sum(fall) / len(fall) if fall else None),
            constraints=constraints.get(pin, [])))
    for pin in cell.outputs:
        text = cell.functions[pin]
        held = any(node in _tokens(text) for node in cell.states)
        pins.append(liberty.Pin(pin, "output", function=None if held else text,
                                state_function=text if held else None, timings=timings.get(pin, [])))
    table = statetable(cell) if cell.states else None
    return liberty.Cell(cell.name, cell.area, pins, leaks, dont_use=cell.role == "tap", statetable=table)


def _shown(netlist, root):
    """The netlist pattern as the Liberty names it, relative to the project."""
    path = Path(netlist)
    if path.is_absolute() and path.is_relative_to(root):
        return str(path.relative_to(root))
    return netlist


def characterise(cells, corners, netlist=DEFAULT_NETLIST, work=DEFAULT_WORK, out=DEFAULT_OUT,
                 jobs=1, root=ROOT, pdk_root=None):
    if jobs < 1:
        raise ValueError(f"-j must be at least 1, not {jobs}")
    if not corners:
        raise ValueError("no corner to characterise")
    unknown = [name for name in corners if name not in CORNERS]
    if unknown:
        raise ValueError(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}")
    root = Path(root)

    infos = [read_cell(name, root) for name in cells]
    netlists = {}
    for info in infos:
        path = root / netlist.format(cell=info.name)
        if not path.is_file():
            raise FileNotFoundError(f"no netlist for {info.name} at {path}")
        netlists[info.name] = path
    # Side states are screened at the first corner only, and the choice serves every corner.
    # At ss the side states chosen at tt were within 0.001 % of the slowest for ASVHB_OR2.
    first = CORNERS[corners[0]]
    screening = [deck for info in infos for deck in screen_decks(info, first, netlists[info.name])]
    screening += [deck for info in infos
                  for deck in release_decks(info, first, netlists[info.name], screen=True)]

    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    if not (kit / CORNER_LIBRARY).is_file():
        raise FileNotFoundError(f"no corner library at {kit / CORNER_LIBRARY}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        screens = list(pool.map(lambda deck: run_deck(deck, root / work, pdk_root), screening))
        choices, releases = {}, {}
        for deck, values in zip(screening, screens):
            kept = releases if isinstance(deck, ReleaseDeck) else choices
            kept.setdefault(deck.cell.name, []).append((deck, values))
        choices = {name: choose_sides(found) for name, found in choices.items()}
        releases = {name: choose_releases(found) for name, found in releases.items()}
        decks = []
        for name in corners:
            for info in infos:
                decks += plan_decks(info, CORNERS[name], netlists[info.name], choices.get(info.name, {}))
                decks += release_decks(info, CORNERS[name], netlists[info.name], releases.get(info.name))
        outcomes = list(pool.map(lambda deck: run_deck(deck, root / work, pdk_root), decks))

    written = []
    for name in corners:
        corner = CORNERS[name]
        library_cells = []
        for info in infos:
            results = [(deck, values) for deck, values in zip(decks, outcomes)
                       if deck.cell.name == info.name and deck.corner.name == name]
            library_cells.append(build_cell(info, results))
        library = liberty.Library(
            name=corner.library, voltage=corner.voltage,
            temperature=corner.temperature, slews=SLEWS, loads=LOADS, cells=library_cells,
            thresholds=(DELAY_SHARE * 100, SLEW_LOW * 100, SLEW_HIGH * 100),
            generator=f"{GENERATOR} from {_shown(netlist, root)}")
        path = root / out / f"{corner.library}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.write(library))
        written.append(path)
    return written, screening + decks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snugring.characterise",
                                     description="Characterise cells in ngspice and write Liberty.")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--netlist", default=DEFAULT_NETLIST,
                        help="netlist of each cell, with {cell} (default: %(default)s)")
    parser.add_argument("--work", default=DEFAULT_WORK, help="run folders (default: %(default)s)")
    parser.add_argument("--out", default=DEFAULT_OUT, help="Liberty folder (default: %(default)s)")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        written, decks = characterise(args.cells, args.corners, args.netlist, args.work, args.out,
                                      args.jobs)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for path in written:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    print(f"{len(decks)} ngspice runs, {seconds:.1f} s of CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main())

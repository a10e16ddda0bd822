import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SENSES = ("positive_unate", "negative_unate")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
DELAY_TEMPLATE = "delay_template"
ENERGY_TEMPLATE = "energy_template"
CONSTRAINT_TEMPLATE = "constraint_template"
CONSTRAINT_TYPES = ("recovery_rising", "recovery_falling", "removal_rising", "removal_falling")
DIGITS = 5


@dataclass
class Timing:
    related_pin: str
    sense: str
    tables: dict
    # (slews, loads) of tables that do not take the library's index
    index: tuple = None


@dataclass
class Constraint:
    related_pin: str
    timing_type: str
    # the edge of the constrained pin, whose table is rise_constraint or fall_constraint
    edge: str
    # rows by the related pin's slew, columns by the constrained pin's slew
    values: list
    index: tuple


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    capacitance: tuple = None
    timings: list = field(default_factory=list)
    state_function: str = None
    constraints: list = field(default_factory=list)


@dataclass
class Statetable:
    inputs: list
    nodes: list
    # each row: the level of every input (L or H) and the next value of every node (L, H or N)
    rows: list


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    leakage: list
    dont_use: bool = False
    statetable: Statetable = None


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    slews: tuple
    loads: tuple
    cells: list
    thresholds: tuple
    generator: str


# writing

def number(value, digits=DIGITS):
    """A value with the given significant digits, in positional notation."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"not a finite number: {value!r}")
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    text = f"{value:.{max(0, digits - 1 - exponent)}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _index(values, what):
    if len(values) < 2:
        raise ValueError(f"{what} needs at least two points, not {len(values)}")
    for low, high in zip(values, values[1:]):
        if not high > low:
            raise ValueError(f"{what} must rise strictly: {low} then {high}")
    if values[0] <= 0:
        raise ValueError(f"{what} must be positive, not {values[0]}")
    return ", ".join(number(value) for value in values)


def _table(lines, indent, kind, template, values, index, where, second="load index"):
    slews, loads, own = index
    rows, columns = len(slews), len(loads)
    if len(values) != rows or any(len(row) != columns for row in values):
        shape = f"{len(values)} by {max((len(row) for row in values), default=0)}"
        against = "its own index" if own else "the template"
        raise ValueError(f"{where} {kind}: table is {shape}, {against} {rows} by {columns}")
    lines.append(f"{indent}{kind} ({template}) {{")
    if own:
        lines.append(f'{indent}  index_1 ("{_index(slews, "slew index")}");')
        lines.append(f'{indent}  index_2 ("{_index(loads, second)}");')
    lines.append(f"{indent}  values ( \\")
    for index, row in enumerate(values):
        end = ", \\" if index < rows - 1 else " \\"
        lines.append(f'{indent}    "{", ".join(number(value) for value in row)}"{end}')
    lines.append(f"{indent}  );")
    lines.append(f"{indent}}}")


def _name(text, what):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text or ""):
        raise ValueError(f"bad {what} name {text!r}")
    return text


def _cell(lines, cell, library):
    name = _name(cell.name, "cell")
    if not cell.area > 0:
        raise ValueError(f"{name}: area must be positive, not {cell.area}")
    lines.append(f"  cell ({name}) {{")
    lines.append(f"    area : {number(cell.area, 8)};")
    if cell.dont_use:
        lines.append("    dont_touch : true;")
        lines.append("    dont_use : true;")
    if not cell.leakage:
        raise ValueError(f"{name}: no leakage")
    for when, value in cell.leakage:
        if value < 0:
            raise ValueError(f"{name}: negative leakage {value} when {when!r}")
    average = sum(value for _, value in cell.leakage) / len(cell.leakage)
    lines.append(f"    cell_leakage_power : {number(average)};")
    for when, value in cell.leakage:
        if not when:
            if len(cell.leakage) > 1:
                raise ValueError(f"{name}: a leakage state without a condition among several")
            continue
        lines.append("    leakage_power () {")
        lines.append(f'      when : "{when}";')
        lines.append(f"      value : {number(value)};")
        lines.append("    }")

    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: a pin is given twice")
    held = [pin.name for pin in cell.pins if pin.state_function]
    if bool(held) != (cell.statetable is not None):
        raise ValueError(f"{name}: a statetable needs an output with a state function, and the reverse")
    if cell.statetable:
        inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
        _statetable(lines, cell.statetable, inputs, name)

    def index(timing):
        if timing.index is None:
            return tuple(library.slews), tuple(library.loads), False
        slews, loads = (tuple(values) for values in timing.index)
        return slews, loads, (slews, loads) != (tuple(library.slews), tuple(library.loads))

    # an input's transition and an output's load are bounded by the shortest index of their arcs
    last_slew = {}
    for pin in cell.pins:
        for timing in pin.timings:
            slews = index(timing)[0]
            last_slew[timing.related_pin] = min(last_slew.get(timing.related_pin, slews[-1]), slews[-1])
    for pin in sorted(cell.pins, key=lambda pin: pin.name):
        where = f"{name}/{_name(pin.name, 'pin')}"
        lines.append(f"    pin ({pin.name}) {{")
        lines.append(f'      direction : "{pin.direction}";')
        if pin.direction == "input":
            if pin.capacitance is None or pin.timings or pin.function:
                raise ValueError(f"{where}: an input has a capacitance and no function or timing")
            # an input that moves the outputs on one edge only has that edge's figure alone
            given = [value for value in pin.capacitance if value is not None]
            if len(pin.capacitance) != 2 or not given or not all(value > 0 for value in given):
                raise ValueError(f"{where}: capacitance must be positive, not {pin.capacitance}")
            lines.append(f"      capacitance : {number(sum(given) / len(given))};")
            for edge, value in zip(("rise", "fall"), pin.capacitance):
                if value is not None:
                    lines.append(f"      {edge}_capacitance : {number(value)};")
            lines.append(f"      max_transition : {number(last_slew.get(pin.name, library.slews[-1]))};")
            _constraints(lines, pin, names, library, where)
        elif pin.direction == "output":
            if bool(pin.function) == bool(pin.state_function):
                raise ValueError(f"{where}: an output needs either a function or a state function")
            if pin.function:
                lines.append(f'      function : "{pin.function}";')
            else:
                lines.append(f'      state_function : "{pin.state_function}";')
            if pin.constraints:
                raise ValueError(f"{where}: an output has no recovery or removal")
            if pin.timings:
                last_load = min(index(timing)[1][-1] for timing in pin.timings)
                lines.append(f"      max_capacitance : {number(last_load)};")
            related = [timing.related_pin for timing in pin.timings]
            if len(set(related)) != len(related):
                raise ValueError(f"{where}: two arcs from one pin")
            for timing in sorted(pin.timings, key=lambda timing: timing.related_pin):
                if timing.related_pin not in names:
                    raise ValueError(f"{where}: arc from {timing.related_pin}, which is no pin")
                if timing.sense not in SENSES:
                    raise ValueError(f"{where}: unknown timing sense {timing.sense!r}")
                edges = _edges(timing, where)
                lines.append("      timing () {")
                lines.append(f'        related_pin : "{timing.related_pin}";')
                lines.append(f"        timing_sense : {timing.sense};")
                lines.append("        timing_type : combinational;")
                for kind in DELAY_TABLES:
                    if kind.replace("cell_", "").split("_")[0] in edges:
                        _table(lines, "        ", kind, DELAY_TEMPLATE, timing.tables[kind], index(timing), where)
                lines.append("      }")
            for timing in sorted(pin.timings, key=lambda timing: timing.related_pin):
                lines.append("      internal_power () {")
                lines.append(f'        related_pin : "{timing.related_pin}";')
                for kind in ENERGY_TABLES:
                    if kind.split("_")[0] in _edges(timing, where):
                        _table(lines, "        ", kind, ENERGY_TEMPLATE, timing.tables[kind], index(timing), where)
                lines.append("      }")
        else:
            raise ValueError(f"{where}: unknown direction {pin.direction!r}")
        lines.append("    }")
    lines.append("  }")


def _constraints(lines, pin, names, library, where):
    kinds = [(constraint.related_pin, constraint.timing_type) for constraint in pin.constraints]
    if len(set(kinds)) != len(kinds):
        raise ValueError(f"{where}: a constraint is given twice")
    for constraint in sorted(pin.constraints, key=lambda item: (item.related_pin, item.timing_type)):
        if constraint.related_pin not in names or constraint.related_pin == pin.name:
            raise ValueError(f"{where}: constraint related to {constraint.related_pin}, which is no other pin")
        if constraint.timing_type not in CONSTRAINT_TYPES:
            raise ValueError(f"{where}: unknown constraint {constraint.timing_type!r}")
        if constraint.edge not in ("rise", "fall"):
            raise ValueError(f"{where}: constraint edge {constraint.edge!r} is neither rise nor fall")
        related, own = (tuple(values) for values in constraint.index)
        index = (related, own, (related, own) != (tuple(library.slews), tuple(library.slews)))
        lines.append("      timing () {")
        lines.append(f'        related_pin : "{constraint.related_pin}";')
        lines.append(f"        timing_type : {constraint.timing_type};")
        _table(lines, "        ", f"{constraint.edge}_constraint", CONSTRAINT_TEMPLATE, constraint.values,
               index, where, second="constrained slew index")
        lines.append("      }")


def _edges(timing, where):
    """The output edges that an arc gives: both, or one for an arc that moves its output one way."""
    edges = []
    for edge in ("rise", "fall"):
        kinds = [f"cell_{edge}", f"{edge}_transition", f"{edge}_power"]
        present = [kind for kind in kinds if kind in timing.tables]
        if present and len(present) != len(kinds):
            missing = [kind for kind in kinds if kind not in present]
            raise ValueError(f"{where}: arc from {timing.related_pin} has no {', '.join(missing)}")
        if present:
            edges.append(edge)
    unknown = [kind for kind in timing.tables if kind not in DELAY_TABLES + ENERGY_TABLES]
    if not edges or unknown:
        raise ValueError(f"{where}: arc from {timing.related_pin} has no cell_rise or cell_fall, "
                         f"or an unknown table {unknown}")
    return edges


def _statetable(lines, table, inputs, where):
    for pin in table.inputs:
        if pin not in inputs:
            raise ValueError(f"{where}: statetable input {pin} is no input pin")
    nodes = [_name(node, "statetable node") for node in table.nodes]
    if not nodes or not table.rows:
        raise ValueError(f"{where}: a statetable needs a node and a row")
    rows = []
    for levels, following in table.rows:
        if len(levels) != len(table.inputs) or any(level not in ("L", "H") for level in levels):
            raise ValueError(f"{where}: statetable row {levels} does not give L or H for every input")
        if len(following) != len(nodes) or any(level not in ("L", "H", "N") for level in following):
            raise ValueError(f"{where}: statetable row {levels} does not give L, H or N for every node")
        rows.append(f"{' '.join(levels)} : {' '.join('-' for _ in nodes)} : {' '.join(following)}")
    if len({row.split(' : ')[0] for row in rows}) != len(rows):
        raise ValueError(f"{where}: statetable gives one input row twice")
    lines.append(f'    statetable ("{" ".join(table.inputs)}", "{" ".join(nodes)}") {{')
    lines.append(f'      table : "{rows[0]}' + "".join(f", \\\n               {row}" for row in rows[1:]) + '";')
    lines.append("    }")


def write(library):
    """Liberty text of a library; equal input gives equal bytes."""
    if "\n" in library.generator or "*/" in library.generator:
        raise ValueError("the generator note must be one line")
    name = _name(library.name, "library")
    delay, low, high = library.thresholds
    if not 0 < low < delay < high < 100:
        raise ValueError(f"thresholds out of order: slew {low} to {high}, delay {delay}")
    operating = name.removeprefix("snugring_")
    lines = [
        f"/* generated by {library.generator} */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        "  capacitive_load_unit (1, pf);",
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
    ]
    for edge in ("rise", "fall"):
        lines.append(f"  input_threshold_pct_{edge} : {number(delay)};")
        lines.append(f"  output_threshold_pct_{edge} : {number(delay)};")
        lines.append(f"  slew_lower_threshold_pct_{edge} : {number(low)};")
        lines.append(f"  slew_upper_threshold_pct_{edge} : {number(high)};")
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {number(library.voltage)};",
        f"  nom_temperature : {number(library.temperature)};",
        f"  operating_conditions ({operating}) {{",
        "    process : 1;",
        f"    voltage : {number(library.voltage)};",
        f"    temperature : {number(library.temperature)};",
        "  }",
        f"  default_operating_conditions : {operating};",
        f"  default_max_transition : {number(library.slews[-1])};",
    ]
    slews = _index(library.slews, "slew index")
    loads = _index(library.loads, "load index")
    for group, template in (("lu_table_template", DELAY_TEMPLATE), ("power_lut_template", ENERGY_TEMPLATE)):
        lines += [
            f"  {group} ({template}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{slews}");',
            f'    index_2 ("{loads}");',
            "  }",
        ]
    if any(pin.constraints for cell in library.cells for pin in cell.pins):
        lines += [
            f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            f'    index_1 ("{slews}");',
            f'    index_2 ("{slews}");',
            "  }",
        ]
    names = [cell.name for cell in library.cells]
    if len(set(names)) != len(names):
        raise ValueError("a cell is given twice")
    for cell in sorted(library.cells, key=lambda cell: cell.name):
        _cell(lines, cell, library)
    lines.append("}")
    return "\n".join(lines) + "\n"


# reading

# complex attributes that one group may hold several times: define and define_group declare
# one user attribute or group each, and the kit's Liberty files repeat the other four
REPEATED = ("define", "define_cell_area", "define_group", "fanout_length", "voltage_map",
            "wire_load_from_area")


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    # every occurrence of a complex attribute named in REPEATED, in order
    repeated: dict = field(default_factory=dict)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.children(kind) if group.args[:1] == [name]]
        if len(found) != 1:
            raise KeyError(f"{len(found)} {kind} groups named {name} in {self.kind} {self.args}")
        return found[0]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


def _lex(text):
    tokens, position = [], 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise ValueError(f"unreadable Liberty at line {line}")
        token = match.group()
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        tokens.append(token)
    return tokens


def parse(text):
    """The top group of Liberty text; anything not well formed fails."""
    tokens = _lex(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise ValueError("Liberty ends inside a group")
        token = tokens[position]
        if expected is not None and token != expected:
            raise ValueError(f"Liberty has {token!r} where {expected!r} belongs")
        position += 1
        return token

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def given(group, name):
        if name in group.attributes:
            where = " ".join([group.kind] + group.args) or "the top level"
            raise ValueError(f"Liberty gives {name} twice in {where}")

    def statement(parent):
        name = take()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", name):
            raise ValueError(f"Liberty has {name!r} where a name belongs")
        token = take()
        if token == ":":
            given(parent, name)
            parent.attributes[name] = value(take())
            take(";")
            return
        if token != "(":
            raise ValueError(f"Liberty has {token!r} after {name}")
        args = []
        token = take()
        while token != ")":
            if token not in (",", "(", "{", "}", ";", ":"):
                args.append(value(token))
            elif token != ",":
                raise ValueError(f"Liberty has {token!r} among the arguments of {name}")
            token = take()
        if position < len(tokens) and tokens[position] == "{":
            take("{")
            group = Group(name, args)
            while position < len(tokens) and tokens[position] != "}":
                statement(group)
            take("}")
            parent.groups.append(group)
        else:
            take(";")
            if name in REPEATED:
                parent.repeated.setdefault(name, []).append(args)
            else:
                given(parent, name)
                parent.attributes[name] = args

    top = Group("", [])
    while position < len(tokens):
        statement(top)
    libraries = top.children("library")
    if len(libraries) != 1 or len(top.groups) != 1:
        raise ValueError("Liberty text must hold exactly one library group")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Liberty file at {path}")
    try:
        return parse(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def table_values(group):
    """A table group's values as rows of floats."""
    rows = group.attributes.get("values")
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{group.kind} has no values")
    try:
        return [[float(word) for word in row.split(",")] for row in rows]
    except ValueError:
        raise ValueError(f"{group.kind} has a value that is not a number") from None


def table_index(library, table):
    """(slews, loads) of a table group: its own index where it gives one, else its template's."""
    found = []
    for name in ("index_1", "index_2"):
        given = table.attributes.get(name)
        if given is None:
            if not table.args:
                raise ValueError(f"{table.kind} has neither {name} nor a template")
            templates = [group for kind in ("lu_table_template", "power_lut_template")
                         for group in library.children(kind) if group.args[:1] == table.args[:1]]
            if len(templates) != 1:
                raise ValueError(f"{table.kind} names template {table.args[0]}, "
                                 f"which the library gives {len(templates)} times")
            given = templates[0].attributes.get(name)
        if not isinstance(given, list) or len(given) != 1:
            raise ValueError(f"{table.kind}: {name} is not one quoted list")
        try:
            found.append(tuple(float(word) for word in given[0].split(",")))
        except ValueError:
            raise ValueError(f"{table.kind}: {name} has a value that is not a number") from None
    return tuple(found)

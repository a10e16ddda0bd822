import argparse
import re
import sys
from pathlib import Path

from snugring import characterise, liberty

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "snugring/verilog.py"
DEFAULT_LIB = "build/lib"
DEFAULT_OUT = "build/verilog"
DELAY_CORNER = "tt"

# Specify delays are the table entry at 0.24 ns and 0.05 pF of the delay corner, the slew and load
# of a block net that reaches eight inputs. The point must lie inside every table of every corner.
DELAY_SLEW = 0.24
DELAY_LOAD = 0.05


def read_model(path, cell):
    """The text of a cell's behavioural model, once its module and ports are checked."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Verilog model at {path}")
    text = path.read_text()
    code = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.DOTALL)

    # user-defined primitives are checked apart, because their ports are not the cell's
    primitives = re.findall(r"\bprimitive\s+(\w+)", code)
    if len(primitives) != len(re.findall(r"\bendprimitive\b", code)):
        raise ValueError(f"{path}: a primitive has no endprimitive")
    for primitive in primitives:
        if not primitive.startswith(f"{cell.name}_"):
            raise ValueError(f"{path}: primitive {primitive} must be named {cell.name}_..., "
                             "so that the views of every cell can be read together")
    if cell.states and not primitives:
        raise ValueError(f"{path}: a state-holding cell keeps its state in a user-defined primitive")
    code = re.sub(r"\bprimitive\b.*?\bendprimitive\b", "", code, flags=re.DOTALL)

    modules = re.findall(r"\bmodule\s+(\w+)\s*(?:\(([^)]*)\))?\s*;", code)
    if len(modules) != 1 or len(re.findall(r"\bendmodule\b", code)) != 1:
        raise ValueError(f"{path}: must hold exactly one module")
    name, ports = modules[0]
    if name != cell.name:
        raise ValueError(f"{path}: module {name} is not {cell.name}")
    if re.search(r"\bspecify\b", code):
        raise ValueError(f"{path}: has a specify block; its delays come from the Liberty")
    listed = [port.strip() for port in ports.split(",") if port.strip()]
    declared = {"input": [], "output": []}
    for direction, names in re.findall(r"\b(input|output)\b([^;]*);", code):
        names = re.sub(r"\b(wire|reg)\b|\[[^\]]*\]", "", names)
        declared[direction] += [word.strip() for word in names.split(",") if word.strip()]
    for direction, expected in (("input", cell.inputs), ("output", cell.outputs)):
        if sorted(declared[direction]) != sorted(expected):
            raise ValueError(f"{path}: {direction}s {declared[direction]} are not {expected}")
    if sorted(listed) != sorted(cell.inputs + cell.outputs):
        raise ValueError(f"{path}: ports {listed} are not {cell.inputs + cell.outputs}")
    return text


def arcs(library, cell):
    """{(input, output): (rise table, fall table)} of one cell in one Liberty. Each table is
    (values, slews, loads)."""
    group = library.child("cell", cell)
    found = {}
    for pin in group.children("pin"):
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            if not related:
                raise ValueError(f"{cell}/{pin.args[0]}: a timing group without a related pin")
            # recovery and removal of a clear pin are checks, not delays
            if timing.attributes.get("timing_type") in liberty.CONSTRAINT_TYPES:
                continue
            # an arc that moves its output one way only has one of the two tables
            tables = []
            for kind in ("cell_rise", "cell_fall"):
                matches = timing.children(kind)
                if len(matches) > 1:
                    raise ValueError(f"{cell}/{pin.args[0]}: {len(matches)} {kind} tables from {related}")
                if matches:
                    slews, loads = liberty.table_index(library, matches[0])
                    tables.append((liberty.table_values(matches[0]), slews, loads))
                else:
                    tables.append(None)
            if tables == [None, None]:
                raise ValueError(f"{cell}/{pin.args[0]}: no cell_rise or cell_fall table from {related}")
            if (related, pin.args[0]) in found:
                raise ValueError(f"{cell}/{pin.args[0]}: two timing groups from {related}")
            found[(related, pin.args[0])] = tuple(tables)
    return found


def span(table):
    values = [value for row in table for value in row]
    return min(values), max(values)


def specify_delays(libraries, cell):
    """[(input, output, rise, fall)] from the delay corner, each within every corner's tables."""
    chosen = arcs(libraries[DELAY_CORNER], cell)
    others = {corner: arcs(library, cell) for corner, library in libraries.items()}
    delays = []
    for (pin, output), (rise_table, fall_table) in sorted(chosen.items()):
        pair = []
        for kind, table in (("rise", rise_table), ("fall", fall_table)):
            for corner, found in sorted(others.items()):
                if (pin, output) not in found:
                    raise ValueError(f"{cell}: the {corner} Liberty has no arc from {pin} to {output}")
                other = found[(pin, output)][0 if kind == "rise" else 1]
                if other is None and table is not None:
                    raise ValueError(f"{cell}: the {corner} Liberty has no {kind} table from {pin} to {output}")
                if table is None and other is not None:
                    raise ValueError(f"{cell}: the {DELAY_CORNER} Liberty has no {kind} table from "
                                     f"{pin} to {output}, which the {corner} Liberty gives")
            if table is None:
                pair.append(None)
                continue
            values, slews, loads = table
            try:
                i, j = slews.index(DELAY_SLEW), loads.index(DELAY_LOAD)
                value = values[i][j]
            except (ValueError, IndexError):
                raise ValueError(f"{cell}: the {kind} table from {pin} to {output} has no entry "
                                 f"at {DELAY_SLEW} ns and {DELAY_LOAD} pF") from None

            # the table entry is judged, and its rounding to the view's 1 ps is only written, because
            # an entry at the corner of a short index rounds past that index's own largest entry
            for corner, found in sorted(others.items()):
                low, high = span(found[(pin, output)][0 if kind == "rise" else 1][0])
                if not low <= value <= high:
                    raise ValueError(f"{cell}: {kind} delay {value} ns from {pin} to {output} lies "
                                     f"outside the {corner} table ({low} to {high} ns)")
            pair.append(round(value, 3))
        delays.append((pin, output, *pair))
    for corner, found in sorted(others.items()):
        extra = sorted(set(found) - set(chosen))
        if extra:
            raise ValueError(f"{cell}: the {corner} Liberty has arcs {extra} that the "
                             f"{DELAY_CORNER} Liberty lacks")
    return delays


def view(model, delays, sources):
    """The Verilog view: the model with a specify block before its endmodule."""
    body = model.rstrip("\n")
    end = body.rfind("endmodule")
    head, tail = body[:end].rstrip("\n"), body[end:]
    lines = [f"// generated by {GENERATOR} from {sources}", "`timescale 1ns / 1ps", "`celldefine", head]
    if delays:
        lines += ["", "  specify"]
        for pin, output, rise, fall in delays:
            # an arc of one edge gives one delay, which the other edge never needs
            if rise is None or fall is None:
                lines.append(f"    ({pin} => {output}) = {rise if fall is None else fall:.3f};")
            else:
                lines.append(f"    ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines += [tail, "`endcelldefine"]
    return "\n".join(lines) + "\n"


def load_libraries(folder):
    libraries = {}
    for name, corner in characterise.CORNERS.items():
        libraries[name] = liberty.read(Path(folder) / f"{corner.library}.lib")
    return libraries


def generate(cells, lib=DEFAULT_LIB, out=DEFAULT_OUT, root=ROOT):
    root = Path(root)
    libraries = load_libraries(root / lib)
    written = []
    for name in cells:
        cell = characterise.read_cell(name, root)
        model = read_model(root / "cells" / name / "model.v", cell)
        delays = specify_delays(libraries, name)
        sources = (f"cells/{name}/model.v and "
                   f"{characterise.CORNERS[DELAY_CORNER].library}.lib")
        path = root / out / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(view(model, delays, sources))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snugring.verilog",
                                     description="Write Verilog views with delays from the Liberty.")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--lib", default=DEFAULT_LIB, help="Liberty folder (default: %(default)s)")
    parser.add_argument("--out", default=DEFAULT_OUT, help="Verilog folder (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        written = generate(args.cells, args.lib, args.out)
    except (OSError, KeyError, ValueError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

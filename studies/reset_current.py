import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from snugring import characterise
from studies import asvhb_sizing as sizing

ROOT = Path(__file__).resolve().parents[1]
CELL = "ASVHB_OR2"
DEFAULT_NETLIST = "build/extracted/ASVHB_OR2.spice"
DEFAULT_WORK = "build/reset_current"
VDD = 1.2
POINTS = (("tt", 25), ("ss", 125), ("ss", -40))

# A_T, A_F, B_T, B_F, LVALA and LVALB of the stages of the reset bench while reset is held, each
# with RACK high and RST_N low: a valid code with its validity, or null inputs
CODES = {
    "a0b0": (0, 1, 0, 1, 1, 1),
    "a0b1": (0, 1, 1, 0, 1, 1),
    "a1b0": (1, 0, 0, 1, 1, 1),
    "a1b1": (1, 0, 1, 0, 1, 1),
    "null": (0, 0, 0, 0, 0, 0),
}
PORTS = ("A_T", "A_F", "B_T", "B_F", "LVALA", "LVALB", "RACK", "RST_N", "Q_T", "Q_F", "LACK", "RVALQ",
         "VDD", "VSS")
NGSPICE_LIMIT_S = 300
VALUE = re.compile(r"^(\S+) = (\S+)$")


class CurrentError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple
    model: str
    parameters: str

    @property
    def kind(self):
        return "nmos" if self.model.endswith("nmos") else "pmos"


def read_devices(path):
    """Every transistor of the stage, with its drain, gate, source and bulk nets and its parameters.
    The capacitors of an extracted netlist carry no current at the operating point."""
    path = Path(path)
    ports = characterise.subckt_ports(path, CELL)
    if [port.upper() for port in ports] != list(PORTS):
        raise CurrentError(f"{path.name}: ports of {CELL} are not in the order of the schematic")
    return [Device(words[0], tuple(word.lower() for word in words[1:5]), words[5], " ".join(words[6:]))
            for words in sizing.device_words(path, CELL, CurrentError, capacitors=True)]


def header(point, pdk_root):
    process, temp = point
    library = Path(pdk_root) / sizing.KIT / characterise.CORNER_LIBRARY
    return [f'.lib "{library}" mos_{process}', f".temp {temp:g}", f".param vdd={VDD:g}"]


def levels(code):
    pins = dict(zip(PORTS[:8], (*CODES[code], 1, 0)))
    return {pin: value * VDD for pin, value in pins.items()}


def stage_deck(netlist, devices, point, code, pdk_root):
    """One stage held in reset with a code at its inputs; prints its supply current and every net."""
    lines = [f"* {CELL} in reset with {code}", *header(point, pdk_root), f'.include "{Path(netlist).resolve()}"']
    for pin, value in levels(code).items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {value:g}")
    lines.append(f"vvdd vdd 0 {VDD:g}")
    lines.append("xstage " + " ".join(port.lower() for port in PORTS[:13]) + f" 0 {CELL}")
    nets = sorted({net for device in devices for net in device.terminals} - {port.lower() for port in PORTS})
    lines += [".control", "set numdgt=12", "op", "let supply = -i(vvdd)", "print supply"]
    lines += [f"print v(xstage.{net})" for net in nets]
    lines += [f"print v({port.lower()})" for port in PORTS[8:12]]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(devices, voltages, point, pdk_root):
    """Each device alone, with every terminal held by its own source at the stage's voltage."""
    lines = ["* devices of the stage alone at their bias in reset", *header(point, pdk_root)]
    for device in devices:
        nodes = []
        for role, net in zip("dgsb", device.terminals):
            node = f"{device.name.lower()}_{role}"
            lines.append(f"v{node} {node} 0 {voltages[net]:.12g}")
            nodes.append(node)
        lines.append(f"x{device.name.lower()} {' '.join(nodes)} {device.model} {device.parameters}")
    lines += [".control", "set numdgt=12", "op"]
    for device in devices:
        for role in "dgsb":
            node = f"{device.name.lower()}_{role}"
            lines.append(f"let into_{node} = -i(v{node})")
            lines.append(f"print into_{node}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def values(log, name):
    problems = [line.strip() for line in log.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "no convergence" in line.lower()]
    if problems:
        raise CurrentError(f"{name}: " + " | ".join(problems[:3]))
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(folder, deck, pdk_root, name):
    folder = sizing.run_folder(folder, deck, pdk_root)
    return values(characterise.run_ngspice(folder, "deck.sp", pdk_root, name, NGSPICE_LIMIT_S), name)


def stage_state(netlist, devices, point, code, work, pdk_root):
    """Supply current and net voltages of the stage in reset."""
    found = run(Path(work) / "stage", stage_deck(netlist, devices, point, code, pdk_root), pdk_root, "stage")
    voltages = {pin.lower(): value for pin, value in levels(code).items()}
    voltages.update({"vdd": VDD, "vss": 0.0, "0": 0.0})
    for device in devices:
        for net in device.terminals:
            if net in voltages:
                continue
            key = f"v({net})" if net.upper() in PORTS else f"v(xstage.{net})"
            if key not in found:
                raise CurrentError(f"stage run printed no voltage of {net}")
            voltages[net] = found[key]
    if "supply" not in found:
        raise CurrentError("stage run printed no supply current")
    return found["supply"], voltages


def supplied(voltages):
    """Nets fed from VDD: VDD and every inner net above half the supply."""
    inputs = {pin.lower() for pin in PORTS[:8]}
    return {net for net, value in voltages.items() if net not in inputs and value > VDD / 2}


def contributions(devices, voltages, currents):
    """Current that each device draws from the nets fed by VDD, and whether it is on."""
    high = supplied(voltages)
    rows = []
    for device in devices:
        key = device.name.lower()
        into = {role: currents[f"into_{key}_{role}"] for role in "dgsb"}
        drawn = sum(into[role] for role, net in zip("dgsb", device.terminals) if net in high)
        gate = voltages[device.terminals[1]]
        on = gate > VDD / 2 if device.kind == "nmos" else gate < VDD / 2
        rows.append((device, on, drawn, into["g"]))
    return rows


# a net above this share of VDD but below half of it floats between off devices
STACKED = 0.1

# unit devices at rail biases: off with VDD across the channel, on with VDD across the gate
# oxide, and off with both diffusions at the other rail from the gate
UNITS = {
    "n_off": ("sg13_lv_nmos", "vdd 0 0 0", "d", 1),
    "p_off": ("sg13_lv_pmos", "0 vdd vdd vdd", "d", -1),
    "n_gate": ("sg13_lv_nmos", "0 vdd 0 0", "g", 1),
    "p_gate": ("sg13_lv_pmos", "vdd 0 vdd vdd", "g", -1),
    "n_overlap": ("sg13_lv_nmos", "vdd 0 vdd 0", "g", -1),
    "p_overlap": ("sg13_lv_pmos", "0 vdd 0 vdd", "g", 1),
}


def geometry(device):
    """Width and length of a device in um; the storage capacitors are longer than the rest."""
    found = []
    for key in ("w", "l"):
        match = re.search(rf"\b{key}=([0-9.]+)u\b", device.parameters)
        if not match:
            raise CurrentError(f"{device.name}: no {key} in um")
        found.append(float(match[1]))
    return tuple(found)


def unit_name(case, size):
    width, length = size
    return f"{case}_w{round(width * 1000)}_l{round(length * 1000)}"


def unit_deck(sizes, point, pdk_root):
    lines = ["* unit devices at rail biases", *header(point, pdk_root)]
    for case, (model, rails, _, _) in UNITS.items():
        for size in sizes:
            name = unit_name(case, size)
            nodes = []
            for role, rail in zip("dgsb", rails.split()):
                node = f"{name}_{role}"
                lines.append(f"v{node} {node} 0 {VDD if rail == 'vdd' else 0:g}")
                nodes.append(node)
            lines.append(f"x{name} {' '.join(nodes)} {model} w={size[0]:g}u l={size[1]:g}u ng=1")
    lines += [".control", "set numdgt=12", "op"]
    for case, (_, _, role, _) in UNITS.items():
        for size in sizes:
            name = unit_name(case, size)
            lines += [f"let {name} = -i(v{name}_{role})", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_currents(sizes, point, work, pdk_root):
    """Current of a device of each case and width alone, positive when drawn from VDD: into the
    drain of an off NMOS, out of the drain of an off PMOS, into the gate of an on NMOS and out of
    the gate of an on PMOS."""
    found = run(Path(work) / "units", unit_deck(sizes, point, pdk_root), pdk_root, "units")
    currents = {}
    for case, (_, _, _, sign) in UNITS.items():
        for size in sizes:
            name = unit_name(case, size)
            if name not in found:
                raise CurrentError(f"unit run printed no current of {name}")
            currents[case, size] = sign * found[name]
    return currents


def hand_terms(devices, voltages, units):
    """Each device's term of the hand sum, from its width and the unit current of its case.
    Every net is taken at the rail nearest its voltage in reset. An off device whose low end is
    a floating net well above VSS is the upper device of an off stack, and is left out."""
    high = supplied(voltages)
    inputs = {pin.lower() for pin in PORTS[:8]}
    terms = []
    for device in devices:
        drain, gate, source, _ = device.terminals
        gate_high = voltages[gate] > VDD / 2
        ends = [net in high for net in (drain, source)]
        low_ends = [voltages[net] < STACKED * VDD for net in (drain, source)]
        case = None
        if device.kind == "nmos" and not gate_high:
            if any(ends) and any(low_ends):
                case = "n_off"
            elif all(ends):
                case = "n_overlap"
        elif device.kind == "pmos" and gate_high:
            if any(ends) and any(low_ends):
                case = "p_off"
            elif all(low_ends):
                case = "p_overlap"
        elif device.kind == "pmos" and all(ends) and gate not in high:
            case = "p_gate"
        elif device.kind == "nmos" and gate in high and gate not in inputs and all(low_ends):
            case = "n_gate"
        if case:
            terms.append((device, case, units[case, geometry(device)]))
    return terms


def check(netlist, point, code, work, pdk_root):
    """The stage's current in reset and the sum of its devices' currents at the same bias."""
    devices = read_devices(netlist)
    stage, voltages = stage_state(netlist, devices, point, code, work, pdk_root)
    found = run(Path(work) / "devices", device_deck(devices, voltages, point, pdk_root), pdk_root, "devices")
    missing = [device.name for device in devices for role in "dgsb"
               if f"into_{device.name.lower()}_{role}" not in found]
    if missing:
        raise CurrentError(f"device run printed no current of {', '.join(sorted(set(missing)))}")
    sizes = sorted({geometry(device) for device in devices})
    hand = hand_terms(devices, voltages, unit_currents(sizes, point, work, pdk_root))
    return stage, contributions(devices, voltages, found), hand


def states(rows):
    """Drawn current of the off devices, the on PMOS and the on NMOS."""
    sums = {"off": 0.0, "on pmos": 0.0, "on nmos": 0.0}
    for device, on, drawn, _ in rows:
        sums[f"on {device.kind}" if on else "off"] += drawn
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(description="reset current of ASVHB_OR2 against its devices alone")
    parser.add_argument("--netlist", default=DEFAULT_NETLIST)
    parser.add_argument("--work", default=DEFAULT_WORK)
    parser.add_argument("--codes", nargs="+", default=list(CODES), choices=list(CODES))
    parser.add_argument("--devices", action="store_true", help="print the current of every device")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CurrentError("PDK_ROOT is not set")

    print("point            code  stage_pA    devices_pA  off_pA      on_pmos_pA  on_nmos_pA  hand_pA     hand/stage")
    for point in POINTS:
        for code in args.codes:
            folder = Path(args.work) / f"{point[0]}_{point[1]:g}C" / code
            stage, rows, hand = check(ROOT / args.netlist, point, code, folder, pdk_root)
            exact = sum(drawn for _, _, drawn, _ in rows)
            parts = states(rows)
            total = sum(current for _, _, current in hand)
            print(f"{point[0]} {point[1]:>4g} C 1.2 V  {code}  {stage * 1e12:10.4f}  {exact * 1e12:10.4f}  "
                  f"{parts['off'] * 1e12:10.4f}  {parts['on pmos'] * 1e12:10.4f}  {parts['on nmos'] * 1e12:10.4f}  "
                  f"{total * 1e12:10.4f}  {total / stage:10.4f}")
            if args.devices:
                cases = {device.name: (case, current) for device, case, current in hand}
                for device, on, drawn, gate in sorted(rows, key=lambda row: -abs(row[2])):
                    case, current = cases.get(device.name, ("-", 0.0))
                    print(f"    {device.name:6s} {device.kind} {'on ' if on else 'off'} "
                          f"{' '.join(device.terminals):24s} drawn {drawn * 1e12:10.4f} pA  "
                          f"gate {gate * 1e12:10.4f} pA  hand {case:9s} {current * 1e12:10.4f} pA")
    return 0


if __name__ == "__main__":
    sys.exit(main())

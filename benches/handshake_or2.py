import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "benches/handshake_or2.py"
DECK = ROOT / "benches" / "handshake_or2.sp"
CELL = "ASVHB_OR2"
SOURCES = ("a", "b")
SINKS = ("fast", "slow")

# the code counter of the environment steps A and B in this order, and the committed bench ends on
# its first code again, so that the slow sink also meets that code with RACK low
ORDER = ((0, 0), (1, 0), (1, 1), (0, 1))
CODES = ORDER + ORDER[:1]

# the outputs are judged from a while after the last edge that opens a stall, because each edge
# couples into the storage nodes and the outputs for a moment
SETTLE = "5n"
HELD_BEFORE = "10n"
ENDING = "1n"

# an output more than half the supply from its level in a stall is a logic error
ERROR_PCT = 50

STATE_FIGURES = (("stall", "ns", False), ("droop", "pct", True), ("held", "pct", True), ("output", "pct", True))


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    first: str
    sink: str

    @property
    def name(self):
        return f"{self.first}first_sink{self.sink}"

    @property
    def second(self):
        return "b" if self.first == "a" else "a"

    def late(self, code):
        """Validity lags its data on the codes of one parity, which differs between the orders."""
        a, b = code
        return (a != b) == (self.first == "a")


@dataclass(frozen=True)
class Window:
    cycle: int
    state: str
    opening: tuple
    closing: tuple
    valid: bool


def output(code):
    return "t" if any(code) else "f"


def state(loop, code, first, second, rack, valid):
    """A stall state, named by the codes of A and B, RACK and the output."""
    values = dict(zip(SOURCES, code))
    held = {loop.first: first, loop.second: second}
    inputs = "".join(f"{source}{('t' if values[source] else 'f') if held[source] else 'n'}" for source in SOURCES)
    return f"{inputs}_r{rack}_q{output(code) if valid else 'n'}"


class Bench:
    def __init__(self, loops=None, codes=CODES):
        self.loops = list(loops) if loops is not None else [Loop(first, sink) for sink in SINKS for first in SOURCES]
        self.codes = tuple(codes)
        if not self.loops or not self.codes:
            raise BenchError("a bench needs at least one loop and one code")
        for before, after in zip(self.codes, self.codes[1:]):
            if ORDER[(ORDER.index(before) + 1) % len(ORDER)] != after:
                raise BenchError(f"the counter cannot step from {before} to {after}")
        for loop in self.loops:
            if loop.first not in SOURCES or loop.sink not in SINKS:
                raise BenchError(f"no loop {loop}")
        if len({loop.name for loop in self.loops}) != len(self.loops):
            raise BenchError("two loops of one name")

    @property
    def cycles(self):
        return len(self.codes)

    def windows(self, loop):
        """The stalls of one loop, each between two edges of its environment."""
        found = []
        for k, code in enumerate(self.codes, 1):
            def stall(first, second, rack, valid, opening, closing):
                found.append(Window(k, state(loop, code, first, second, rack, valid), opening, closing, valid))

            if loop.sink == "fast":
                idle = ("rst", "rise", 1) if k == 1 else ("rack", "rise", k - 1)
                stall(False, False, 1, False, idle, ("first", "rise", k))
                stall(True, False, 1, False, ("first", "rise", k), ("second", "rise", k))
                stall(True, True, 0, True, ("rack", "fall", k), ("first", "fall", k))
                stall(False, True, 0, True, ("first", "fall", k), ("second", "fall", k))
            else:
                # RACK is still high from reset when the first code arrives
                stall(True, False, 1 if k == 1 else 0, False, ("first", "rise", k), ("second", "rise", k))
                if k > 1:
                    stall(True, True, 0, False, ("second", "rise", k), ("rack", "rise", k - 1))
                stall(False, True, 1, True, ("first", "fall", k), ("second", "fall", k))
                stall(False, False, 1, True, ("second", "fall", k), ("rack", "fall", k))
        return found

    def transitions(self, loop):
        """Each output transition of one loop, with the edge that starts it and the output edges that end it."""
        found = []
        for k in range(1, self.cycles + 1):
            if loop.sink == "fast":
                evaluate = ("second", "rise", k)
                release = ("vsecond", "fall", k)
            else:
                evaluate = ("second", "rise", 1) if k == 1 else ("rack", "rise", k - 1)
                release = ("rack", "fall", k)
            found.append((evaluate, (("valid", "rise", k), ("lack", "fall", k), ("rvalq", "rise", k))))
            found.append((release, (("valid", "fall", k), ("lack", "rise", k), ("rvalq", "fall", k))))
        return found

    def plan(self):
        """Names of the measured edges, and the stalls and transitions of every loop with their edges."""
        edges = {}

        def edge(i, spec):
            if (i, spec) not in edges:
                edges[(i, spec)] = f"e{len(edges) + 1}"
            return edges[(i, spec)]

        stalls = []
        moves = []
        for i, loop in enumerate(self.loops, 1):
            for w, window in enumerate(self.windows(loop), 1):
                stalls.append((i, f"{i}w{w}", window, edge(i, window.opening), edge(i, window.closing)))
            for t, (trigger, targets) in enumerate(self.transitions(loop), 1):
                start = edge(i, trigger)
                for target in targets:
                    moves.append((i, f"delay{i}t{t}{target[0]}", start, edge(i, target)))
        return edges, stalls, moves

    def states(self):
        return sorted({window.state for loop in self.loops for window in self.windows(loop)})

    def circuit(self):
        start_a, start_b = self.codes[0]
        lines = [
            "VDD vdd 0 {vdd}",
            "VRST rst_n 0 pwl(0 0 {release} 0 {release + ramp} {vdd})",
            "VGO go 0 pwl(0 0 {start} 0 {start + ramp} {vdd})",
        ]
        for loop in self.loops:
            n = loop.name
            if loop.sink == "fast":
                delays = {loop.first: "middle", loop.second: "long", "sink": "short"}
            else:
                delays = {loop.first: "short", loop.second: "middle", "sink": "long"}
            late = "odd" if loop.first == "a" else "even"
            codes = " and ".join(f"{a}{b}" for a, b in ORDER if loop.late((a, b)))
            lines += [
                "",
                f"* {loop.first.upper()} first on both edges, sink {loop.sink}er than both sources, "
                f"validity after its data on the codes {codes}",
                f"xcode_{n} lack_{n} code_a_{n} code_b_{n} odd_{n} even_{n} hs_code step={{step}} "
                f"first={start_a} second={start_b}",
            ]
            for source in SOURCES:
                lines.append(f"xs{source}_{n} lack_{n} go code_{source}_{n} {late}_{n} {source}_t_{n} "
                             f"{source}_f_{n} lval{source}_{n} hs_source rise={{{delays[source]}}} "
                             f"fall={{{delays[source]}}} lag={{lag}} ramp={{ramp}}")
            lines += [
                f"xsink_{n} q_t_{n} q_f_{n} rack_{n} hs_sink delay={{{delays['sink']}}} ramp={{ramp}}",
                f"x{n} a_t_{n} a_f_{n} b_t_{n} b_f_{n} lvala_{n} lvalb_{n} rack_{n} rst_n "
                f"q_t_{n} q_f_{n} lack_{n} rvalq_{n} vdd 0 {CELL}",
            ]
            lines += [f"c{pin}_{n} {pin}_{n} 0 {{cload}}" for pin in ("q_t", "q_f", "lack", "rvalq")]
            lines.append("* leakage stress into each storage node, towards the rail that it does not hold")
            for node, rail in (("s_t", "q_t"), ("s_f", "q_f")):
                lines.append(f"b{node}_{n} x{n}.{node} 0 i = {{stress}} * "
                             f"tanh(({{vdd}} / 2 - v({rail}_{n})) / ({{vdd}} / 20))")
        return lines

    def control(self):
        lines = [
            ".control",
            "run",
            "let vd = vsupply",
            "let half = vd / 2",
            "let last = length(time) - 1",
            "let prev = last - 1",
            f"let planned = {self.cycles}",
            "let rst = v(rst_n)",
            "",
            "* signals of each loop by role, with each input as the greater of its rails",
        ]
        for i, loop in enumerate(self.loops, 1):
            n = loop.name
            first, second = loop.first, loop.second
            lines += [
                f"let first{i} = {greater(f'v({first}_t_{n})', f'v({first}_f_{n})')}",
                f"let second{i} = {greater(f'v({second}_t_{n})', f'v({second}_f_{n})')}",
                f"let vsecond{i} = v(lval{second}_{n})",
                f"let rack{i} = v(rack_{n})",
                f"let valid{i} = {greater(f'v(q_t_{n})', f'v(q_f_{n})')}",
                f"let lack{i} = v(lack_{n})",
                f"let rvalq{i} = v(rvalq_{n})",
            ]

        lines += ["", "* completed cycles, one for each return of the output to null", "let short = 0"]
        for i, loop in enumerate(self.loops, 1):
            lines += [
                f"let high = valid{i} gt half",
                "let falls = high[0,$&prev] gt high[1,$&last]",
                f"let cycles_{loop.name} = floor(mean(falls) * length(falls) + 0.5)",
                f"let short = short + (cycles_{loop.name} ne planned)",
            ]
        lines += ["", "* the loop that ran farthest from the planned cycles, a short one before a long one"]
        lines += pick("fewest", [f"cycles_{loop.name}" for loop in self.loops], False)
        lines += pick("most", [f"cycles_{loop.name}" for loop in self.loops], True)
        lines += ["let cycles = fewest", "if fewest eq planned", "  let cycles = most", "end"]
        lines += [
            "print " + " ".join(f"cycles_{loop.name}" for loop in self.loops) + " cycles",
            "",
            "* the edges are indexed by cycle, so they are measured only when every loop ran the planned cycles",
            "if short eq 0",
            "",
            "* a failed meas leaves its vector as it was, so each one is first set to a value that no edge gives",
            "let void = -1e30",
            "let lost = 0",
        ]

        edges, stalls, moves = self.plan()
        by_state = {}
        delays = {}
        for i, loop in enumerate(self.loops, 1):
            n = loop.name
            lines += ["", f"* loop {n}: edges of the environment and of the outputs"]
            for (owner, (signal, sense, k)), name in edges.items():
                if owner == i:
                    vector = signal if signal == "rst" else f"{signal}{i}"
                    lines += [f"let {name} = void",
                              f"meas tran {name} when {vector}=$&half {sense}={k}",
                              f"let lost = lost + ({name} eq void)"]
            storage = (f"v(x{n}.s_t)", f"v(x{n}.s_f)")
            outputs = (f"v(q_t_{n})", f"v(q_f_{n})", f"lack{i}", f"rvalq{i}")
            lines += [
                f"* loop {n}: departure of the storage nodes and of the outputs towards the other rail",
                f"let high_t{i} = vd - {storage[0]}",
                f"let high_f{i} = vd - {storage[1]}",
                f"let low_t{i} = {storage[0]}",
                f"let low_f{i} = {storage[1]}",
            ]
            lines += [f"let sn{i} = {greater(f'high_t{i}', f'high_f{i}')}",
                      f"let st{i} = {greater(f'low_t{i}', f'high_f{i}')}",
                      f"let sf{i} = {greater(f'high_t{i}', f'low_f{i}')}"]
            lines += departure(f"on{i}", outputs, (0, 0, 1, 0))
            lines += departure(f"ot{i}", outputs, (1, 0, 0, 1))
            lines += departure(f"of{i}", outputs, (0, 1, 0, 1))
            lines += departure("both", outputs[:2], (0, 0))
            lines += [f"let both = v(q_t_{n}) + v(q_f_{n}) - both",
                      f"let errors_{n} = vecmax(both) gt half"]
            for owner, tag, window, opening, closing in stalls:
                if owner != i:
                    continue
                code = self.codes[window.cycle - 1]
                level = output(code) if window.valid else "n"
                lag = " + lag" if loop.late(code) and window.opening[0] in ("first", "second") else ""
                true_side = "low" if level == "t" else "high"
                false_side = "low" if level == "f" else "high"
                lines += [
                    f"* {window.state}, cycle {window.cycle}",
                    f"let from{tag} = {opening} + {SETTLE}{lag}",
                    f"let to{tag} = {closing} - {ENDING}",
                    f"let at{tag} = {closing} - {HELD_BEFORE}",
                    f"let droop_t{tag} = void",
                    f"let droop_f{tag} = void",
                    f"let output{tag} = void",
                    f"let held{tag} = void",
                    f"meas tran droop_t{tag} max {true_side}_t{i} from=$&{opening} to=$&{closing}",
                    f"meas tran droop_f{tag} max {false_side}_f{i} from=$&{opening} to=$&{closing}",
                    f"meas tran output{tag} max o{level}{i} from=$&from{tag} to=$&to{tag}",
                    f"meas tran held{tag} find s{level}{i} at=$&at{tag}",
                    f"let lost = lost + (droop_t{tag} eq void) + (droop_f{tag} eq void)"
                    f" + (output{tag} eq void) + (held{tag} eq void)",
                    f"let stall{tag} = ({closing} - {opening}) * 1e9",
                    f"let droop{tag} = {greater(f'droop_t{tag}', f'droop_f{tag}')} / vd * 100",
                    f"let output{tag} = output{tag} / vd * 100",
                    f"let held{tag} = held{tag} / vd * 100",
                    f"let errors_{n} = errors_{n} + (output{tag} gt {ERROR_PCT})",
                ]
                for figure, _, _ in STATE_FIGURES:
                    by_state.setdefault(window.state, {}).setdefault(figure, []).append(f"{figure}{tag}")
            lines.append(f"* loop {n}: delay from the edge that starts each transition to each output edge")
            for owner, name, start, end in moves:
                if owner == i:
                    lines.append(f"let {name} = ({end} - {start}) * 1e9")
                    delays.setdefault(n, []).append(name)

        printed = []
        lines += ["", "* figures of each stall state, over every loop and cycle that holds it"]
        for name in sorted(by_state):
            for figure, unit, greatest in STATE_FIGURES:
                lines += pick(f"{figure}_{name}_{unit}", by_state[name][figure], greatest)
                printed.append(f"{figure}_{name}_{unit}")
        lines += ["", "* greatest delay of each loop"]
        for loop in self.loops:
            lines += pick(f"delay_{loop.name}_ns", delays[loop.name], True)
            printed += [f"delay_{loop.name}_ns", f"errors_{loop.name}"]
        lines += ["", "* worst of every state and loop"]
        for figure, unit, greatest in STATE_FIGURES:
            lines += pick(f"{figure}_{unit}", [f"{figure}_{name}_{unit}" for name in sorted(by_state)], greatest)
        lines += pick("delay_ns", [f"delay_{loop.name}_ns" for loop in self.loops], True)
        lines.append("let errors = " + " + ".join(f"errors_{loop.name}" for loop in self.loops))
        lines += [
            "",
            "* a lost measure withholds every figure, so that each row of the run fails for want of it",
            "if lost eq 0",
            "  print stall_ns delay_ns droop_pct held_pct output_pct errors",
        ]
        lines += [f"  print {name}" for name in printed]
        lines += [
            "else",
            "  echo handshake_or2: $&lost measures failed and no figure is printed",
            "end",
            "else",
            "  echo handshake_or2: a loop ran other than $&planned cycles and only the cycles are printed",
            "end",
            ".endc",
        ]
        return lines

    def deck(self):
        lines = [
            f"* ASVHB_OR2 handshake bench, written by {GENERATOR}",
            ".include handshake_env.sp",
            "",
            "* loop timing",
            "* every stall lasts middle - short or long - middle, and phase is the time allowed for one output",
            f"* transition, so the {self.cycles} cycles of each loop fit in the run only if every transition ends "
            "inside its phase",
            ".param short=20n middle=250n long=480n lag=10n step=15n phase=50n ramp=0.1n",
            ".param release=10n start=20n",
            f".param tstop={{start + {2 * self.cycles}*(long + lag + phase)}}",
            ".param stress=10n cload=5f",
            ".csparam vsupply={vdd}",
            ".csparam lag={lag}",
            "",
        ]
        lines += self.circuit()
        lines += [
            "",
            "* steps of up to 5 ns keep the stalls cheap",
            ".options reltol=1e-4",
            ".tran 0.1n {tstop} 0 5n",
            "",
        ]
        lines += self.control()
        lines.append(".end")
        return "\n".join(lines) + "\n"


def greater(a, b):
    return f"({a} + {b} + abs({a} - {b})) / 2"


def departure(name, nodes, levels):
    """Lines that make a vector of the largest departure of some nodes from their levels (0 or 1),
    towards the other rail."""
    terms = [node if level == 0 else f"(vd - {node})" for node, level in zip(nodes, levels)]
    lines = [f"let {name} = {terms[0]}"]
    return lines + [f"let {name} = {greater(name, term)}" for term in terms[1:]]


def pick(name, terms, greatest):
    lines = [f"let list = vector({len(terms)})"]
    lines += [f"let list[{j}] = {term}" for j, term in enumerate(terms)]
    return lines + [f"let {name} = {'vecmax' if greatest else 'vecmin'}(list)"]


MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)(?:\s+at=\s+(\S+))?\s*$")
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
ROLES = {"first": "first input", "second": "second input", "rack": "RACK", "rst": "RST_N"}


def stall_report(deck_text, log_text, bench=None):
    """Each stall of a run of the bench, worst droop first, with the node and the time of its peak."""
    bench = bench or Bench()
    supply = SUPPLY.search(deck_text)
    if not supply:
        raise BenchError("the deck gives no .param vdd")
    vdd = float(supply[1])
    values = {}
    peaks = {}
    for line in log_text.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            values[match[1]] = float(match[2])
            if match[3]:
                peaks[match[1]] = float(match[3])
    _, stalls, _ = bench.plan()
    rows = []
    for i, tag, window, opening, closing in stalls:
        loop = bench.loops[i - 1]
        code = bench.codes[window.cycle - 1]
        for node in ("t", "f"):
            name = f"droop_{node}{tag}"
            if name not in peaks or opening not in values:
                raise BenchError(f"the log has no {name} or no {opening}")
            signal, sense, _ = window.opening
            source = {"first": loop.first, "second": loop.second}.get(signal)
            edge = f"{source.upper()} {sense}" if source else f"{ROLES[signal]} {sense}"
            rows.append((values[name] / vdd * 100, f"S_{node.upper()}", window.state, loop.name, window.cycle,
                         "late" if loop.late(code) else "with data", edge, (peaks[name] - values[opening]) * 1e9))
    return sorted(rows, reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the handshake bench of ASVHB_OR2")
    parser.add_argument("--check", action="store_true", help="fail if the committed bench is not the one written")
    parser.add_argument("--stalls", metavar="FOLDER",
                        help="list the stalls of a run of the committed bench (its run.sp and run.log), worst droop first")
    parser.add_argument("--top", type=int, default=None, help="list only this many stalls")
    args = parser.parse_args(argv)
    if args.stalls:
        folder = Path(args.stalls)
        try:
            rows = stall_report((folder / "run.sp").read_text(), (folder / "run.log").read_text())
        except (OSError, BenchError) as error:
            print(f"handshake_or2: {error}", file=sys.stderr)
            return 1
        print(f"{'droop %':>8}  node  {'state':10}  {'loop':15}  cycle  {'validity':9}  {'opening edge':17}  peak after it (ns)")
        for droop, node, state_name, loop, cycle, validity, edge, peak in rows[:args.top]:
            print(f"{droop:8.3f}  {node:4}  {state_name:10}  {loop:15}  {cycle:5}  {validity:9}  {edge:17}  {peak:.2f}")
        return 0
    text = Bench().deck()
    if args.check:
        if DECK.read_text() != text:
            print(f"{DECK.relative_to(ROOT)} is not the bench that {GENERATOR} writes", file=sys.stderr)
            return 1
        return 0
    DECK.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

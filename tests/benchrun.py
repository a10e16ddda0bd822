import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONFIG = ROOT / "signoff" / "snugring.toml"
KIT = "ihp-sg13g2"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def limit(figure, side):
    """The one min or max that every spec row of a bench figure gives."""
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["figure"] == figure]
    values = {row.get(side) for row in rows}
    if not rows or len(values) != 1 or None in values:
        raise ValueError(f"no single {side} for {figure} in {CONFIG.name}")
    return values.pop()


def simulate(text, cell, folder, title, process="tt", temperature=25, supply=1.2, overrides="",
             edits=(), includes=(), timeout=600):
    """Log of a bench deck on one netlist, or a list of them, at one point, with the lines that make it worthless.

    The deck's first line is replaced by title and the models, temperature, supply and netlists
    that signoff would give, and each edit must match exactly once.
    """
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    cells = [cell] if isinstance(cell, Path) else list(cell)
    for one in cells:
        if not one.is_file():
            raise FileNotFoundError(one)
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"{title} holds {text.count(old)} copies of {old!r}")
        text = text.replace(old, new)
    lines = text.splitlines()
    if lines[-1].strip().lower() != ".end":
        raise ValueError(f"{title} does not end in .end")
    for name in includes:
        shutil.copyfile(BENCHES / name, folder / name)

    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\nset numdgt=10\n")
    header = [
        f"* {title} on {', '.join(one.name for one in cells)}",
        f'.lib "{kit}/libs.tech/ngspice/models/cornerMOSlv.lib" mos_{process}',
        f".temp {temperature}",
        f".param vdd={supply}",
    ] + [f'.include "{one}"' for one in cells]
    (folder / "run.sp").write_text("\n".join(header + lines[1:-1] + [overrides, ".end"]) + "\n")

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [line.strip() for line in log.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "failed!" in line
                or "singular matrix" in line.lower() or "timestep too small" in line.lower()]
    if done.returncode != 0:
        problems.append(f"exit {done.returncode}")
    return log, problems


def figures(log):
    """The 'name = value' lines of a log; a value that is no number fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise RuntimeError(f"no value for {', '.join(bad)}")
    return found

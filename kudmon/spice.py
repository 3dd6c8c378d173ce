"""Running the project's ngspice decks from its command benches.

A command bench (benches/trimmed.py, benches/loop.py) writes decks that start
with signoff's $SIGNOFF_HEADER (models, corner, temperature, mismatch sample)
and $SIGNOFF_NETLIST (the leaf cells), then a deck of benches/. This module
inlines a deck's `.include $ROOT/...` lines, runs ngspice in the run folder
and reads the figures that the deck prints as `name = number`.

A run that fails is an error, never a figure: ngspice's non-zero exit, an
`Error` line, a measure that says `failed`, or an expected figure that is
missing or not a number.
"""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# ngspice's dialect for every run: HSPICE-compatible parsing of the kit, as in
# signoff's own runs, and one thread
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
SIGNOFF_VARS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class SimulationError(RuntimeError):
    """ngspice failed, or did not print a figure that was asked for."""


def expand_includes(text, root=ROOT, depth=0):
    """Inline every `.include $ROOT/PATH` line, recursively."""
    if depth > 8:
        raise SimulationError("includes nested more than 8 deep")
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if m:
            path = pathlib.Path(root) / m.group(1)
            if not path.is_file():
                raise SimulationError(f"included file {m.group(1)} is missing")
            out.append(f"* from {m.group(1)}")
            out.append(expand_includes(path.read_text(), root, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def set_params(text, **params):
    """Replace the deck's own `.param NAME=VALUE` lines for the names given."""
    for name, value in params.items():
        text, n = re.subn(rf"^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value}",
                          text, flags=re.M | re.I)
        if n != 1:
            raise SimulationError(f"the deck has {n} lines '.param {name}=...', not one")
    return text


def parse_figures(log, wanted):
    """The figures named in `wanted` from ngspice's output, as floats."""
    found = {}
    for line in log.splitlines():
        if re.search(r"\bfailed\b", line, re.I) or re.match(r"^\s*error\b", line, re.I):
            raise SimulationError(f"ngspice: {line.strip()}")
        m = FIGURE.match(line)
        if m and m.group(1) in wanted:
            if not NUMBER.match(m.group(2)):
                raise SimulationError(f"figure {m.group(1)} is not a number: {m.group(2)!r}")
            found[m.group(1)] = float(m.group(2))
    missing = [w for w in wanted if w not in found]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return found


def run(deck, folder, name, wanted, timeout=1800):
    """Write `deck` as FOLDER/NAME.sp, run ngspice there, return the wanted figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as e:
        raise SimulationError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from e
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode} (see {folder / name}.log)")
    return parse_figures(log, wanted)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    try:
        lines = [l.split() for l in path.read_text().splitlines() if l.strip()]
    except OSError as e:
        raise SimulationError(f"{path.name} cannot be read: {e.strerror or e}") from None
    if len(lines) < 3:
        raise SimulationError(f"{path.name}: fewer than two rows of data")
    head = lines[0]
    missing = [n for n in names if n not in head]
    if missing:
        raise SimulationError(f"{path.name}: no column {', '.join(missing)}")
    cols = {n: [] for n in names}
    for i, row in enumerate(lines[1:], 2):
        if len(row) != len(head):
            raise SimulationError(f"{path.name}, line {i}: {len(row)} fields, not {len(head)}")
        for n in names:
            try:
                cols[n].append(float(row[head.index(n)]))
            except ValueError:
                raise SimulationError(f"{path.name}, line {i}: {n} is not a number") from None
    return cols


def signoff_deck(name, temp=None, **params):
    """A deck of benches/ behind signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
    body = expand_includes((ROOT / "benches" / name).read_text())
    if params:
        body = set_params(body, **params)
    head = [f"* {name}", f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    if temp is not None:
        head.append(f".temp {temp}")
    return "\n".join(head + body.splitlines()[1:]) + "\n"


def require_signoff_env(prog, environ=None):
    """Exit with a message when a command bench runs outside signoff."""
    environ = os.environ if environ is None else environ
    for var in SIGNOFF_VARS:
        if not environ.get(var):
            raise SystemExit(f"{prog}: {var} is not set (run it through signoff)")

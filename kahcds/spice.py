import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURES = ("error", "simulation interrupted", "timestep too small", "no simulations run",
            "cannot recover", "singular matrix")
# d_cosim only warns when it cannot load its logic, and the run goes on with the outputs held
COSIM_FAILURES = ("unable to open input file", "mismatched xspice/co-simulator")
COSIM_LOGIC = re.compile(r'd_cosim\b.*?sim_args\s*=\s*\[\s*"([^"]+)"', re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def corner_files():
    """Header and cell netlist that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist


def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    if not value:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def write_init(folder, loose=True):
    """Run-folder .spiceinit: the one signoff set up, and the kit's trtol back for XSPICE.

    ngspice drops trtol to 1 as soon as a deck holds an XSPICE device, which made a
    conversion take seven times as many time points; the bridges already place a
    breakpoint at every logic edge."""
    shared = os.environ.get("SPICE_USERINIT_DIR")
    if not shared or not (Path(shared) / ".spiceinit").is_file():
        raise SimulationError("SPICE_USERINIT_DIR names no .spiceinit; run this bench through signoff")
    lines = [f"source {Path(shared) / '.spiceinit'}"] + (["set xtrtol=7"] if loose else [])
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, folder, name, expect=(), timeout=3600, loose=True):
    """Run one ngspice deck in its own folder and return the figures it printed.

    A deck that stops on 'timestep too small' is run once more with ngspice's strict XSPICE
    trtol, which is slower but got past every such stop seen so far."""
    try:
        return _run(deck, folder, name, expect, timeout, loose)
    except SimulationError as error:
        if not loose or "timestep too small" not in str(error).lower():
            raise
    return _run(deck, folder, name, expect, timeout, False)


def check_cosim_logic(deck, folder, name):
    """Fail before the run when d_cosim's logic is not where ngspice will look for it.

    ngspice lowercases the .model line, so the file must exist under the lowercased path, and
    with its file missing a run can stall instead of stopping."""
    for named in COSIM_LOGIC.findall(deck):
        path = Path(named.lower())
        if not (path if path.is_absolute() else Path(folder) / path).is_file():
            raise SimulationError(f"{name}: unable to open input file {named}, read by ngspice as {named.lower()}")


def _run(deck, folder, name, expect, timeout, loose):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    check_cosim_logic(deck, folder, name)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    write_init(folder, loose)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log_file,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout)
    log = log_path.read_text(errors="replace")
    problems = [line for line in log.splitlines()
                if not FIGURE.match(line)
                and (any(word in line.lower() for word in COSIM_FAILURES)
                     or any(word in line.lower() for word in FAILURES)
                     and "warning" not in line.lower() and "osdi" not in line.lower())]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {detail} (log in {folder / (name + '.log')})")
    figures = parse_figures(log)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError(f"{name}: no value printed for {', '.join(missing)}")
    return figures

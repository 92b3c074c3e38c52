# =============================================================================
# spice.py : block decks run through ngspice for the model
# =============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

from .measure import MeasureError
from .measure.netlist import logical_lines

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "benches" / "model"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")

# ngspice reports these and goes on; a run that shows one is void
FATAL = ("error", "could not find", "unknown subckt", "timestep too small",
         "singular matrix", "no such vector", "aborted", "simulation interrupted")


# ---- Run environment ------------------------------------------------------------

class Setup:
    """Run folder, corner values, header and netlist that signoff prepared."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        self.temp_c = float(environ["SIGNOFF_TEMP"])
        self.vref = float(environ.get("SIGNOFF_VREF") or 1.0)
        self.vcm = float(environ.get("SIGNOFF_VCM") or 0.9)
        self.cells = cells_of(self.netlist)


def cells_of(netlist):
    """Names of the subcircuits that a netlist defines."""
    names = []
    for line in logical_lines(netlist):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.append(words[1].lower())
    return names


# ---- Decks --------------------------------------------------------------------

def write_deck(setup, name, title, lines):
    """A deck in the run folder that includes the header, the netlist and `lines`."""
    text = [title,
            f".include {setup.header}",
            f".include {setup.netlist}",
            *lines,
            ".end", ""]
    path = setup.folder / f"{name}.sp"
    path.write_text("\n".join(text))
    return path


def fixture(name):
    path = FIXTURES / f"{name}.sp"
    if not path.is_file():
        raise MeasureError(f"{path}: no such fixture")
    return f".include {path}"


def parameters(values):
    return [f".param {name}={value:.9g}" for name, value in values.items()]


def converter(setup):
    """benches/include/converter.sp as a command deck must see it.

    The file includes every block's schematic. Those that the netlist already
    defines (the drawn blocks extracted) are dropped, as signoff drops them from
    a plain deck, and the rest are made absolute. $ROOT names the project."""
    source = ROOT / "benches" / "include" / "converter.sp"
    if not source.is_file():
        raise MeasureError(f"{source}: no such file")
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (source.parent / words[1]).resolve()
            if target.stem.lower() in setup.cells:
                continue
            if not target.is_file():
                raise MeasureError(f"{source}: includes {words[1]}, which is missing")
            line = f".include {target}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    missing = {"sampler", "cdac", "tcc_stage", "tcc_latch", "refgen", "clkgen"} - set(setup.cells)
    if missing:
        raise MeasureError("the netlist lacks " + ", ".join(sorted(missing)))
    controller = ROOT / "build" / "rtl" / "sugtar_ctrl_cal1.vvp"
    if not controller.is_file():
        raise MeasureError(f"{controller}: no such file (run make rtl)")
    path = setup.folder / "converter.sp"
    path.write_text("\n".join(lines) + "\n")
    return f".include {path}"


# ---- Running ------------------------------------------------------------------

def cpu_seconds():
    """User and system time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck):
    """Run one deck in batch mode and return the figures it printed.

    The log is kept beside the deck. A non-zero exit or any line that ngspice
    flags as an error voids the run. The bench's own time limit is signoff's."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL):
            raise MeasureError(f"{deck.name}: {line.strip()}")
    return figures(result.stdout)


def figures(text):
    """Every `name = number` line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, names, deck):
    """The named figures, each present and finite."""
    values = {}
    for name in names:
        value = found.get(name.lower())
        if value is None:
            raise MeasureError(f"{deck}: printed no {name}")
        if value != value or abs(value) == float("inf"):
            raise MeasureError(f"{deck}: {name} is {value}")
        values[name] = value
    return values

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TIMEOUT_S = 1800

# ngspice exits 0 after most of these, so the log is read for them
FAILURES = re.compile(
    r"\berror\b|failed|timestep too small|not available|unknown subckt|"
    r"could not find|can't find|no such|singular matrix|not a valid|ignored|\bnan\b",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    """A deck that did not run, or ran without giving what was asked of it."""


@dataclass
class Run:
    folder: Path
    log: str
    cpu_s: float


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    return {name: Path(os.environ[name]) for name in names}


def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def library_cells(text, defined, library):
    """Subcircuits of the kit's standard-cell library that the text instantiates and nothing defines."""
    wanted = {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)} - defined
    if not wanted:
        return ""
    cells = {}
    current = None
    for line in Path(library).read_text().splitlines():
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            current = start.group(1).lower() if start.group(1).lower() in wanted else None
            if current:
                cells[current] = []
        if current:
            cells[current].append(line)
            if re.match(r"\s*\.ends", line, re.IGNORECASE):
                current = None
    missing = wanted - set(cells)
    if missing:
        raise SimulationError(f"standard cells not in {library}: {', '.join(sorted(missing))}")
    return "\n".join("\n".join(cells[name]) for name in sorted(cells)) + "\n"


def compose(deck_text, header, netlist, root=ROOT, library=None):
    """The deck with the run's models and cells in place of its own: .lib lines and includes of
    listed cells are dropped, other includes are made absolute, and $ROOT is the project's root."""
    netlist_text = Path(netlist).read_text()
    listed = defined_subcircuits(netlist_text)
    lines = deck_text.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise SimulationError("deck has no title line")

    body = []
    included = []
    for line in lines[1:]:
        stripped = line.strip()
        if re.match(r"\.lib\b", stripped, re.IGNORECASE):
            continue
        include = re.match(r"\.include\s+\"?([^\s\"]+)\"?", stripped, re.IGNORECASE)
        if include:
            path = Path(include.group(1))
            if path.stem.lower() in listed:
                continue
            if not path.is_absolute():
                path = Path(root) / path
            if not path.is_file():
                raise SimulationError(f"included file {path} does not exist")
            included.append(path.read_text())
            line = f".include {path}"
        body.append(line.replace("$ROOT", str(root)))

    text = [lines[0], f".include {header}", f".include {netlist}"]
    defined = listed | defined_subcircuits("\n".join(included + body))
    if library is None:
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LIBRARY
    cells = library_cells("\n".join(included + body), defined, library)
    if cells:
        text.append(cells.rstrip("\n"))
    text.extend(body)
    return "\n".join(text) + "\n"


def check_log(log, source):
    for number, line in enumerate(log.splitlines(), start=1):
        if FAILURES.search(line):
            raise SimulationError(f"{source} line {number}: {line.strip()}")


def run(deck, name, outputs=(), deck_text=None, timeout=TIMEOUT_S):
    """Compose DECK for this run, simulate it in its own folder under $SIGNOFF_DIR and return the log.
    Raises SimulationError on an ngspice error, a non-zero exit, a failed measurement or a missing output."""
    places = environment()
    folder = places["SIGNOFF_DIR"] / name
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    if deck_text is None:
        deck_text = Path(deck).read_text()
    composed = compose(deck_text, places["SIGNOFF_HEADER"], places["SIGNOFF_NETLIST"])
    (folder / "deck.sp").write_text(composed)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)

    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {folder}/deck.log)")
    check_log(log, f"{folder}/deck.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: no {output} in {folder}")
    return Run(folder, log, cpu)


def figures(log, names, source="log"):
    """Values printed as 'name = number', each of NAMES exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{source}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{source}: {match.group(1)} is not a number: {match.group(2)}") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise SimulationError(f"{source}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found

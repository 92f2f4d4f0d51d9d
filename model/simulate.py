# ==============================================================================
# simulate.py          block decks through ngspice at one corner
# ==============================================================================

import dataclasses
import os
import re
import resource
import subprocess
from pathlib import Path

from .records import ModelError, read

ROOT = Path(__file__).resolve().parents[1]

# ngspice errors that void a run; a failed measure is caught by its missing figure
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


@dataclasses.dataclass
class Corner:
    name: str
    header: str
    netlist: Path
    folder: Path
    seed: str

    @classmethod
    def from_environment(cls, environment=os.environ):
        try:
            header = Path(environment["SIGNOFF_HEADER"])
            return cls(environment["SIGNOFF_CORNER"], read(header), Path(environment["SIGNOFF_NETLIST"]),
                       Path(environment["SIGNOFF_DIR"]), environment.get("SIGNOFF_SEED", ""))
        except KeyError as missing:
            raise ModelError(f"{missing.args[0]} is not set; the model bench runs under signoff")

    def mismatch_header(self, seed):
        """The corner's header with the kit's mismatch switched on and its own seed,
        as the sign-off writes it for a mismatch sample."""
        header, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", self.header)
        header, seeded = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", header)
        if switched != 1 or seeded != 1:
            raise ModelError(f"{self.name}: header has no MC_MM_SWITCH or seed line to set")
        return header


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def expand(path, parents=()):
    """Lines of a deck with the project's includes read in. A nested include
    is found beside the file that names it, else from the project's root."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), read(path))
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = os.path.expandvars(match[1])
        other = (path.parent / name) if (path.parent / name).exists() else ROOT / name
        if not other.exists():
            raise ModelError(f"{path}: include {name} not found")
        if other.resolve() not in parents:
            lines += expand(other, (*parents, path.resolve()))
    return lines


def without(lines, names):
    """The lines less every subcircuit in names, which the netlist defines."""
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif skipping and first == ".ends":
            skipping = False
        elif not skipping:
            kept.append(line)
    return kept


def link_cosim(text, folder):
    """ngspice lowers the case of a path in sim_args, so each design file is
    linked into the run folder under a lower-case name."""
    def link(match):
        place = folder / f"cosim{match.start()}"
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"
    return re.sub(r'(?im)^(\+?.*sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


def assemble(deck, header, netlist, folder, extra=()):
    """A deck as the sign-off runs it: header, the corner's cells, the deck
    without its own copies of those cells, extra lines, then the header's
    parameters again since the last .param wins over the deck's defaults."""
    lines = expand(Path(deck))
    title, body = lines[0], lines[1:]
    if not title.startswith("*"):
        raise ModelError(f"{deck}: first line is not a title")
    body = [line for line in without(body, subcircuits(read(netlist))) if line.strip().lower() != ".end"]
    parameters = [line for line in header.splitlines() if line.lower().startswith(".param")]

    # ngspice loses one of the last parameters defined twice where it stands
    # without braces, so a row of unused ones goes last, as in the sign-off.
    spare = ".param " + " ".join(f"model_spare{n}=0" for n in range(100))
    text = "\n".join([title, header.rstrip(), f'.include "{netlist}"', *body, *extra, *parameters, spare, ".end", ""])
    return link_cosim(text, folder)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    name: str
    folder: Path
    log: str
    cpu: float


def errors(text):
    found = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    found += [f"measure {match[1] or match[2]} failed" for match in FAILED_MEASURE.finditer(text)]
    return found


def ngspice(name, text, folder, minutes=30):
    """Run one deck in its own folder. Its CPU time is that of the child
    process, so runs must not overlap."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, errors="replace", timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {minutes} minutes")
    except FileNotFoundError:
        raise ModelError("ngspice is not installed")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    problems = errors(log)
    if done.returncode != 0:
        problems.insert(0, f"exit code {done.returncode}")
    if problems:
        raise ModelError(f"{name}: {problems[0]}; see {folder / (name + '.log')}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Run(name, folder, log, cpu)

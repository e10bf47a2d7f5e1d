"""ngspice runs for the project's benches and loop script"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

try:
    from model import cost  # noqa: F401
except ImportError:
    import cost  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent


# The leaf cells of the IP
CELL_NAMES = ("pfd", "cp", "lf", "ldo", "ring", "div", "pwm", "obuf", "pwc")

# A 1 GOhm shunt on every node, so that the ring's and the latches' operating points converge at ff
NODE_SHUNT = ".options rshunt=1e9"


class SimError(RuntimeError):
    """A simulation that could not run or did not finish cleanly."""


# Lines in an ngspice log that void a run. A failed measure is among them,
# because ngspice keeps the old value and carries on.
FATAL = [
    r"^\s*Error\b",
    r"[Tt]imestep too small",
    r"simulation\(s\) aborted",
    r"doAnalyses:(?! pause requested)",
    r"incomplete or empty netlist",
    r"Unable to find definition",
    r"could not be found",
    r"^\s*Fatal",
    r"Unable to open input file",
    r"mismatched XSPICE/co-simulator",
]


def spiceinit(header):
    """ngspice's init file for each run folder: one thread and the BSIM-CMG model."""
    text = Path(header).read_text()
    match = re.search(r"(?im)^\s*\.include\s+['\"]?(\S+?\.pm)", text)
    if not match:
        raise SimError(f"{header} includes no model file")
    osdi = Path(match.group(1)).resolve().parent.parent / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimError(f"{osdi} is missing")
    return f"set num_threads=1\nosdi {osdi}\n"


class Corner:
    """The corner that signoff passes to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ

        def need(key):
            value = environ.get(key)
            if not value:
                raise SimError(f"{key} is not set: run this bench through signoff")
            return value

        self.name = need("SIGNOFF_CORNER")
        self.process = need("SIGNOFF_PROCESS")
        self.vdd = float(need("SIGNOFF_VDD"))
        self.temp = float(need("SIGNOFF_TEMP"))
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.directory = Path(need("SIGNOFF_DIR"))
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.params = {}
        for key in ("RFAC", "CFAC", "CWIRE", "SIGVT", "CLOAD", "FREF"):
            self.params[key.lower()] = float(need("SIGNOFF_" + key))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimError(f"{path} is missing")

    def cells(self, names, directory=None):
        """Include lines for the named cells: signoff's netlist first, blocks/ for the rest.

        A cell of signoff's netlist that is not named is left out, through a trimmed copy
        written to directory, so that a deck can put a stub in its place.
        """
        text = self.netlist.read_text()
        defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
        wanted = {name.lower() for name in names}
        netlist = self.netlist
        if any(name in CELL_NAMES and name not in wanted for name in defined):
            text = re.sub(r"(?ims)^\s*\.subckt\s+(\S+)\b.*?^\s*\.ends\b[^\n]*\n",
                          lambda block: block.group(0) if block.group(1).lower() not in CELL_NAMES
                          or block.group(1).lower() in wanted else "", text)
            netlist = Path(directory or self.directory) / ("cells_" + "_".join(sorted(wanted)) + ".spice")
            netlist.write_text(text)
        lines = [f".include {netlist}"]
        for name in names:
            if name.lower() in defined:
                continue
            path = ROOT / "blocks" / f"{name}.sp"
            if not path.is_file():
                raise SimError(f"cell {name} has no schematic at {path}")
            lines.append(f".include {path}")
        return "\n".join(lines)


class Result:
    def __init__(self, name, log, vectors, cpu_s, points, devices):
        self.name = name
        self.log = log
        self.vectors = vectors
        self.cpu_s = cpu_s
        self.points = points
        self.devices = devices

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise SimError(f"{self.name}: vector {key} is not in the results") from None

    def report(self):
        """The cost line that every run prints."""
        return (f"{self.name}: transistors = {self.devices}, accepted steps = {self.points}, "
                f"cpu = {self.cpu_s:.1f} s")


def check_log(name, log):
    for pattern in FATAL:
        match = re.search(pattern, log, re.MULTILINE)
        if match:
            line = log[match.start():].splitlines()[0].strip()
            raise SimError(f"{name}: ngspice reported '{line}'")


def run(deck, name, directory, raw=True):
    """Run a deck in batch mode; its control section writes NAME.raw."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.sp"
    path.write_text(deck)
    raw_path = directory / f"{name}.raw"
    if raw_path.exists():
        raw_path.unlink()

    log_path = directory / f"{name}.log"
    try:
        with open(log_path, "w") as log_file:
            proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=directory,
                                    stdout=log_file, stderr=subprocess.STDOUT)
            # wait4 gives this child's own CPU time, also when runs go side by side
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SimError("ngspice is not installed") from None
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")

    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exited with {proc.returncode}; see {directory / name}.log")
    check_log(name, log)
    points = sum(int(n) for n in re.findall(r"Accepted timepoints\s*=\s*(\d+)", log))
    vectors = {}
    if raw:
        if not raw_path.is_file():
            raise SimError(f"{name}: no {raw_path.name} was written")
        vectors = read_raw(raw_path)
    return Result(name, log, vectors, cpu, points, count_transistors(path))


def time_step_collapsed(name, directory):
    """True when a run's log shows that ngspice stopped with the time step too small."""
    log = Path(directory) / f"{name}.log"
    return log.is_file() and "Timestep too small" in log.read_text(errors="replace")


def run_at_ceilings(make_deck, name, directory, ceilings):
    """Run the deck that make_deck(ceiling) writes, at the next ceiling when the time step collapses."""
    for index, ceiling in enumerate(ceilings):
        try:
            return run(make_deck(ceiling), name, directory)
        except SimError as error:
            if index + 1 == len(ceilings) or not time_step_collapsed(name, directory):
                raise
            print(f"  {error}; the time step collapsed, again at a {ceilings[index + 1]} ceiling", flush=True)


def read_raw(path):
    """Read an ngspice raw file, binary or ASCII, of one real plot."""
    data = Path(path).read_bytes()
    names = []
    points = variables = None
    offset = 0
    binary = None
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise SimError(f"{path}: raw file ends inside its header")
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise SimError(f"{path}: complex plots are not read here")
        if key == "no. variables":
            variables = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if variables is None:
                raise SimError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if points is None or not names:
        raise SimError(f"{path}: raw header has no points or variables")
    if binary:
        values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=offset)
    else:
        numbers = data[offset:].decode("latin-1").split()
        values = np.array([float(x) for i, x in enumerate(numbers) if i % (len(names) + 1) != 0])
    if values.size != points * len(names):
        raise SimError(f"{path}: expected {points} points of {len(names)} vectors")
    table = values.reshape(points, len(names))
    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = table[:, index].copy()
        bare = re.fullmatch(r"v\((.*)\)", name)
        if bare:
            vectors.setdefault(bare.group(1), vectors[name])
    return vectors


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def _gather(path, seen):
    """A deck's lines with its includes expanded, model libraries skipped."""
    path = Path(path)
    if path in seen or path.suffix == ".pm":
        return []
    seen.add(path)
    out = []
    for line in _logical_lines(path.read_text(errors="replace")):
        match = re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            child = Path(match.group(1))
            if not child.is_absolute():
                child = path.parent / child
            if child.is_file():
                out += _gather(child, seen)
            continue
        out.append(line)
    return out


def subcircuits(deck_path):
    """Subcircuits (name: (ports, lines)) and top-level lines of a deck, lowercased, control left out."""
    subckts, top = {}, []
    current, control = None, False
    for line in _gather(deck_path, set()):
        lower = line.split("$")[0].strip().lower()
        if not lower:
            continue
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif control:
            continue
        elif lower.startswith(".subckt"):
            fields = lower.split()
            current = fields[1]
            subckts[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif lower.startswith(".ends"):
            current = None
        else:
            (subckts[current][1] if current else top).append(lower)
    return subckts, top


def count_transistors(deck_path):
    """Transistors in the flattened deck: N instances of nmos/pmos models."""
    subckts, top = subcircuits(deck_path)
    memo = {}

    def count(body):
        total = 0
        for line in body:
            fields = line.split()
            if line.startswith("n") and any(f.startswith(("nmos", "pmos")) for f in fields[1:7]):
                total += 1
            elif line.startswith("x"):
                name = [f for f in fields[1:] if "=" not in f][-1]
                if name in subckts:
                    if name not in memo:
                        memo[name] = count(subckts[name][1])
                    total += memo[name]
        return total

    return count(top)

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

# -n keeps the user's and the kit's start-up files out, because the kit's sets ng_nomodcheck
COMMAND = ("-b", "-n", "-D", "ngbehavior=hsa")


class SessionError(Exception):
    pass


@dataclass
class Measurement:
    key: str
    fields: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    void: bool = False
    lines: list = field(default_factory=list)
    aborts: int = 0


RESULT = re.compile(r"^tiskew (\S+)((?: [\w.]+=\S*)*)\s*$")
FIELD = re.compile(r" ([\w.]+)=(\S*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def _either(patterns):
    return re.compile("|".join(f"(?:{pattern})" for pattern in patterns))


# batch output of ngspice itself
ACCEPTED = _either([
    r"",
    r"Note: Compatibility modes selected: .*",
    r"option SCALE: Scale is set to \S+ for instance and model parameters",
    r"Circuit: \* .*",
    r"Doing analysis at TEMP = .*",
    r"Using (SPARSE|KLU) .* as Direct Linear Solver",
    r"(\s*Reference value : +\S+)+\s*",
    r"No\. of Data Rows : \d+",
    r"Reset re-loads circuit \* .*",
    r"Note: Simulation executed from \.control section\s*",
    r"\w+ += +\S+( +(targ|trig|from|to|at)= *\S+)*\s*",
    r"Error: measure +\w+ +(trig|targ|when|min|max|avg|integ|find|deriv)\S* *: out of interval",
    r"\s*meas tran \w+ .* failed!",
    r"Total analysis time \(seconds\) = .*",
    r"Total elapsed time \(seconds\) = .*",
    r"Total DRAM available = .*",
    r"DRAM currently available = .*",
    r"Maximum ngspice program size = .*",
    r"Current ngspice program size = .*",
    r"Shared ngspice pages = .*",
    r"Text \(code\) pages = .*",
    r"Stack = .*",
    r"Library pages = .*",
    r"ngspice-\d+ done",
    r"\s*Trying gmin = .*",
    r"\s*Note: .*stepping .*",
    r"\s*Warning: Dynamic gmin stepping failed",
    r"\s*Note: One successful .*",
])

# a transient that stops short, which the control script must answer with a "tiskew aborted" line
ABORT = re.compile(r"^\s*doAnalyses: TRAN: +Timestep too small.*")
# output after an abort
AFTER_ABORT = _either([
    r"tran simulation\(s\) aborted",
    r"Error: incomplete or empty netlist",
    r"\s+or no \"\.plot\", \"\.print\", or \"\.fourier\" lines in batch mode;",
    r"no simulations run!",
    r"Warning from checkvalid: vector (time|rows) is not available or has zero length\.",
    r'Error: RHS "length\(time\)" invalid',
])
# BSIM4 parameter checks
NOTE = re.compile(r"^\s*Warning: .*(is negative|may be too small|is too small|too large|is smaller|is greater|is less than).*"
                  r"|^Checking parameters for BSIM .*", re.I)
FATAL = re.compile(r"^\s*Fatal( error)?: .*|.*is not positive.*")
# after a fatal parameter check
AFTER_FATAL = _either([
    r"\s+model \S+ of device instance \S+",
    r"doAnalyses: .*",
    r"(op|tran) simulation\(s\) aborted",
])


def parse(text: str, keys: list[str]) -> dict[str, Measurement]:
    """Results of one session by key, failing on any line that cannot be placed."""
    found: dict[str, Measurement] = {}
    current = None
    ended = False
    waiting = None       # line number of an abort the control script has not answered yet
    aborted = False      # the measurement in progress has seen an abort
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip("\r")
        result = RESULT.match(line)
        if result and result[1] == "aborted":
            if current is None:
                raise SessionError(f"line {number}: an abort outside any measurement")
            current.aborts += 1
            waiting, aborted = None, True
            continue
        if result and waiting is not None:
            raise SessionError(f"line {waiting}: a transient aborted and the control script did not run it again")
        if result:
            key = result[1]
            if key == "end":
                ended = True
                continue
            if key not in keys:
                raise SessionError(f"line {number}: result for unknown measurement {key}")
            fields = dict(FIELD.findall(result[2]))
            garbled = [name for name, value in fields.items() if not NUMBER.fullmatch(value)]
            if garbled:
                raise SessionError(f"line {number}: {key} has no number for {', '.join(garbled)}")
            measurement = found.setdefault(key, Measurement(key))
            if fields.get("void") == "1":
                measurement.void = True
            if "begin" in fields:
                current, aborted = measurement, False
            measurement.fields.update({name: value for name, value in fields.items() if name not in ("begin", "void")})
            measurement.lines.append(line)
            continue
        if NOTE.match(line):
            if current is None:
                raise SessionError(f"line {number}: model warning outside any measurement: {line.strip()}")
            current.notes.append(line.strip())
            continue
        if ABORT.match(line):
            if current is None:
                raise SessionError(f"line {number}: {line.strip()}")
            current.notes.append(line.strip())
            waiting, aborted = number, True
            continue
        if aborted and AFTER_ABORT.fullmatch(line):
            continue
        if FATAL.match(line):
            if current is None:
                raise SessionError(f"line {number}: {line.strip()}")
            current.notes.append(line.strip())
            current.void = True
            continue
        if current is not None and current.void and AFTER_FATAL.fullmatch(line):
            continue
        if ACCEPTED.fullmatch(line):
            continue
        raise SessionError(f"line {number}: cannot place {line.strip()[:200]!r}")
    if waiting is not None:
        raise SessionError(f"line {waiting}: a transient aborted and the control script did not run it again")
    if not ended:
        raise SessionError("the session ended without its closing line")
    missing = [key for key in keys if key not in found]
    if missing:
        raise SessionError(f"no result for {', '.join(missing[:5])}")
    return found


def executable() -> Path:
    found = shutil.which("ngspice")
    if not found:
        raise SessionError("ngspice is not on PATH")
    return Path(found)


def run(deck: str, folder: Path, keys: list[str]) -> dict[str, Measurement]:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    command = [str(executable()), *COMMAND, path.name]
    # line buffering keeps stderr lines in their place among the results
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL", *command]
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    (folder / "session.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SessionError(f"ngspice exited with {done.returncode}; see {folder / 'session.log'}")
    return parse(done.stdout, keys)

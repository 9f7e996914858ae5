import math
import re
import subprocess
from pathlib import Path

# ngspice takes hsa only from .spiceinit; set in the control block it comes
# too late to speed up the expansion of the kit's device subcircuits
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


# a maximum or minimum also prints the time it was found at, which is not kept
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+from=\s*(\S+)\s+to=\s*(\S+)|\s+at=\s*\S+)?\s*$")
COST_LINE = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted).*$",
                        re.IGNORECASE | re.MULTILINE)
FAILED_MEASURE = re.compile(r"^.*\bmeas\w*\b.*\bfailed\b.*$", re.IGNORECASE | re.MULTILINE)

# ngspice only warns when an .ic names no node, and the node then starts
# wherever the operating point puts it, so the warning fails the run.
IGNORED_IC = re.compile(r"^.*IC on non-existent node.*$", re.MULTILINE)


class NgspiceError(RuntimeError):
    pass


def run(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.spice").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with {done.returncode}, see {folder / (name + '.log')}")
    return log


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise NgspiceError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise NgspiceError(f"{what}: '{text}' is not a finite number")
    return value


# an error, a failed measure or an ignored initial condition
def check_log(log):
    problems = [m.group(0).strip() for pattern in (ERROR_LINE, FAILED_MEASURE, IGNORED_IC)
                for m in pattern.finditer(log)]
    if problems:
        raise NgspiceError("ngspice reported: " + " | ".join(problems[:5]))


# Reads the one measurement section of a transient into name: (value,
# window), where the window is the from and to of an average or None.
# A problem in the log, a line it cannot parse, and a measurement missing,
# repeated or not asked for all fail.
def measurements(log, expected):
    check_log(log)
    blocks = log.split("Measurements for Transient Analysis")
    if len(blocks) != 2:
        raise NgspiceError(f"expected one measurement section in the ngspice output, found {len(blocks) - 1}")
    body = blocks[1].lstrip("\n").split("\n\n", 1)[0]
    found = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        match = MEASURE_LINE.match(line.strip())
        if not match:
            raise NgspiceError(f"unparsed measurement line: '{line.strip()}'")
        name = match.group(1).lower()
        if name not in expected:
            raise NgspiceError(f"unexpected measurement {name}")
        if name in found:
            raise NgspiceError(f"measurement {name} printed twice")
        window = None
        if match.group(3) is not None:
            window = (number(match.group(3), name), number(match.group(4), name))
        found[name] = (number(match.group(2), name), window)
    missing = [name for name in expected if name not in found]
    if missing:
        raise NgspiceError(f"{len(missing)} measurements missing from the ngspice output, first {missing[0]}")
    return found


def transient_seconds(log):
    times = COST_LINE.findall(log)
    if len(times) != 1:
        raise NgspiceError(f"expected one 'Transient analysis time' line in the ngspice output, found {len(times)}")
    seconds = number(times[0], "transient analysis time")
    if seconds <= 0:
        raise NgspiceError(f"transient analysis time of {seconds:g} s cannot be a run")
    return seconds


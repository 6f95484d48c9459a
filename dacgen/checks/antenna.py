# ------------------------------------------------------------------------------
# antenna.py  the kit's antenna rules by Magic on a top block
# ------------------------------------------------------------------------------
"""Run as python3 -m dacgen.checks.antenna GDS [--top CELL].

Sign-off runs no antenna rules, so this check runs Magic's antennacheck with
the kit's rules (the antenna section of sky130A.tech) on the top block.
antenna.tcl reads the GDS, extracts the top cell in a temporary folder and
writes a report of what antennacheck printed in debug mode, the net under
each violation, and the MOSFETs and gate nets of the same extraction.  The
report must end in its end marker and every line of it must be understood.
Magic's progress count of gate nets must agree with the gate nets of the
flat netlist, so that a check that covered part of the block does not pass.
"""

import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from .gds import CheckError, command

SCRIPT     = Path(__file__).resolve().with_name("antenna.tcl")
MAGICRC    = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
TIME_LIMIT = 1800       # seconds for one Magic run
END        = "end of antenna check"
LOG_LINES  = 8          # last lines of Magic's log quoted in a fault
STEP       = 100        # gate nets between two progress lines of antennacheck

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECT   = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

@dataclass
class Violation:
    plane: str
    ratio: str
    limit: str
    gate: tuple = ()
    antenna: tuple = ()
    cell: str = ""
    net: str = ""


@dataclass
class Report:
    top: str = ""
    gds: str = ""
    scale: float = None
    seen: set = field(default_factory=set)      # fixed lines of antennacheck
    step: str = None                            # last line kind of an open violation
    cell: str = ""
    violations: list = field(default_factory=list)
    progress: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    feedback: int = None
    devices: int = None
    gate_nets: int = None


FIXED = ("Reading extract file.", "Building flattened netlist.", "Running antenna checks.",
         "antennacheck finished.")

OUTPUT = [
    ("progress",  re.compile(r"^\s*(\d+) gates analyzed\.$")),
    ("cell",      re.compile(r"^Cell: (\S+)$")),
    ("violation", re.compile(r"^Antenna violation detected at plane (\S+)( contact)?$")),
    ("ratio",     re.compile(rf"^Effective antenna ratio ({NUMBER}) > limit ({NUMBER})$")),
    ("gate",      re.compile(rf"^Gate rect {RECT}$")),
    ("antenna",   re.compile(rf"^Antenna rect {RECT}$")),
]

# the line kinds that each line kind may follow
AFTER = {"progress": (None,), "cell": (None,), "violation": (None, "cell"), "ratio": ("violation",),
         "gate": ("ratio",), "antenna": ("gate",)}


def fixed_line(report, text, number):
    if report.step:
        raise CheckError(f"report line {number}: {text!r} inside a violation")
    if text in report.seen:
        raise CheckError(f"report line {number}: {text!r} a second time")
    if any(earlier not in report.seen for earlier in FIXED[:FIXED.index(text)]):
        raise CheckError(f"report line {number}: {text!r} out of order")
    report.seen.add(text)


def output_line(report, text, number):
    """Take one line that Magic printed during antennacheck."""
    if text in FIXED:
        fixed_line(report, text, number)
        return
    if "Running antenna checks." not in report.seen or "antennacheck finished." in report.seen:
        raise CheckError(f"report line {number}: Magic output outside the antenna run: {text!r}")
    for kind, pattern in OUTPUT:
        match = pattern.match(text)
        if match:
            break
    else:
        raise CheckError(f"report line {number}: unrecognised output of Magic: {text!r}")
    if report.step not in AFTER[kind]:
        raise CheckError(f"report line {number}: {text!r} out of place")

    report.step = None if kind in ("progress", "antenna") else kind
    if kind == "progress":
        report.progress.append(int(match[1]))
    elif kind == "cell":
        report.cell = match[1]
    elif kind == "violation":
        plane = match[1] + (" contact" if match[2] else "")
        report.violations.append(Violation(plane, "", "", cell=report.cell))
        report.cell = ""
    elif kind == "ratio":
        report.violations[-1].ratio, report.violations[-1].limit = match[1], match[2]
    elif kind == "gate":
        report.violations[-1].gate = tuple(int(value) for value in match.groups())
    else:
        report.violations[-1].antenna = tuple(int(value) for value in match.groups())


def whole(value, what, number):
    if not re.fullmatch(r"\d+", value):
        raise CheckError(f"report line {number}: {what} {value!r} is not a whole number")
    return int(value)


def parse(text, top):
    """The report as Report; raises CheckError on anything short of a complete, understood report."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise CheckError("the antenna report is empty")
    report = Report()
    ended = False
    for number, line in enumerate(lines, start=1):
        if ended:
            raise CheckError(f"report line {number} follows the end marker: {line!r}")
        word, _, rest = line.partition(" ")
        if number == 1:
            if not line.startswith("antenna check "):
                raise CheckError(f"report line 1 is not the report's title: {line!r}")
            report.top = line[len("antenna check "):]
            if report.top != top:
                raise CheckError(f"the report is of cell {report.top}, not {top}")
        elif line == END:
            ended = True
        elif word == "error":
            raise CheckError(f"Magic stopped: {rest}")
        elif word == "gds":
            report.gds = rest
        elif word == "scale":
            try:
                report.scale = float(rest)
            except ValueError:
                raise CheckError(f"report line {number}: scale {rest!r} is not a number") from None
            if not report.scale > 0:
                raise CheckError(f"report line {number}: scale {rest!r} is not positive")
        elif word == "output":
            output_line(report, rest, number)
        elif word == "feedback":
            report.feedback = whole(rest, "feedback count", number)
        elif word == "net":
            index, _, names = rest.partition(" ")
            if whole(index, "net index", number) != len(report.nets) + 1 or not names.strip():
                raise CheckError(f"report line {number}: garbled net line: {line!r}")
            report.nets.append(names.strip())
        elif word == "devices":
            report.devices = whole(rest, "device count", number)
        elif line.startswith("gate nets "):
            report.gate_nets = whole(line[len("gate nets "):], "gate net count", number)
        else:
            raise CheckError(f"report line {number}: unrecognised: {line!r}")
    if not ended:
        raise CheckError(f"the antenna report has no end marker {END!r}; Magic did not finish the check")
    complete(report)
    return report


def complete(report):
    """Every part of a finished run is there, and the parts agree."""
    missing = [repr(text) for text in FIXED if text not in report.seen]
    if missing:
        raise CheckError(f"the antenna report lacks Magic's {', '.join(missing)}")
    for name in ("scale", "feedback", "devices", "gate_nets"):
        if getattr(report, name) is None:
            raise CheckError(f"the antenna report gives no {name.replace('_', ' ')}")
    if not report.devices or not report.gate_nets:
        raise CheckError(f"Magic found no MOSFET gate in {report.top}, so nothing was checked")
    if len(report.nets) != len(report.violations):
        raise CheckError(f"the report names {len(report.nets)} nets for {len(report.violations)} violations")
    if bool(report.feedback) != bool(report.violations):
        raise CheckError(f"Magic left {report.feedback} antenna feedback entries "
                         f"and printed {len(report.violations)} violations")
    for violation, net in zip(report.violations, report.nets):
        violation.net = net
    expected = list(range(STEP, report.gate_nets + 1, STEP))
    if report.progress != expected:
        raise CheckError(f"antennacheck counted gate nets up to {max(report.progress, default=0)}, "
                         f"but the flat netlist has {report.gate_nets}")


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def judge(report):
    """Lines of what was found; raises CheckError on a violation."""
    yield f"gate nets: {report.gate_nets} of {report.devices} MOSFETs, every one checked by antennacheck"
    if not report.violations:
        yield "violations: none"
        return
    nets = []
    for violation in report.violations:
        x1, y1, x2, y2 = (value * report.scale for value in violation.gate)
        inside = f" in {violation.cell}" if violation.cell else ""
        yield (f"violation: net {violation.net} at plane {violation.plane}, ratio {violation.ratio} "
               f"above limit {violation.limit}, gate{inside} at ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um")
        if violation.net not in nets:
            nets.append(violation.net)
    raise CheckError(f"{plural(len(report.violations), 'antenna violation')} on "
                     f"{plural(len(nets), 'net')}: {', '.join(nets)}")


def verdict(text, top):
    """judge() on the text of a report."""
    yield from judge(parse(text, top))


# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------

def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's Magic rules cannot be found")
    path = Path(root) / MAGICRC
    if not path.is_file():
        raise CheckError(f"{path}: no such file; the kit's Magic rules are missing")
    return path


def tail(path):
    lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
    return " | ".join(line.strip() for line in lines[-LOG_LINES:] if line.strip()) or "(empty log)"


def run_magic(gds, top, folder, seconds=TIME_LIMIT):
    """Run antenna.tcl on top of gds in folder; returns the report's text."""
    magic = shutil.which("magic")
    if magic is None:
        raise CheckError("magic is not on PATH")
    if not SCRIPT.is_file():
        raise CheckError(f"{SCRIPT}: no such script")
    folder = Path(folder)
    report, log = folder / "antenna.report", folder / "magic.log"
    environment = dict(os.environ, DACGEN_GDS=str(Path(gds).resolve()), DACGEN_TOP=top,
                       DACGEN_REPORT=str(report))
    arguments = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(SCRIPT)]
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(arguments, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                       stdout=handle, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise CheckError(f"cannot start magic: {error}") from None
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            # magic is a shell script, so its whole process group is stopped
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CheckError(f"Magic ran past its time limit of {seconds} s on {top}") from None
    if code < 0:
        raise CheckError(f"Magic was killed by signal {-code}: {tail(log)}")
    if code != 0:
        raise CheckError(f"Magic exited with status {code}: {tail(log)}")
    if not report.is_file():
        raise CheckError(f"Magic wrote no antenna report: {tail(log)}")
    return report.read_text(errors="replace")


def check(path, top="dac_array", seconds=TIME_LIMIT):
    """Lines of what was found; raises CheckError on a violation or when the check could not run."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="dacgen_antenna_") as folder:
        text = run_magic(path, top, folder, seconds)
    report = parse(text, top)
    yield f"magic: {top} read, extracted and checked in {time.monotonic() - start:.0f} s"
    yield from judge(report)


def main(argv=None):
    return command("antenna", check, argv, top="dac_array")


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# spice.py  ngspice runs and wave files shared by the benches
# ------------------------------------------------------------------------------

import re
import subprocess

import numpy as np

from .cell import NUMBER, BenchError

FAILED = re.compile(r"(?i)^\s*error|fatal|aborted|timestep too small")


def simulate(folder, deck, log_name):
    """ngspice in batch on deck in folder, one thread, hsa parsing; the log is kept as log_name.

    Returns the log.  A non-zero exit or any error line raises BenchError.
    """
    try:
        done = subprocess.run(["ngspice", "-b", "-D", "ngbehavior=hsa", "-D", "num_threads=1", deck.name],
                              cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start ngspice: {error}") from None
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    errors = [line for line in log.split("\n") if FAILED.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {(errors or [f'see {log_name}'])[0].strip()}")
    return log


def read_table(path, columns):
    """The rows of a wrdata file written with a header of exactly these column names, time first."""
    try:
        with open(path) as handle:
            found = handle.readline().lower().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the waveforms {path}: {error}") from None
    if found != columns:
        raise BenchError(f"{path} has the columns {' '.join(found[:4])} ..., not {' '.join(columns[:4])} ... "
                         f"({len(columns)} in all)")
    if data.shape[1] != len(columns) or data.shape[0] < 10:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"not {len(columns)} columns of a transient")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not run forwards")
    return data


# ------------------------------------------------------------------------------
# Parallel fingers
# ------------------------------------------------------------------------------

GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise BenchError(f"unreadable device parameter value {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def merge_parallel(lines):
    """Device lines with the fingers of one device joined into one instance with m.

    Fingers are kit devices of one model, width and length with the same
    gate and bulk and the same pair of drain and source nets, either way
    round.  Their junction areas and perimeters are averaged with each
    finger's drain and source taken on the first finger's sides, so the
    totals stay.  Each finger of the continuous models is its own model
    instance in ngspice (about 0.9 MB each), so a deck of all the fingers
    did not fit several runs in memory.  A line whose parameters are not
    exactly these six is kept as it is.
    """
    groups, order = {}, []
    for line in lines:
        words = line.split()
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if len(words) != 12 or set(params) != set(GEOMETRY):
            order.append(line)
            continue
        d, g, s, b, model = words[1:6]
        key = (model, g, b, frozenset((d, s)), params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((words[0], d, s, {k: spice_number(params[k]) for k in ("ad", "as", "pd", "ps")}))
    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, g, b, _, w, l = item
        fingers = groups[item]
        name, d, s, _ = fingers[0]
        total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, fd, _, values in fingers:
            same = fd == d
            total["ad"] += values["ad" if same else "as"]
            total["as"] += values["as" if same else "ad"]
            total["pd"] += values["pd" if same else "ps"]
            total["ps"] += values["ps" if same else "pd"]
        count = len(fingers)
        geometry = " ".join(f"{k}={total[k] / count:.6g}" for k in ("ad", "pd", "as", "ps"))
        multiplier = f" m={count}" if count > 1 else ""
        merged.append(f"{name} {d} {g} {s} {b} {model} {geometry} w={w} l={l}{multiplier}")
    return merged


def merged_subcircuit(text, name):
    """A netlist with the fingers of one subcircuit merged by merge_parallel; the rest kept as it is."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^(\.subckt\s+{name}\s[^\n]*)\n(.*?)^(\.ends[^\n]*)", text)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    lines = [line for line in match[2].split("\n") if line.strip() and not line.startswith("*")]
    devices = [line for line in lines if line.split()[0][0] in "xX"]
    others = [line for line in lines if line.split()[0][0] not in "xX"]
    body = "\n".join([match[1]] + merge_parallel(devices) + others + [match[3]])
    return text[:match.start()] + body + text[match.end():]

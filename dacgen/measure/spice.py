# ------------------------------------------------------------------------------
# spice.py  ngspice runs and wave files shared by the benches
# ------------------------------------------------------------------------------

import re
import subprocess

import numpy as np

from .cell import BenchError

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

# ---------------------------------------------------------------------------
# ngspice.py    one deck, one run folder, one thread
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
STEPS_PER_WINDOW = 2000

# Lines of an ngspice log that void a run. ngspice exits 0 after most of them.
ERROR_PATTERNS = [
    re.compile(pattern, re.I) for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"\bfailed\b",
        r"simulation interrupted",
        r"timestep too small",
        r"singular matrix",
        r"no such vector",
        r"unknown (subckt|model|parameter|device)",
        r"could not find a valid modelname",
        r"aborted",
        r"\bout of interval\b",
        r"iteration limit reached",
        r"gmin stepping failed",
        r"source stepping failed",
        r"\bnan\b",
    )
]


class NgspiceError(RuntimeError):
    pass


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice is not on PATH")
    return path


def check_log(text, log_path):
    for line in text.splitlines():
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise NgspiceError(f"{log_path}: {line.strip()}")


def run(deck, folder, name, outputs=()):
    """Run one deck in its folder and return the log, raising with the log's path on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.run([executable(), "-b", deck_path.name], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    text = log_path.read_text(errors="replace")
    check_log(text, log_path)
    if process.returncode != 0:
        raise NgspiceError(f"{log_path}: ngspice exited with {process.returncode}")

    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise NgspiceError(f"{log_path}: {output} was not written")
    return text


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as named columns."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NgspiceError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise NgspiceError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise NgspiceError(f"{path}: garbled data row: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise NgspiceError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise NgspiceError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise NgspiceError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def measured_values(text, names, log_path="log"):
    """Values of name = value lines from meas or print, each name exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in values:
                raise NgspiceError(f"{log_path}: {key} printed twice")
            values[key] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise NgspiceError(f"{log_path}: no value for {', '.join(missing)}")
    return values


class PoolError(RuntimeError):
    def __init__(self, position, error):
        super().__init__(str(error))
        self.position = position


def in_pool(function, items, jobs, initializer, initargs):
    """(position, result) of function on each item as workers finish, one ngspice thread a worker.

    The first item that raises stops the pool, and its error names the item's position.
    """
    with ProcessPoolExecutor(max_workers=max(1, jobs), initializer=initializer, initargs=initargs) as pool:
        futures = {pool.submit(function, item): position for position, item in enumerate(items)}
        for future in as_completed(futures):
            try:
                result = future.result()
            except Exception as error:
                for other in futures:
                    other.cancel()
                raise PoolError(futures[future], error) from error
            yield futures[future], result

# ---------------------------------------------------------------------------
# ngspice.py    one deck, one run folder, one thread
# ---------------------------------------------------------------------------

import os
import re
import select
import shutil
import signal
import string
import subprocess
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, TimeoutError, wait
from importlib import resources
from pathlib import Path

import numpy as np

from .kit import netlist_text
from .project import read_text

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
WAIT_POLL = 1.0           # s between checks for an interrupt while ngspice runs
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


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck(template, **fields):
    """A deck from one of the package's templates in decks/, every field filled."""
    text = resources.files("ucpathage").joinpath("decks", template).read_text()
    try:
        return string.Template(text).substitute(fields)
    except (KeyError, ValueError) as error:
        raise NgspiceError(f"deck template {template}: field {error} is not filled") from error


def restart_lines(parameters, saves=()):
    """alterparam of each parameter, then reset, so that the next analysis starts afresh."""
    return [*(f"alterparam {name}={value}" for name, value in parameters.items()), "reset", *saves]


def transient_lines(parameters, stop, steps, output, vectors, saves=()):
    """One transient from its own operating point, its largest step the window over steps."""
    step = stop / steps
    return [*restart_lines(parameters, saves), f"tran {step:.9e} {stop:.9e} 0 {step:.9e}",
            f"wrdata {output} {' '.join(vectors)}"]


def cell_netlist(path, subcircuit, shifts=None):
    """Write a cell's netlist for the project's own decks, parallel transistors merged.

    The merged instance carries the multiplier m, which ngspice evaluates once. signoff simulates
    the kit's subcircuit as it is, so its arcs check judges the merge.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(subcircuit, shifts, merge=True))
    return str(path.resolve())


# ---------------------------------------------------------------------------
# Workers and runs
# ---------------------------------------------------------------------------

_worker_folder = None


def start_worker(folder):
    """Pool initializer that gives this worker a run folder of its own under folder."""
    global _worker_folder

    # A worker and its ngspice leave an interrupt to the main process, which stops them all
    # (Pool.__exit__). A worker that took it itself would print a traceback of the pool's loop.
    signal.signal(signal.SIGINT, signal.SIG_IGN)

    # ngspice runs inside the folder, so every path it reads is absolute
    _worker_folder = (Path(folder) / f"worker-{os.getpid()}").resolve()
    _worker_folder.mkdir(parents=True, exist_ok=True)


def worker_folder():
    if _worker_folder is None:
        raise NgspiceError("no run folder: decks run in a pool worker started by ngspice.start_worker")
    return _worker_folder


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
        process = subprocess.Popen([executable(), "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)

        # The wait polls, as polled does, and whatever stops it stops ngspice.
        try:
            while process.poll() is None:
                try:
                    process.wait(timeout=WAIT_POLL)
                except subprocess.TimeoutExpired:
                    pass
        except BaseException:
            process.kill()
            process.wait()
            raise
    text = log_path.read_text(errors="replace")
    check_log(text, log_path)
    if process.returncode != 0:
        raise NgspiceError(f"{log_path}: ngspice exited with {process.returncode}")

    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise NgspiceError(f"{log_path}: {output} was not written")
    return text


class Session:
    """One ngspice in pipe mode whose circuit is loaded once, for runs that each wait on the last.

    Loading the kit's models costs about as much as a short transient, so a search that runs one
    transient after another keeps its circuit and sends each run's lines. The session's whole
    transcript is its log, checked as a batch run's is.
    """

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.log_path = self.folder / f"{name}.log"
        self.name = name
        self.marks = 0
        (self.folder / f"{name}.sp").write_text(re.sub(r"^\.control\b.*?^\.endc\b", "", deck, flags=re.M | re.S))
        self.log = open(self.log_path, "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen([executable(), "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=environment,
                                        bufsize=0)
        self.pending = b""
        self.send([f"source {name}.sp", "set wr_singlescale", "set wr_vecnames"])

    def send(self, lines, outputs=()):
        """Send lines and wait until ngspice has done them, raising with the log's path on any error."""
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        self.marks += 1
        mark = f"ucpathage_done_{self.marks}"
        try:
            self.process.stdin.write(("\n".join([*lines, f"echo {mark}"]) + "\n").encode())
        except BrokenPipeError:
            raise NgspiceError(f"{self.log_path}: ngspice ended before its run") from None

        # The pipe is read unbuffered, since a buffered reader can hold the mark where select
        # no longer sees it.
        text = []
        descriptor = self.process.stdout.fileno()
        while True:
            ready, _, _ = select.select([descriptor], [], [], WAIT_POLL)
            if not ready:
                continue
            chunk = os.read(descriptor, 65536)
            if not chunk:
                self.log.write("".join(text) + self.pending.decode(errors="replace"))
                self.log.flush()
                raise NgspiceError(f"{self.log_path}: ngspice ended before {mark}")
            *lines_read, self.pending = (self.pending + chunk).split(b"\n")
            done = False
            for line in lines_read:
                line = line.decode(errors="replace")
                if line.strip() == mark:
                    done = True
                    break
                text.append(line + "\n")
            if done:
                break
        self.log.write("".join(text))
        self.log.flush()
        check_log("".join(line for line in text if not line.lstrip().startswith("ngspice ")), self.log_path)
        for output in outputs:
            path = self.folder / output
            if not path.is_file() or path.stat().st_size == 0:
                raise NgspiceError(f"{self.log_path}: {output} was not written")
        return "".join(text)

    def __enter__(self):
        return self

    def __exit__(self, *arguments):
        try:
            if self.process.poll() is None:
                self.process.stdin.write(b"quit\n")
                self.process.wait(timeout=10)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            pass
        finally:
            if self.process.poll() is None:
                self.process.kill()
                self.process.wait()
            self.log.close()
        return False


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as named columns."""
    path = Path(path)
    lines = [line for line in read_text(path, NgspiceError, "ngspice output").splitlines() if line.strip()]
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


class Pool(ProcessPoolExecutor):
    """Workers in their own run folders, which any stop ends without running what is queued."""

    def map(self, function, *iterables, timeout=None, chunksize=1):
        """Results in the order of the items, each waited for in turns of WAIT_POLL."""
        futures = [self.submit(function, *arguments) for arguments in zip(*iterables)]
        return (polled(future) for future in futures)

    def __exit__(self, kind, value, traceback):
        if kind is None:
            return super().__exit__(kind, value, traceback)

        # Any stop, an interrupt or a generator left early, ends the workers and their ngspice runs.
        # Each worker is held first, so that it starts no run while its own are stopped.
        workers = [process.pid for process in (self._processes or {}).values() if process.is_alive()]
        for pid in workers:
            signal_if_alive(pid, signal.SIGSTOP)
        for pid in children(workers) + workers:
            signal_if_alive(pid, signal.SIGKILL)
        self.shutdown(wait=True, cancel_futures=True)
        return False


def signal_if_alive(pid, number):
    # a process may end between the listing and the signal
    try:
        os.kill(pid, number)
    except ProcessLookupError:
        pass


def children(parents):
    """Process ids whose parent is among parents, from /proc."""
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except (OSError, IndexError):
                continue
            if int(fields[1]) in parents:
                found.append(int(entry.name))
    return found


def polled(future):
    # An interrupt that lands on another thread ends no blocking wait of this one, so the wait
    # returns every WAIT_POLL to let the interrupt through.
    while True:
        try:
            return future.result(timeout=WAIT_POLL)
        except TimeoutError:
            continue


def pool_of(jobs, folder):
    """A process pool whose workers each run in their own folder under folder."""
    if not (isinstance(jobs, int) and jobs >= 1):
        raise NgspiceError(f"a pool needs one worker or more, not {jobs!r}")
    return Pool(max_workers=jobs, initializer=start_worker, initargs=(str(folder),))


class PoolError(RuntimeError):
    def __init__(self, position, error):
        super().__init__(str(error))
        self.position = position


def in_pool(function, items, jobs, folder):
    """(position, result) of function on each item as workers finish, one ngspice thread a worker.

    The first item that raises stops the pool, and its error names the item's position.
    """
    with pool_of(jobs, folder) as pool:
        futures = {pool.submit(function, item): position for position, item in enumerate(items)}
        waiting = set(futures)
        while waiting:
            done, waiting = wait(waiting, timeout=WAIT_POLL, return_when=FIRST_COMPLETED)
            for future in sorted(done, key=futures.get):
                try:
                    result = future.result()
                except Exception as error:
                    for other in futures:
                        other.cancel()
                    raise PoolError(futures[future], error) from error
                yield futures[future], result

# ---------------------------------------------------------------------------
# test_interrupt.py    SIGINT during a run of the real command line
# ---------------------------------------------------------------------------

import hashlib
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

START_LIMIT = 600    # polls of 0.1 s for the first ngspice deck
STOP_LIMIT  = 60     # s for the command to end after the interrupt


def ngspice_in(folder):
    """Process ids of the ngspice runs whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and \
                    str(folder) in os.readlink(entry / "cwd"):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


@pytest.mark.parametrize("whole_group", [False, True], ids=["process", "process_group"])
def test_interrupt_ends_the_pool_in_one_line_and_keeps_earlier_outputs(tmp_path, whole_group):
    build = tmp_path / "build"
    earlier = build / "reports" / "device_tables_ci.md"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier report\n")
    digest = hashlib.sha256(earlier.read_bytes()).hexdigest()

    command = [sys.executable, "-m", "ucpathage.cli", "tables", "--set", "ci", "--jobs", "2", "--build", str(build)]
    # the command takes SIGINT's default action, whatever this process ignores
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               stdin=subprocess.DEVNULL, start_new_session=whole_group,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    for _ in range(START_LIMIT):
        if ngspice_in(tmp_path) or process.poll() is not None:
            break
        time.sleep(0.1)
    assert ngspice_in(tmp_path), "no ngspice run started"

    if whole_group:
        os.killpg(process.pid, signal.SIGINT)
    else:
        process.send_signal(signal.SIGINT)
    try:
        _, error = process.communicate(timeout=STOP_LIMIT)
    finally:
        process.kill()

    assert process.returncode == 130
    assert error.splitlines() == ["ucpathage tables: interrupted"]
    assert ngspice_in(tmp_path) == []
    assert hashlib.sha256(earlier.read_bytes()).hexdigest() == digest
    assert not list((build / "cache" / "devices").glob("*.npz"))

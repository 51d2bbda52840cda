# ---------------------------------------------------------------------------
# project.py    project root, input errors and outputs written whole
# ---------------------------------------------------------------------------

import os
from pathlib import Path

CORNER_FILE  = Path("configs") / "corners.toml"
PENDING_FILE = Path("signoff") / "pending"


class UserError(Exception):
    """An input that the run refuses, told in one line with exit status 2."""


def check_keys(table, known, needed, place, error=UserError):
    """Refuse a key that is not known and a needed key that is missing, naming the place."""
    unknown = [key for key in table if key not in known]
    if unknown:
        raise error(f"{place}: unknown key {', '.join(unknown)}; the keys are {', '.join(known)}")
    missing = [key for key in needed if key not in table]
    if missing:
        raise error(f"{place}: missing key {', '.join(missing)}")


def root():
    """The checkout that holds the package under src/, or None for an installed package."""
    folder = Path(__file__).resolve().parents[2]
    return folder if (folder / CORNER_FILE).is_file() else None


def write_text(path, text):
    """Write under a temporary name beside path, then move it into place whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.part")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def read_text(path, error=None, what="file"):
    """The UTF-8 text of a file, or one error of the given class that names the file."""
    error = error or UserError
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError as problem:
        raise error(f"{what} {path} is not UTF-8 text: byte {problem.start} is {problem.object[problem.start]:#04x}") \
            from problem
    except OSError as problem:
        raise error(f"cannot read the {what} {path}: {problem.strerror or problem}") from problem


def pending_keys(path):
    """The keys of the rows of a pending list, each the first word of its row."""
    text = read_text(path, what="pending list")
    return {line.split()[0] for line in text.splitlines() if line.strip()}

# ---------------------------------------------------------------------------
# project.py    project root, input errors and outputs written whole
# ---------------------------------------------------------------------------

import os
from pathlib import Path

CORNER_FILE = Path("configs") / "corners.toml"


class UserError(Exception):
    """An input that the run refuses, told in one line with exit status 2."""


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

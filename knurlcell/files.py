# Output files

from __future__ import annotations

from pathlib import Path
from typing import Callable


def write_whole(path: str | Path, write: Callable[[Path], None]) -> Path:
    """Write through a file beside the target and rename, so a failed run leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".part")
    try:
        write(partial)
        partial.replace(path)
    finally:
        partial.unlink(missing_ok=True)
    return path


GDS_HEADER = b"\x00\x06\x00\x02"


def gds_problem(path: str | Path) -> str | None:
    """Why a file cannot be read as GDS, or None.

    The HEADER record is looked for before any reader sees the file, because gdstk only
    reports a failed read and KLayout guesses the format from the contents.
    """
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        return "no such file"
    except OSError as error:
        return f"cannot read ({error.strerror})"
    if head != GDS_HEADER:
        return "not a GDS file (no HEADER record at the start)"
    return None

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

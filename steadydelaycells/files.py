"""Files the build writes and names. Every write goes through a temporary file and a rename, so that an
interrupted run never leaves half a file that a later step trusts; a path in a message is shown relative
to the repository (no machine paths)."""
import os
from pathlib import Path

from . import REPO


def rel(path) -> str:
    """The path relative to the repository where it lies inside it, else as it is."""
    p = Path(path).resolve()
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(p)


def write(path, data) -> Path:
    """Write text or bytes to path (only when they changed) and return the path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    mode = "b" if isinstance(data, bytes) else ""
    if path.exists() and (path.read_bytes() if mode else path.read_text()) == data:
        return path
    # the temporary file is the writer's own: parallel workers may write one file (magic.finish)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    with open(tmp, "w" + mode) as f:
        f.write(data)
    os.replace(tmp, path)
    return path

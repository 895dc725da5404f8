"""Freshness of the committed views: a committed LEF, Verilog model, datasheet or report must equal the
copy the build regenerated under build/views/ (same relative path), byte for byte. Reads both files only:
the writers are never imported, so a damaged copy is judged exactly as a real one."""
from pathlib import Path

from .. import built_view
from ..files import rel


def differ(committed: Path, built: Path = None) -> str:
    """'' when equal; else one line naming the file, the first differing line and the refresh command."""
    committed = Path(committed)
    built = Path(built) if built else built_view(committed)
    if not built.exists():
        return f"{rel(built)} was not regenerated: the build wrote no copy of {rel(committed)}"
    if not committed.exists():
        return f"{rel(committed)} is not committed: run make views and commit it"
    a, b = committed.read_bytes(), built.read_bytes()
    if a == b:
        return ""
    la, lb = a.decode(errors="replace").splitlines(), b.decode(errors="replace").splitlines()
    n = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
    x, y = (la[n] if n < len(la) else ""), (lb[n] if n < len(lb) else "")
    col = next((i for i, (p, q) in enumerate(zip(x, y)) if p != q), min(len(x), len(y)))
    lo = max(0, col - 30)

    def show(lines, line):      # the differing part of the line, with some context before it
        return repr(line[lo:col + 50]) if n < len(lines) else "end of file"
    return (f"{rel(committed)} is stale: line {n + 1} col {col + 1} is {show(la, x)}, the build's {rel(built)} "
            f"has {show(lb, y)}; run make views and commit it")


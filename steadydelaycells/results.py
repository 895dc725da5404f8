"""A cell's build results (build/cells/<cell>/results.json, written last by flow.run_cell) and whether
the build passed: the one reading that the comparison, the drive pairs, the datasheets and the block use
before they quote or place a cell."""
import json

from . import REPO


def path(cell):
    return cell.build / "results.json"


def read(cell):
    """The results, or None when the cell has none (not built, or a build that stopped)."""
    p = path(cell)
    try:
        return json.loads(p.read_text()) if p.exists() else None
    except ValueError:
        return None


def failed(cell) -> str:
    """Why the cell's build is not a passing one ('' when it is), in words that name the file and the fix."""
    where = path(cell).relative_to(REPO)
    if not path(cell).exists():
        return f"{where} missing: run make first"
    res = read(cell)
    if res is None:
        return f"{where} unreadable: run make CELL={cell.name}"
    bad = [s for s, v in res.items() if not v.get("ok")]
    if not res or bad:
        return f"{where}: failed steps {' '.join(bad) or '(none run)'}: fix them and run make CELL={cell.name}"
    return ""

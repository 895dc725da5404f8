"""The list of unmet figures (UNMET.md) as the tests see it: each row by its id, and the strict expected
failure that a test measuring an unmet figure carries. Parsed here, not by the package: a check never
imports the code it checks."""
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "UNMET.md"
COLUMNS = ("id", "what", "target", "now", "kind", "by")
KINDS = ("xfail", "not built")


def rows(path: Path = PATH) -> dict:
    """{id: {column: text}} of the table's body rows, in file order."""
    lines = [ln for ln in path.read_text().splitlines() if ln.startswith("|")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    assert set(lines[1]) <= set("|-: "), lines[1]
    assert head == ["id", "what", "target", "measured now", "kind", "measured by"], head
    out = {}
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        assert len(cells) == len(COLUMNS), ln
        row = dict(zip(COLUMNS, cells))
        assert row["id"] not in out, f"row {row['id']} twice"
        out[row["id"]] = row
    return out


def tests_of(row: dict) -> list:
    """The node ids an xfail row names."""
    return [t.strip() for t in row["by"].split(", ") if t.strip()]


def xfail(row_id: str):
    """The mark of a test that measures the unmet figure of row `row_id`: strict (an unexpected pass
    fails, so the row must go), and only an assertion counts as the expected failure (a crash fails)."""
    r = rows()[row_id]
    assert r["kind"] == "xfail", f"row {row_id} is '{r['kind']}', not xfail"
    return pytest.mark.xfail(strict=True, raises=AssertionError,
                             reason=f"UNMET {row_id}: {r['what']}; target {r['target']}; measured {r['now']}")


def _row_naming(node: str):
    named = [r["id"] for r in rows().values() if r["kind"] == "xfail" and node in tests_of(r)]
    assert len(named) <= 1, f"{node} is named by rows {named}"
    return named[0] if named else None


def param(test: str, pid: str, *values):
    """pytest.param(*values, id=pid), carrying the strict xfail of the row that names `test[pid]` if any
    (test = 'tests/test_x.py::test_name'): UNMET.md alone says which cases are unmet."""
    rid = _row_naming(f"{test}[{pid}]")
    return pytest.param(*values, id=pid, marks=[xfail(rid)] if rid else [])


def mark(test: str):
    """The strict xfail of the row that names the unparametrised `test`, or a decorator that does nothing."""
    rid = _row_naming(test)
    return xfail(rid) if rid else (lambda f: f)

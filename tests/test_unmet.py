"""The list of unmet figures (UNMET.md) and the suite agree both ways (issue 11 item 1): every expected
failure of the suite is strict and names a row that names it back; every xfail row is measured by
strict expected failures that exist; every `not built` row is still not built. And nothing else is
left out: no test carries a mark other than parametrize and xfail, and no test source calls for one."""
import json
import re
import sys
from pathlib import Path

import pytest

import unmet
from steadydelaycells import BUILD, catalog, proc

ROOT = Path(__file__).resolve().parents[1]
WORK = BUILD / "tests" / "unmet"
ALLOWED_MARKS = {"parametrize", "xfail", "usefixtures"}
# the word that must not appear in tests/, spelled so that this file does not hold it either
LEAVE_OUT = "".join(("sk", "ip"))


@pytest.fixture(scope="module")
def collected():
    """Every test of the suite with its marks, from a collection run of its own (the whole suite,
    whatever this session selected)."""
    out = WORK / "marks.json"
    out.unlink(missing_ok=True)
    r = proc.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        f"--basetemp={WORK / 'tmp'}", f"--sdc-xfail-list={out}", "tests"], guard="pytest_collect", cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    return {t["nodeid"]: t["marks"] for t in json.loads(out.read_text())}


def test_table_is_well_formed():
    rows = unmet.rows()
    assert rows
    for rid, r in rows.items():
        assert re.fullmatch(r"[a-z0-9][a-z0-9_.-]*", rid), rid
        assert r["kind"] in unmet.KINDS, (rid, r["kind"])
        assert all(r[c] for c in unmet.COLUMNS), (rid, r)


def test_every_table_line_is_a_row():
    """Each line of the table's body is read as a row (a parse that dropped one would hide it)."""
    body = [ln for ln in unmet.PATH.read_text().splitlines() if ln.startswith("|")][2:]
    assert len(body) == len(unmet.rows()) and all(ln.split("|")[1].strip() in unmet.rows() for ln in body)


def test_the_brief_parts_not_built_are_listed():
    """The brief's NCL gates and the CD comparator slice stay in the list until they exist."""
    rows = unmet.rows()
    for rid in ("th22", "th23", "th34w2", "cd-comparator"):
        assert rows[rid]["kind"] == "not built", rid


def test_no_expected_failure_without_its_row(collected):
    rows = unmet.rows()
    xfails = {n: [m for m in marks if m["name"] == "xfail"] for n, marks in collected.items()}
    xfails = {n: ms for n, ms in xfails.items() if ms}
    assert xfails, "the suite holds no expected failure, but UNMET.md lists xfail rows"
    for node, ms in xfails.items():
        for m in ms:
            assert m["strict"] is True, f"{node}: an expected failure must be strict"
            assert m["raises"] == "AssertionError", f"{node}: only a failed assertion may count as expected"
            rid = re.match(r"UNMET (\S+):", m["reason"])
            assert rid, f"{node}: reason does not name a row of UNMET.md: {m['reason']!r}"
            row = rows.get(rid.group(1))
            assert row and row["kind"] == "xfail", f"{node}: no xfail row {rid.group(1)} in UNMET.md"
            assert node in unmet.tests_of(row), f"{node}: row {rid.group(1)} does not name this test"


def test_no_row_without_its_expected_failures(collected):
    for rid, row in unmet.rows().items():
        if row["kind"] != "xfail":
            continue
        names = unmet.tests_of(row)
        assert names, rid
        for node in names:
            assert node in collected, f"row {rid}: no test {node} in the suite"
            reasons = [m["reason"] for m in collected[node] if m["name"] == "xfail" and m["strict"]]
            assert any(r.startswith(f"UNMET {rid}:") for r in reasons), f"row {rid}: {node} is not its strict xfail"


def test_not_built_rows_are_not_built():
    cells = catalog.all_cells()
    for rid, row in unmet.rows().items():
        if row["kind"] == "not built" and row["by"].startswith("cell "):
            name = row["by"].split()[1]
            assert name not in cells, f"row {rid}: {name} is in the catalogue now; measure it or remove the row"


def test_only_allowed_marks(collected):
    bad = {n: sorted({m["name"] for m in ms} - ALLOWED_MARKS) for n, ms in collected.items()}
    bad = {n: b for n, b in bad.items() if b}
    assert not bad, bad


def test_no_test_source_leaves_a_test_out():
    hits = [f"{p.relative_to(ROOT)}:{i}" for p in sorted((ROOT / "tests").rglob("*.py"))
            for i, line in enumerate(p.read_text().splitlines(), 1) if LEAVE_OUT in line.lower()]
    assert not hits, hits


def test_mark_helper_refuses_a_wrong_row():
    with pytest.raises(KeyError):
        unmet.xfail("no-such-row")
    with pytest.raises(AssertionError, match="not xfail"):
        unmet.xfail("th22")


def _table_of(n_rows):
    """A copy of UNMET.md whose table holds n_rows rows (its own rows, repeated as needed): (path, head, rows)."""
    lines = unmet.PATH.read_text().splitlines()
    table = [ln for ln in lines if ln.startswith("|")]
    head, body = table[:2], table[2:]
    rows = (body * (1 + n_rows // max(1, len(body))))[:n_rows]
    f = WORK / f"unmet_{n_rows}.md"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text("\n".join([*lines[:lines.index(table[0])], *head, *rows]) + "\n")
    return f, head, rows


def _make(target, f):
    return proc.run(["make", "-s", target, f"UNMET={f}"], guard="make_release_check", cwd=ROOT,
                    capture_output=True, text=True)


@pytest.mark.parametrize("n_rows", [0, 1, 22])
def test_release_refuses_while_the_list_holds_a_row(n_rows):
    """make release-check (the gate of make release) passes on an empty table and refuses one row."""
    f, _, _ = _table_of(n_rows)
    r = _make("release-check", f)
    if n_rows == 0:
        assert r.returncode == 0 and r.stdout.strip() == f"{f} holds no row", r.stdout + r.stderr
    else:
        assert r.returncode != 0
        assert r.stdout.strip() == (f"error: {f} holds {n_rows} rows (unmet figures, parts not built): "
                                    "no release is cut while it holds a row"), r.stdout


@pytest.mark.parametrize("n_rows", [0, 1, 22, 2000])
def test_list_printed_whole(n_rows):
    """make unmet (the last lines of .ci/run): the count, the header and every row, and exit 0; 2000 rows
    are more than one pipe buffer, where a reader that stops early would kill the writer (SIGPIPE)."""
    f, head, rows = _table_of(n_rows)
    r = _make("unmet", f)
    assert r.returncode == 0, r.stdout[-500:] + r.stderr
    assert r.stdout.splitlines() == [f"unmet figures and parts not built ({f}): {n_rows} rows", head[0], *rows]

"""`make views`: copy the build's regenerated views and reports (build/views/...) over the committed files.

The only command that writes them. Run it after `make` (LEF, Verilog, datasheets, reports/compare.md),
`make block` (reports/block.md) and `python -m steadydelaycells.char.hsval` (reports/characteriser.md);
review the diff and commit. A view the build did not regenerate is left as it is and named."""
import sys

from .. import REPO, built_view, catalog, files


def main(argv=None) -> int:
    copied, same, absent = [], 0, []
    for p in catalog.committed_views():
        b = built_view(p)
        if not b.exists():
            absent.append(str(b.relative_to(REPO)))
            continue
        if p.exists() and p.read_bytes() == b.read_bytes():
            same += 1
            continue
        files.write(p, b.read_bytes())
        copied.append(str(p.relative_to(REPO)))
    for c in copied:
        print(f"refreshed {c}")
    print(f"views: {len(copied)} refreshed, {same} unchanged, {len(absent)} not regenerated"
          + (f" (left as committed: {' '.join(absent)})" if absent else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

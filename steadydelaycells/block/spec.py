"""The block's spec, block/spec.mk: `NAME = value` lines (Make syntax, also read by the SDC).

    s = read()          {name: text}
    s.num("SPEC_HIGH")  a float;  s.period("cd"), s.lib("ss"), ...
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import REPO, env, files

PATH = REPO / "block" / "spec.mk"
LINE = re.compile(r"^\s*(SPEC_\w+)\s*=\s*(.*?)\s*$")


class Spec(dict):
    def num(self, key: str) -> float:
        return float(self[key])

    def period(self, variant: str) -> float:
        """The flow's target period of `variant` (cd | static)."""
        return self.num(f"SPEC_PERIOD_{variant.upper()}")

    def lib(self, corner: str) -> str:
        """The Liberty corner of `corner` (tt | ss), e.g. tt_025C_1v80."""
        return self[f"SPEC_LIB_{corner}"]

    @property
    def corners(self) -> list:
        return self["SPEC_CORNERS"].split()


def read(path: Path = PATH) -> Spec:
    if not Path(path).is_file():
        raise env.SetupError(f"{files.rel(path)} is missing: the block's spec (periods, high time, I/O, corners); "
                             "restore it from git")
    s = Spec()
    for line in Path(path).read_text().splitlines():
        m = LINE.match(line)
        if m:
            if m.group(1) in s:
                raise ValueError(f"{path}: {m.group(1)} twice")
            s[m.group(1)] = m.group(2)
    return s

"""One build at a time in a checkout: a non-blocking flock on build/.lock.

Two builds in one checkout remove and rewrite the same build/cells/<cell>/ folders, so each could trust
the other's half-written results; the second one is refused in one line instead. The lock is
re-entrant within a process (flow.main calls flow.run, pytest's session calls flow.run in-process) and
goes with its holder: released when the `with` block ends, also on an exception, and by the kernel
when the process dies.
"""
import fcntl
import os
from contextlib import contextmanager

from . import BUILD
from .env import SetupError

PATH = BUILD / ".lock"
_held = {"fd": None, "depth": 0}


@contextmanager
def held():
    if _held["depth"]:          # this process holds it already (forked pool workers inherit this too)
        _held["depth"] += 1
        try:
            yield
        finally:
            _held["depth"] -= 1
        return
    PATH.parent.mkdir(parents=True, exist_ok=True)
    # no O_TRUNC: the holder's pid in the file is what a refused build reports
    fd = os.open(PATH, os.O_RDWR | os.O_CREAT, 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        pid = os.read(fd, 32).decode(errors="replace").strip() or "?"
        os.close(fd)
        raise SetupError(f"another build holds build/.lock (pid {pid}); wait for it to end") from None
    os.ftruncate(fd, 0)
    os.write(fd, f"{os.getpid()}\n".encode())
    _held.update(fd=fd, depth=1)
    try:
        yield
    finally:
        _held.update(fd=None, depth=0)
        os.ftruncate(fd, 0)
        fcntl.flock(fd, fcntl.LOCK_UN)
        os.close(fd)

"""Shared fixtures: the library built once per test session (in parallel, into build/)."""
import os

import pytest


@pytest.fixture(scope="session")
def built():
    """Results of the full build of every cell: {cell: {step: {...}}}."""
    from steadydelaycells import flow
    flow.preflight()
    return flow.run([], flow.BUILD_STEPS, jobs=os.cpu_count() or 1, quiet=True)


@pytest.fixture(scope="session")
def library_drc(built):
    """DRC of the array of every cell beside every other (and hs cells, taps, both orientations)."""
    from steadydelaycells import flow
    return flow.library_drc([])

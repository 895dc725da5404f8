"""A file of the library build that a test reads: made by the suite's one build (conftest `built`) when
it is missing, and a failure (never a smaller test) when the build did not make it."""


def need(request, path):
    """path, built by the suite's one library build (conftest `built`) when it is missing."""
    if not path.exists():
        request.getfixturevalue("built")
    assert path.exists(), f"{path} is missing after the library build"
    return path

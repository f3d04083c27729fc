import os
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
BUILD = REPOSITORY / "build" / "generator"


@pytest.fixture(scope="session")
def built():
    # a build that cannot run must fail the suite, so no fallback to a stale binary
    for command in (
        ["cmake", "-S", str(REPOSITORY / "generator"), "-B", str(BUILD)],
        ["cmake", "--build", str(BUILD), "-j4"],
    ):
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"{' '.join(command)} failed:\n{result.stdout}\n{result.stderr}")
    return BUILD


@pytest.fixture(scope="session")
def jetsam_gen(built):
    program = built / "jetsam-gen"
    assert program.is_file(), f"{program} was not built"
    return program


@pytest.fixture(scope="session")
def orientation_library(built):
    program = built / "jetsam-orientation-library"
    assert program.is_file(), f"{program} was not built"
    return program


@pytest.fixture(scope="session")
def run_gen(jetsam_gen):
    def run(*arguments):
        return subprocess.run([str(jetsam_gen), *map(str, arguments)], capture_output=True, text=True)

    return run


@pytest.fixture(scope="session")
def rules_file():
    return REPOSITORY / "generator" / "tech" / "sg13g2_rules.txt"


@pytest.fixture(scope="session")
def kit_drc():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's rule table cannot be found"
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    assert folder.is_dir(), f"{folder} is missing"
    return folder


@pytest.fixture(scope="session")
def cell_names(run_gen):
    result = run_gen("--list")
    assert result.returncode == 0, result.stderr
    names = result.stdout.split()
    assert names, "jetsam-gen lists no cells"
    return names


def assert_same_columns(first, second):
    """Two runs' output columns, name by name, bit for bit."""
    import numpy as np

    assert set(first) == set(second)
    for name in first:
        assert np.array_equal(first[name], second[name]), name

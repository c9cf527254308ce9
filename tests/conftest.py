# ----------------------------------------------------------------------------
# conftest.py  Import paths and command-line runner for the tests
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

REPO  = Path(__file__).resolve().parent.parent
TESTS = Path(__file__).resolve().parent

for folder in (REPO, TESTS):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


@pytest.fixture
def run_cli():
    """Run python3 -m MODULE ARGS... from the repository root."""
    def run(module, *args):
        return subprocess.run([sys.executable, "-m", module, *map(str, args)],
                              cwd=REPO, capture_output=True, text=True, timeout=60)
    return run


@pytest.fixture
def parse_figures():
    """Figures from the name = value lines of a command-line run."""
    def parse(stdout):
        pairs = [line.split(" = ") for line in stdout.splitlines()]
        return {name: float(value) for name, value in pairs}
    return parse

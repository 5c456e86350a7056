import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class Run:
    def __init__(self, result):
        self.returncode = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr
        self.figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture
def cli():
    """Run a rakmono measurement as its command line does."""
    def run(module, *paths):
        command = [sys.executable, "-m", f"rakmono.{module}", *map(str, paths)]
        return Run(subprocess.run(command, cwd=ROOT, capture_output=True, text=True))
    return run

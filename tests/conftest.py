import os
import subprocess
import sys
from pathlib import Path

import pytest

SRC = Path(__file__).resolve().parents[1] / "src"


@pytest.fixture(scope="session")
def alops():
    """Run the alops command as the Makefile does, from this tree's src."""
    env = dict(os.environ, PYTHONPATH=str(SRC))

    def run(*args):
        return subprocess.run([sys.executable, "-m", "alops", *map(str, args)],
                              env=env, capture_output=True, text=True)

    return run

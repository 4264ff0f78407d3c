import os
import subprocess
from pathlib import Path

import pytest

from dramul.sizes import load

ROOT = Path(__file__).resolve().parent.parent
VALID = Path(__file__).parent / "cases" / "sizes_valid.toml"
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def valid_path():
    return VALID


@pytest.fixture
def valid_text():
    return VALID.read_text()


@pytest.fixture
def sizes():
    return load(VALID)


@pytest.fixture
def write_sizes(tmp_path):
    def write(text):
        path = tmp_path / "sizes.toml"
        path.write_text(text)
        return path
    return write


@pytest.fixture
def garbled(write_sizes, valid_text):
    """The valid sizes with M1's width spelled out in words."""
    return write_sizes(valid_text.replace("w = 10.0", 'w = "ten"', 1))


# the kit's Python is a tool the build needs, so a missing one fails the tests that use it
@pytest.fixture(scope="session")
def assemble():
    def run(sizes, devices, out):
        return subprocess.run([KIT_PYTHON, "layout/assemble.py", "--sizes", str(sizes), "--devices", str(devices),
                               "--out", str(out)],
                              cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    return run

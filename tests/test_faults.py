import math
import re
import subprocess
from pathlib import Path

import pytest

from dramul.sizes import GRID, load

FAULTS = sorted((Path(__file__).parent / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_patch_applies_to_the_committed_tree(root, patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


# the sizer rewrites design/sizes.toml, and this patch must follow it (design review R13)
def test_half_width_fault_halves_the_committed_m1(root):
    m1 = load(root / "design" / "sizes.toml").devices["M1"]
    text = (root / "tests" / "faults" / "half_triode_width.patch").read_text()

    removed = float(re.search(r"^-w = (\S+)$", text, re.M).group(1))
    added = float(re.search(r"^\+w = (\S+)$", text, re.M).group(1))

    finger = math.floor(m1.w / 2 / m1.fingers / GRID + 1e-9) * GRID
    assert removed == m1.w
    assert added == pytest.approx(finger * m1.fingers)

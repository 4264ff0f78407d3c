import math
import re
import subprocess
from pathlib import Path

import pytest

from dramul.sizes import FINGER_STEP, load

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

    finger = math.floor(m1.w / 2 / m1.fingers / FINGER_STEP + 1e-9) * FINGER_STEP
    assert removed == m1.w
    assert added == pytest.approx(finger * m1.fingers)


# the fault's copy must build, so the halved M1 must pass the loader's finger rules (design review R16)
def test_half_width_fault_loads(root, tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text((root / "design" / "sizes.toml").read_text())
    patch = root / "tests" / "faults" / "half_triode_width.patch"
    subprocess.run(["patch", "--silent", str(sizes), str(patch)], check=True)

    m1 = load(sizes).devices["M1"]

    assert m1.unit_w == pytest.approx(2.96)

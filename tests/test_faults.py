import importlib.util
import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from dramul.cell import DIFFERENTIAL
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


# every patch is planted by a [[fault]] entry, and every entry plants a committed patch

ROOT = Path(__file__).resolve().parent.parent
ENTRIES = [(config.stem, entry) for config in sorted((ROOT / "signoff").glob("*.toml"))
           for entry in tomllib.loads(config.read_text()).get("fault", [])]
PLANTED = [(name, entry) for name, entry in ENTRIES if "patch" in entry]


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_every_patch_has_a_fault_entry(patch):
    named = [entry["name"] for _, entry in PLANTED if entry["patch"] == f"tests/faults/{patch.name}"]
    assert named, f"no [[fault]] in signoff/*.toml plants {patch.name}"


@pytest.mark.parametrize("config, entry", PLANTED, ids=[f"{name}-{entry['name']}" for name, entry in PLANTED])
def test_every_fault_entry_plants_a_committed_patch(root, config, entry):
    patch = root / entry["patch"]
    assert patch.parent == root / "tests" / "faults" and patch.is_file(), f"{config}: {entry['patch']}"


def changed_files(patch):
    return {line[len("+++ b/"):] for line in patch.read_text().splitlines() if line.startswith("+++ b/")}


def block_fault(name):
    found = [entry for config, entry in ENTRIES if config == "differential_multiplier" and entry["name"] == name]
    assert len(found) == 1, f"{len(found)} entries named {name} in signoff/differential_multiplier.toml"
    return found[0]


# the reversed stack uncrossed in the cell table, and in the layout alone

def test_uncrossed_table_fault_rebuilds_the_block_and_fails_the_balance_row():
    entry = block_fault("uncrossed_reversed_stack")

    assert entry["patch"] == "tests/faults/uncrossed_reversed_stack.patch"
    assert entry["build"].split() == ["make", "differential-schematics", "differential-benches", "differential-gds"]
    assert entry["fails"] == "spec:output_balance"


def test_uncrossed_layout_fault_redraws_the_block_and_fails_lvs():
    entry = block_fault("uncrossed_reversed_stack_layout")

    assert entry["patch"] == "tests/faults/uncrossed_reversed_stack_layout.patch"
    assert entry["build"] == "make differential-gds"
    assert entry["fails"] == "lvs"


def test_uncrossed_layout_fault_fails_the_layout_check_on_a_reversed_gate():
    entry = block_fault("uncrossed_reversed_stack_layout_check")

    assert entry["patch"] == "tests/faults/uncrossed_reversed_stack_layout.patch"
    assert entry["build"] == "make differential-gds"
    assert entry["command"] == "make differential-layout-check"
    assert entry["says"] == "gate xp_hi_r, diffusions n1r and zn, expected gate xn_hi_r"


def test_each_uncrossed_patch_touches_its_own_step(root):
    faults = root / "tests" / "faults"

    assert changed_files(faults / "uncrossed_reversed_stack.patch") == {"dramul/cell.py"}
    assert changed_files(faults / "uncrossed_reversed_stack_layout.patch") == {"layout/assemble.py"}


def patched_module(root, tmp_path, source, patch):
    copy = tmp_path / Path(source).name
    copy.write_text((root / source).read_text())
    subprocess.run(["patch", "--silent", str(copy), str(root / "tests" / "faults" / patch)], check=True)
    spec = importlib.util.spec_from_file_location(f"patched_{copy.stem}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_uncrossed_table_gives_the_reversed_stack_the_forward_x_gates(root, tmp_path):
    patched = patched_module(root, tmp_path, "dramul/cell.py", "uncrossed_reversed_stack.patch").DIFFERENTIAL
    uncrossed = {"M1R": "xp_hi_r", "M3R": "xn_hi_r", "M2R": "xn_lo", "M4R": "xp_lo"}

    for sound in DIFFERENTIAL.transistors:
        device = patched.transistor(sound.name)
        assert (device.drain, device.source, device.body) == (sound.drain, sound.source, sound.body)
        assert device.gate == uncrossed.get(sound.name, sound.gate), sound.name
    assert patched.pins == DIFFERENTIAL.pins


def test_uncrossed_layout_patch_draws_the_table_fault_on_the_reversed_gates(root, tmp_path):
    text = (root / "tests" / "faults" / "uncrossed_reversed_stack_layout.patch").read_text()
    added = [line[1:].strip() for line in text.splitlines() if line.startswith("+") and not line.startswith("+++")]
    table = patched_module(root, tmp_path, "dramul/cell.py", "uncrossed_reversed_stack.patch").DIFFERENTIAL

    assert len(added) == 2
    assert added[0] == 'if placement.side < 0 and terminal == "gate" and net[0] == "x":'
    for sound in DIFFERENTIAL.transistors:
        if sound.name.endswith("R") and sound.gate[0] == "x":
            drawn = {"net": sound.gate}
            exec(added[1], {}, drawn)
            assert drawn["net"] == table.transistor(sound.name).gate, sound.name

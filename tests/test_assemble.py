import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALID = Path(__file__).parent / "cases" / "sizes_valid.toml"
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


# the kit's Python is a tool the build needs, so a missing one fails these tests
def assemble(sizes, devices, out):
    return subprocess.run([KIT_PYTHON, "layout/assemble.py", "--sizes", str(sizes), "--devices", str(devices),
                           "--out", str(out)],
                          cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


def test_garbled_sizes_stop_the_assembly_and_write_nothing(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(VALID.read_text().replace("l = 10.0", 'l = "long"', 1))
    out = tmp_path / "out" / "cell.gds"

    result = assemble(sizes, tmp_path, out)

    assert result.returncode != 0
    assert str(sizes) in result.stderr and "device.M1.l" in result.stderr
    assert not out.parent.exists()


def test_missing_device_views_stop_the_assembly(tmp_path):
    out = tmp_path / "cell.gds"

    result = assemble(VALID, tmp_path / "none", out)

    assert result.returncode != 0
    assert "triode_unit.gds is missing" in result.stderr
    assert not out.exists()

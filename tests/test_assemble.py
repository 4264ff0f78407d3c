def test_garbled_sizes_stop_the_assembly_and_write_nothing(tmp_path, garbled, assemble):
    out = tmp_path / "out" / "cell.gds"

    result = assemble(garbled, tmp_path, out)

    assert result.returncode != 0
    assert str(garbled) in result.stderr and "device.M1.w" in result.stderr
    assert not out.parent.exists()


def test_single_unit_device_stops_the_assembly_before_the_device_views(tmp_path, write_sizes, valid_text, assemble):
    sizes = write_sizes(valid_text.replace("fingers = 2", "fingers = 1", 1))
    out = tmp_path / "out" / "cell.gds"

    result = assemble(sizes, tmp_path / "none", out)

    assert result.returncode != 0
    assert str(sizes) in result.stderr and "device.M1.fingers" in result.stderr
    assert not out.parent.exists()


def test_missing_device_views_stop_the_assembly(tmp_path, valid_path, assemble):
    out = tmp_path / "cell.gds"

    result = assemble(valid_path, tmp_path / "none", out)

    assert result.returncode != 0
    assert "triode_unit.gds is missing" in result.stderr
    assert not out.exists()

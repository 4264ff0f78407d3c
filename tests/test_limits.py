from pathlib import Path

import pytest

from dramul.limits import LimitsError, load

LOCKED = Path(__file__).resolve().parent.parent / "signoff" / "stacked_multiplier.limits.toml"


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def changed(tmp_path, old, new):
    text = LOCKED.read_text()
    assert text.count(old) >= 1
    return write(tmp_path, text.replace(old, new, 1))


def load_error(path):
    with pytest.raises(LimitsError) as caught:
        load(path)
    return str(caught.value)


def test_locked_file_gives_supplies_temperatures_and_bounds():
    limits = load(LOCKED)

    assert limits.supplies == (3.0, 3.3, 5.0)
    assert limits.temperatures == (-40.0, 27.0, 125.0)
    assert limits.maximum("supply_current") == 300
    assert limits.minimum("triode_margin") == 50
    assert (limits.minimum("offset"), limits.maximum("offset")) == (-10, 10)
    corner = limits.corner("slow_passives_high")
    assert (corner.process, corner.res, corner.cap) == ("ss", "high", "high")
    assert limits.corner("typical").res is None
    assert limits.rows["offset"].figure == "offset.offset_pct" and not limits.rows["offset"].stretch
    assert limits.rows["area"].stretch


def test_missing_file_names_path(tmp_path):
    path = tmp_path / "absent.toml"
    assert str(path) in load_error(path)


def test_garbled_syntax_names_path(tmp_path):
    path = changed(tmp_path, "max = 300", "max = 300 300")
    message = load_error(path)
    assert str(path) in message and "not valid TOML" in message


@pytest.mark.parametrize("old, new, key", [
    ("max = 300", 'max = "300"', "spec.supply_current.max"),
    ('process = "tt"', 'process = "nokit"', "corner.typical.process"),
    ('res = "high"', 'res = "hot"', "corner.slow_passives_high.res"),
    ("vdd = [3.0, 3.3, 5.0]", 'vdd = [3.0, "3.3", 5.0]', "spec.supply_current.at.vdd[1]"),
    ("temp = 27\n", "", "corner.typical.temp"),
    ('figure = "transfer.supply_ua"\n', "", "spec.supply_current.figure"),
    ("stretch = true", 'stretch = "yes"', "spec.x_feedthrough_mismatch.stretch"),
])
def test_garbled_value_names_path_and_key(tmp_path, old, new, key):
    path = changed(tmp_path, old, new)
    message = load_error(path)
    assert str(path) in message and key in message


def test_corner_defined_twice_fails(tmp_path):
    path = changed(tmp_path, 'name = "slow"', 'name = "typical"')
    assert "corner.typical is defined twice" in load_error(path)


def test_missing_corner_list_fails(tmp_path):
    text = LOCKED.read_text()
    start, end = text.index("[[corner]]"), text.index("[[spec]]")
    path = write(tmp_path, text[:start] + text[end:])
    message = load_error(path)
    assert str(path) in message and "corner list is missing" in message


def test_bound_that_a_row_lacks_fails():
    limits = load(LOCKED)
    with pytest.raises(LimitsError, match=r"spec\.triode_margin\.max is missing"):
        limits.maximum("triode_margin")


def test_unknown_row_and_corner_fail():
    limits = load(LOCKED)
    with pytest.raises(LimitsError, match=r"spec\.nokit is not defined"):
        limits.minimum("nokit")
    with pytest.raises(LimitsError, match="corner 'nokit'"):
        limits.corner("nokit")


def test_row_names_its_corners_or_none():
    limits = load(LOCKED)
    assert limits.rows["offset"].corners == tuple(limits.corners)
    assert limits.rows["supply_current"].corners == ()


def test_row_naming_an_unknown_corner_names_path_and_row(tmp_path):
    path = changed(tmp_path, 'corners = ["typical", ', 'corners = ["nokit_typical", ')
    message = load_error(path)
    assert str(path) in message and "spec.offset.corners" in message and "nokit_typical" in message

import pytest

from dramul.sizes import SizesError, load


def change(text, table, old, new):
    blocks = text.split("\n\n")
    index = next(i for i, block in enumerate(blocks) if block.startswith(f"[{table}]\n"))
    assert old in blocks[index]
    blocks[index] = blocks[index].replace(old, new)
    return "\n\n".join(blocks)


def drop(text, *tables):
    blocks = text.split("\n\n")
    kept = [block for block in blocks if not any(block.startswith(f"[{table}]\n") for table in tables)]
    assert len(kept) == len(blocks) - len(tables)
    return "\n\n".join(kept)


def load_error(path):
    with pytest.raises(SizesError) as caught:
        load(path)
    return str(caught.value)


def test_valid_file_loads_devices_and_divider(sizes):
    m1, m5 = sizes.devices["M1"], sizes.devices["M5"]
    assert (m1.role, m1.w, m1.l, m1.fingers, m1.unit_w) == ("triode", 10.0, 10.0, 2, 5.0)
    assert (m5.role, m5.w, m5.l, m5.fingers, m5.unit_w) == ("follower", 10.0, 9.0, 2, 5.0)
    assert len(sizes.resistors) == 8
    assert len(sizes.string("divider_upper")) == len(sizes.string("divider_lower")) == 4


def test_missing_file_names_path(tmp_path):
    path = tmp_path / "absent.toml"
    assert str(path) in load_error(path)


def test_garbled_value_names_path_and_key(garbled):
    message = load_error(garbled)
    assert str(garbled) in message and "device.M1.w" in message


# tomllib reports only a line and column, so that is what we look for here
def test_garbled_syntax_names_path_and_line(write_sizes, valid_text):
    path = write_sizes(change(valid_text, "device.M1", "w = 10.0", "w = 10.0.0"))
    message = load_error(path)
    assert str(path) in message and "line 6" in message


def test_missing_device_names_path_and_key(write_sizes, valid_text):
    path = write_sizes(drop(valid_text, "device.M3"))
    message = load_error(path)
    assert str(path) in message and "device.M3" in message


# each limit, with the value just inside it passing (error None)
LIMITS = {
    "finger_width_at_minimum": ("device.M1", "w = 10.0", "w = 0.84", None),
    "finger_width_below_minimum": ("device.M1", "w = 10.0", "w = 0.83", "device.M1.w"),
    "length_at_minimum": ("device.M1", "l = 10.0", "l = 0.5", None),
    "length_below_minimum": ("device.M1", "l = 10.0", "l = 0.495", "device.M1.l"),
    "two_fingers": ("device.M1", "fingers = 2", "fingers = 2", None),
    "one_finger": ("device.M1", "fingers = 2", "fingers = 1", "device.M1.fingers"),
    "three_fingers": ("device.M1", "fingers = 2", "fingers = 3", "device.M1.fingers"),
    "four_fingers": ("device.M1", "fingers = 2", "fingers = 4", None),
    "five_fingers": ("device.M1", "fingers = 2", "fingers = 5", "device.M1.fingers"),
    "zero_fingers": ("device.M1", "fingers = 2", "fingers = 0", "device.M1.fingers"),
    "finger_width_on_step": ("device.M1", "w = 10.0", "w = 10.02", None),
    "finger_width_off_step": ("device.M1", "w = 10.0", "w = 10.01", "device.M1.w"),
    "length_on_grid": ("device.M1", "l = 10.0", "l = 10.005", None),
    "length_off_grid": ("device.M1", "l = 10.0", "l = 10.0025", "device.M1.l"),
    "fractional_fingers": ("device.M1", "fingers = 2", "fingers = 1.5", "device.M1.fingers"),
    "resistor_width_of_kit": ("resistor.RU1", "w = 0.69", "w = 0.35", None),
    "resistor_width_not_of_kit": ("resistor.RU1", "w = 0.69", "w = 0.7", "resistor.RU1.w"),
    "unknown_key": ("device.M1", "fingers = 2", "fingers = 2\ncolour = 1", "device.M1"),
    "wrong_role": ("device.M1", 'role = "triode"', 'role = "follower"', "device.M1.role"),
}


@pytest.mark.parametrize("table, old, new, error", LIMITS.values(), ids=LIMITS.keys())
def test_limit(write_sizes, valid_text, table, old, new, error):
    path = write_sizes(change(valid_text, table, old, new))
    if error is None:
        load(path)
    else:
        message = load_error(path)
        assert str(path) in message and error in message


STRINGS = {
    "both_strings_shortened": (("resistor.RU4", "resistor.RL4"), None),
    "gap_in_lower_string": (("resistor.RL2",), "resistor.RL2 is missing"),
    "strings_of_unequal_length": (("resistor.RL4",), "differ in length"),
}


@pytest.mark.parametrize("tables, error", STRINGS.values(), ids=STRINGS.keys())
def test_divider_strings(write_sizes, valid_text, tables, error):
    path = write_sizes(drop(valid_text, *tables))
    if error is None:
        assert len(load(path).resistors) == 6
    else:
        message = load_error(path)
        assert str(path) in message and error in message

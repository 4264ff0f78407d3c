from dataclasses import replace

import pytest

from dramul.devices import device_list, unit_cell


def unit(cell):
    return (cell["w"], cell["l"])


def test_valid_sizes_give_shared_units(sizes):
    cells = device_list(sizes)

    assert set(cells) == {"triode_unit", "follower_unit", "dummy_triode", "dummy_follower", "divider_segment"}
    assert unit(cells["triode_unit"]) == unit(cells["dummy_triode"]) == (5.0, 10.0)
    assert unit(cells["follower_unit"]) == unit(cells["dummy_follower"]) == (5.0, 9.0)
    assert unit(cells["divider_segment"]) == (0.69, 50.0)


def test_halved_m1_gets_own_cell(sizes):
    m1 = sizes.devices["M1"]
    sizes = replace(sizes, devices={**sizes.devices, "M1": replace(m1, w=5.0)})

    cells = device_list(sizes)

    assert unit_cell(sizes, "M1") == "triode_unit_m1"
    assert unit(cells["triode_unit_m1"]) == (2.5, 10.0)
    assert unit(cells["triode_unit"]) == (5.0, 10.0)
    assert all(unit_cell(sizes, name) == f"{device.role}_unit"
               for name, device in sizes.devices.items() if name != "M1")
    assert len(cells) == 6


def test_unequal_segments_raise(sizes):
    ru1 = sizes.resistors["RU1"]
    sizes = replace(sizes, resistors={**sizes.resistors, "RU1": replace(ru1, l=60.0)})

    with pytest.raises(ValueError):
        device_list(sizes)


@pytest.mark.parametrize("odd", ["M1", "M4"])
def test_odd_device_is_found_in_either_position(sizes, odd):
    device = sizes.devices[odd]
    sizes = replace(sizes, devices={**sizes.devices, odd: replace(device, l=12.0)})

    assert unit_cell(sizes, odd) == f"triode_unit_{odd.lower()}"
    assert device_list(sizes)["triode_unit"]["l"] == 10.0


def test_even_split_takes_the_same_reference_in_both_orders(sizes):
    def with_long(names):
        devices = dict(sizes.devices)
        for name in names:
            devices[name] = replace(devices[name], l=12.0)
        return replace(sizes, devices=devices)

    first, second = with_long(["M1", "M2"]), with_long(["M3", "M4"])

    assert device_list(first)["triode_unit"] == device_list(second)["triode_unit"]

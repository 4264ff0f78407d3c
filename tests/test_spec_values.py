from pathlib import Path

from dramul import spec_values

LEAST = Path(__file__).parent / "cases" / "values_three_columns.csv"


# unit and netlist are optional columns, so a file without them reads as blank
def test_values_with_only_row_where_and_value_columns_are_read():
    entries = spec_values.read_entries(LEAST)

    assert [(entry.row, entry.point, entry.value, entry.unit, entry.netlist) for entry in entries] == [
        ("supply_current", ("typical", 3.3, 27.0), 52.6818, "", ""),
        ("triode_margin", ("fast_nmos_slow_pmos", 3.0, -40.0), 62.9129, "", ""),
    ]

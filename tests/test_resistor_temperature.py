import re

import pytest

from dramul import resistor, spice
from dramul.resistor import ResistorError
from dramul.sizes import load

TEMPERATURES = (-40, 27, 125)
CORNERS = (None, "low", "high")

# measured on the kit's model as it stands, in kohm by resistor corner and temperature
SEGMENT_KOHM = {
    (None, -40): 157.666, (None, 27): 157.671, (None, 125): 157.640,
    ("low", -40): 134.021, ("low", 27): 134.025, ("low", 125): 133.997,
    ("high", -40): 181.312, ("high", 27): 181.317, ("high", 125): 181.282,
}

# .model resbody of the kit's models_resistors.spice at nominal sheet resistance (rs = 2000 ohm)
TC1 = -1.47e-3 - 5e-7 * 2000
TC2 = 2.7e-6

# ngspice's behavioural source has no tnom and counts its coefficients from 27 C, not the model's 25 C
B_SOURCE_REFERENCE = 27


@pytest.fixture(scope="module")
def size(root):
    return resistor.segment_size(load(root / "design" / "sizes.toml"))


@pytest.fixture(scope="module")
def readings(size, tmp_path_factory):
    w, l = size
    body = (resistor.CURRENT,) + resistor.BODY_ENDS
    runs, keys = [], []
    for form in resistor.FORMS:
        for res in CORNERS:
            for temperature in TEMPERATURES:
                deck = resistor.segment_deck(resistor.instance(w, l, form), temperature, res)
                runs.append(spice.Run(f"{form}_{res or 'nominal'}_{temperature}", deck,
                                      body if form == "schematic" else (resistor.CURRENT,)))
                keys.append((form, res, temperature))

    copy = resistor.body_tc_copy()
    for temperature in (-40, 125):
        deck = resistor.segment_deck(resistor.instance(w, l, cell=resistor.COPY), temperature, cells=copy)
        runs.append(spice.Run(f"copy_{temperature}", deck, body))
        keys.append(("copy", None, temperature))

    results = spice.run_all(runs, tmp_path_factory.mktemp("segments"))
    return dict(zip(keys, results))


# the kit's segment

def test_segment_is_the_divider_size(size):
    assert size == (0.69, 50.0)


def test_deck_takes_the_temperature_as_signoff_gives_it(size):
    deck = resistor.segment_deck(resistor.instance(*size), 125)

    assert re.findall(r"^\.temp .*$", deck, re.M) == [".temp 125"]
    assert "temp=" not in deck


@pytest.mark.parametrize("form", resistor.FORMS)
@pytest.mark.parametrize("res", CORNERS)
@pytest.mark.parametrize("temperature", TEMPERATURES)
def test_segment_resistance_is_pinned(readings, form, res, temperature):
    measured = resistor.resistance(readings[form, res, temperature])

    assert measured / 1e3 == pytest.approx(SEGMENT_KOHM[res, temperature], rel=1e-3)


def test_body_ignores_temperature(readings):
    bodies = [resistor.body_resistance(readings["schematic", None, temperature]) for temperature in TEMPERATURES]

    assert max(bodies) - min(bodies) < 1e-6 * bodies[0]


@pytest.mark.parametrize("temperature", (-40, 125))
def test_body_follows_temperature_once_its_coefficients_sit_on_its_own_line(readings, temperature):
    kit = resistor.body_resistance(readings["schematic", None, temperature])
    moved = resistor.body_resistance(readings["copy", None, temperature])
    step = temperature - B_SOURCE_REFERENCE

    assert moved / kit == pytest.approx(1 + TC1 * step + TC2 * step ** 2, rel=1e-3)


# helpers on bad input

def test_copy_of_a_missing_model_file_fails(tmp_path):
    with pytest.raises(ResistorError, match="can't be read"):
        resistor.body_tc_copy(tmp_path / "models_resistors.spice")


def test_copy_without_the_body_model_fails(tmp_path):
    garbled = tmp_path / "models_resistors.spice"
    garbled.write_text(re.sub(r"^\.model resbody .*$", "", resistor.MODELS.read_text(), flags=re.M))

    with pytest.raises(ResistorError, match="no .model resbody"):
        resistor.body_tc_copy(garbled)


def test_copy_without_the_body_line_fails(tmp_path):
    garbled = tmp_path / "models_resistors.spice"
    garbled.write_text(resistor.MODELS.read_text().replace("rbody t1 t2 resbody", "rbody t1 t2 resbodyx"))

    with pytest.raises(ResistorError, match="0 body lines"):
        resistor.body_tc_copy(garbled)


def test_segments_of_two_sizes_fail(write_sizes, valid_text):
    head, tail = valid_text.rsplit("l = 50.0", 1)

    with pytest.raises(ResistorError, match="one segment size"):
        resistor.segment_size(load(write_sizes(head + "l = 60.0" + tail)))


@pytest.mark.parametrize("vectors, message", [
    ({}, "no i\\(vbias\\)"),
    ({"i(vbias)": [float("nan")]}, "finite"),
    ({"i(vbias)": [1e-6]}, "carries"),
])
def test_unreadable_runs_fail(vectors, message):
    with pytest.raises(ResistorError, match=message):
        resistor.resistance(vectors)


def test_unknown_form_fails():
    with pytest.raises(ResistorError, match="layout"):
        resistor.instance(0.69, 50, "layout")

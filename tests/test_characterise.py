import numpy as np
import pytest

from dramul import characterise, spice, tables
from dramul.characterise import CharacteriseError

GRID = tables.grid(0.5)
LENGTHS = (10.0, 20.0)


def step_vectors(shift_up, shift_down, gain=1.0):
    """Square-law devices whose threshold moves by the step and whose current answers gain times a gate step."""
    gate, drain = np.meshgrid(GRID, GRID, indexing="ij")
    vectors = {}
    for shift, name in ((shift_up, "up"), (shift_down, "down")):
        found = {"v(d)": drain.ravel(), "v(g)": gate.ravel()}
        for index in range(len(LENGTHS)):
            instance = f"@m.x{index}.m{spice.DEVICE}"
            overdrive = np.maximum(gate - 0.8 - gain * shift, 0)
            found[f"i({instance}[id])"] = (1e-5 * overdrive ** 2 * np.minimum(drain, 1)).ravel()
            found[f"{instance}[gm]"] = (2e-5 * overdrive * np.minimum(drain, 1)).ravel()
            found[f"v({instance}[vth])"] = np.full(gate.size, 0.8 + shift)
        vectors[name] = found
    return vectors


def runs():
    return [spice.Run(name, "", ()) for name in ("up", "down")]


@pytest.mark.parametrize("gain", [1.0, 1.2])
def test_threshold_ratio_reads_the_step_from_vth(gain):
    vectors = step_vectors(0.005, -0.005, gain)
    up, down = runs()

    ratio = characterise.threshold_ratio(up, vectors["up"], down, vectors["down"], LENGTHS, GRID)

    # at Vgs = 2 V and Vds = 1 V the current changes gain times as much as for a gate step
    assert ratio[0, 4, 2] == pytest.approx(gain, rel=1e-3)
    # no current, no ratio to take
    assert ratio[1, 0, 2] == 1.0


def test_threshold_step_that_did_not_reach_vth_fails():
    vectors = step_vectors(0.0, 0.0)
    up, down = runs()
    with pytest.raises(CharacteriseError, match="threshold step moved vth"):
        characterise.threshold_ratio(up, vectors["up"], down, vectors["down"], LENGTHS, GRID)


def test_step_deck_moves_only_the_process_term():
    deck = characterise.step_deck("fs", -40, -1, LENGTHS)
    assert f".param {characterise.THRESHOLD_PARAMETER} = -0.005" in deck
    assert "MC_MM_SWITCH=0" in deck and "parameters_fet_fs.spice" in deck
    assert f"X1 d g 0 0 {spice.DEVICE} L=20 W=8.75 nf=1" in deck


def test_mismatch_deck_switches_mismatch_on_with_its_seed():
    deck = characterise.mismatch_deck(7)
    assert "MC_MM_SWITCH=1" in deck and ".option seed=7" in deck
    assert deck.count(f" {spice.DEVICE} ") == len(characterise.MISMATCH_GEOMETRIES) * characterise.MISMATCH_COPIES


def mismatch_vectors(spread):
    rng = np.random.default_rng(3)
    vectors = {}
    for group in range(len(characterise.MISMATCH_GEOMETRIES)):
        for copy in range(characterise.MISMATCH_COPIES):
            name = f"v(@m.x{group}_{copy}.m{spice.DEVICE}[vth])"
            vectors[name] = np.array([0.8 + spread * rng.standard_normal()])
    for copy in range(characterise.SEGMENT_COPIES):
        vectors[f"i(vs{copy})"] = np.array([1e-5 * (1 + 0.01 * rng.standard_normal())])
    return vectors


def test_mismatch_without_spread_fails():
    with pytest.raises(CharacteriseError, match="no threshold spread"):
        characterise.mismatch_figures(spice.Run("mismatch", "", ()), mismatch_vectors(0.0))


def test_pelgrom_fit_returns_the_coefficient_of_exact_geometries(tmp_path):
    lengths = np.array([g[0] for g in characterise.MISMATCH_GEOMETRIES])
    widths = np.array([g[1] for g in characterise.MISMATCH_GEOMETRIES])
    found = characterise.Characterisation(tmp_path, (), (), (), GRID, np.zeros((1, 1, 1, 1, 1)), lengths, widths,
                                          0.0082 / np.sqrt(lengths * widths), 0.01, (), (), np.zeros((1, 1, 1, 1)),
                                          np.zeros((1, 1, 1, 1)))
    assert found.pelgrom == pytest.approx(0.0082)


def test_missing_file_is_named(tmp_path):
    with pytest.raises(CharacteriseError) as caught:
        characterise.load(tmp_path / "characterisation.npz")
    assert str(tmp_path / "characterisation.npz") in str(caught.value)


def test_garbled_file_is_named(tmp_path):
    path = tmp_path / "characterisation.npz"
    path.write_text("threshold steps\n")
    with pytest.raises(CharacteriseError) as caught:
        characterise.load(path)
    assert str(path) in str(caught.value)


def test_file_without_an_array_is_named(tmp_path):
    path = tmp_path / "characterisation.npz"
    tables.write_archive(path, {"format": characterise.FORMAT}, {"mismatch_sigma": np.ones(3)})
    with pytest.raises(CharacteriseError) as caught:
        characterise.load(path)
    assert str(path) in str(caught.value) and "threshold_ratio" in str(caught.value)


def test_divider_sweep_without_a_supply_point_fails():
    vectors = {"v(vdd)": np.array([3.0, 3.1, 3.2])}
    with pytest.raises(CharacteriseError, match="3.3 V"):
        characterise.divider_figures(spice.Run("divider", "", ()), vectors)

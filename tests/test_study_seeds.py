from dramul import study
from dramul.study import Condition

CONDITION = Condition("tt", study.HIGH_VDD, study.ROOM)


# ngspice draws the mismatch while it reads the deck, and only .option seed made the draw repeat
def test_one_seed_repeats_and_another_differs(tmp_path):
    sizes = study.design_sizes()
    plan = {"seed7": study.Grid(CONDITION, sizes, seed=7), "seed7_again": study.Grid(CONDITION, sizes, seed=7),
            "seed8": study.Grid(CONDITION, sizes, seed=8), "nominal": study.Grid(CONDITION, sizes)}

    results = study.measure(tmp_path, plan)
    offsets = {name: result["offset_pct"] for name, result in results.items()}

    assert offsets["seed7"] == offsets["seed7_again"]
    assert results["seed7"]["full_scale_ua"] == results["seed7_again"]["full_scale_ua"]
    assert abs(offsets["seed7"] - offsets["seed8"]) > 0.01
    assert abs(offsets["seed7"]) > 0.01 and abs(offsets["nominal"]) < 1e-4

import pathlib
import tomllib

import pytest

from osalna import model, shares, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
OSDI = ROOT / "build/model/hbt_ss.osdi"
TABLE3 = tomllib.loads((ROOT / "tests/fixtures/tid_table3.toml").read_text())
PLAYERS = {"gm1": ["q1_gm"], "rb1": ["q1_rb"], "cpi1": ["q1_cpi"], "rest": ["q2_gm", "q2_rb", "q2_cpi",
                                                                          "q4_gm", "q4_rb", "q4_cpi"]}


def parameters(row):
    values = TABLE3[row]
    return {"q1_gm": values["gm12_ms"] * 1e-3, "q1_rb": values["rb12_ohm"], "q1_cpi": values["cpi12_ff"] * 1e-15,
            "q2_gm": values["gm12_ms"] * 1e-3, "q2_rb": values["rb12_ohm"], "q2_cpi": values["cpi12_ff"] * 1e-15,
            "q4_gm": values["gm4_ms"] * 1e-3, "q4_rb": values["rb4_ohm"], "q4_cpi": values["cpi4_ff"] * 1e-15}


def lna(tmp_path):
    """evaluate(coalition) on the test LNA, moving from start to end values."""
    spice.write_spiceinit(tmp_path, [OSDI])

    def run(start, end):
        def evaluate(coalition):
            values = shares.mixed(start, end, PLAYERS, coalition)
            return model.evaluate(CASES / "table3_lna_sp.cir", CASES / "table3_lna_noise.cir",
                                  {key: f"{value:.6g}" for key, value in values.items()}, tmp_path)
        return evaluate
    return run


# SHAPLEY ON KNOWN GAMES

def test_additive_game_gives_each_player_its_own_term():
    weights = {"a": 1.0, "b": -2.0, "c": 0.5}
    found, total = shares.shapley(lambda moved: {"x": sum(weights[p] for p in moved)}, weights)
    assert {p: found[p]["x"] for p in weights} == pytest.approx(weights, abs=1e-12)
    assert total["x"] == pytest.approx(-0.5)


def test_interaction_is_split_evenly_and_shares_sum_to_the_change():
    # x = 3 a b + c: the product term is shared equally by a and b
    def evaluate(moved):
        return {"x": 3.0 * ("a" in moved) * ("b" in moved) + 2.0 * ("c" in moved)}
    found, total = shares.shapley(evaluate, ["a", "b", "c"])
    assert found["a"]["x"] == pytest.approx(1.5)
    assert found["b"]["x"] == pytest.approx(1.5)
    assert found["c"]["x"] == pytest.approx(2.0)
    assert sum(found[p]["x"] for p in found) == pytest.approx(total["x"])


def test_players_must_be_distinct():
    with pytest.raises(shares.SharesError):
        shares.shapley(lambda moved: {"x": 0.0}, ["a", "a"])


# TABLE 3 OF THE TOTAL-IONIZING-DOSE PAPER

def test_gm_alone_takes_the_whole_s21_change(tmp_path):
    run = lna(tmp_path)
    start = parameters("pre_rad")
    end = dict(start, q1_gm=TABLE3["post_rad"]["gm12_ms"] * 1e-3)
    found, total = shares.shapley(run(start, end), PLAYERS)
    assert total["s21_db"] < -1.0  # 45 to 30 mS costs gain
    assert found["gm1"]["s21_db"] == pytest.approx(total["s21_db"], abs=0.05)
    for player in ("rb1", "cpi1", "rest"):
        assert found[player]["s21_db"] == pytest.approx(0.0, abs=0.05)


def test_gm_rb_and_cpi_together_sum_to_the_change(tmp_path):
    run = lna(tmp_path)
    start = parameters("pre_rad")
    after = parameters("post_rad")
    end = dict(start, q1_gm=after["q1_gm"], q1_rb=after["q1_rb"], q1_cpi=after["q1_cpi"])
    found, total = shares.shapley(run(start, end), PLAYERS)
    for figure in ("s21_db", "nf_db"):
        assert sum(found[p][figure] for p in found) == pytest.approx(total[figure], abs=0.05)
    assert abs(found["rb1"]["nf_db"]) > 0.05  # RB's thermal noise reaches NF
    assert found["gm1"]["s21_db"] < 0 and found["rest"]["s21_db"] == pytest.approx(0.0, abs=1e-6)


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(spice.NgspiceError, match="compiled model missing"):
        spice.write_spiceinit(tmp_path, [tmp_path / "hbt_ss.osdi"])


def test_deck_parameter_must_be_set_once():
    with pytest.raises(model.ModelError, match="q9_gm"):
        model.with_parameters(".param q1_gm=1\n", {"q9_gm": "2"})

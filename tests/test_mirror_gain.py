# ------------------------------------------------------------------------------
# test_mirror_gain.py : the model's gain error of the tcma
# ------------------------------------------------------------------------------
"""The model's mirror against the gain bench, and its arithmetic."""

from pathlib import Path

import pytest

from kurrentscale import mirror_gain, model

ROOT = Path(__file__).resolve().parents[1]
SG13G2 = ROOT / "designs" / "sg13g2" / "ref3u.toml"
# signed gain error (output / input) / (B / I) - 1 of the gain bench on the
# SG13G2 schematic at ff, 1.32 V, 85 C and 100 nA, percent. The magnitudes
# are from python3 doc/studies/model_gain.py sg13g2 ff 85 100e-9 1/31,1/1 WORK.
# The bench prints magnitudes only: the signs are from one run of a copy of
# the rendered bench with abs() taken off its error line, which gave
# -0.544744% and -0.789758%
BENCH = {"1/31": -0.545, "1/1": -0.790}


def test_error_is_output_over_input_against_the_code():
    found = mirror_gain.MirrorGain("1/2", 1, 2, 0.5, 0.2, 0.8, 1e-7, 2.1e-7, 0.0)
    assert found.signed_error == pytest.approx(5.0)
    low = mirror_gain.MirrorGain("2/1", 2, 1, 0.5, 0.2, 0.8, 1e-7, 0.45e-7, 0.0)
    assert low.signed_error == pytest.approx(-10.0) and low.error == pytest.approx(10.0)


def test_solved_x_draws_the_input_current():
    found = mirror_gain.solve(SG13G2, "sg13g2", "tt", 27, 1e-6, "7/7")
    assert found.input == pytest.approx(1e-6, rel=1e-6)
    assert 0 < found.y < found.x < 1.2


@pytest.mark.parametrize("current", [0.0, -1e-7, "1u"])
def test_a_current_that_is_not_positive_fails(current):
    with pytest.raises(model.ModelError):
        mirror_gain.solve(SG13G2, "sg13g2", "tt", 27, current, "7/7")


def test_a_point_of_another_kit_fails():
    with pytest.raises(model.ModelError):
        mirror_gain.solve(ROOT / "designs" / "sky130" / "ref3u.toml", "sg13g2", "tt", 27, 1e-6, "7/7")


def within_a_point(found, code):
    """The model's signed error within one point of the bench's."""
    return abs(found.signed_error - BENCH[code]) <= 1.0


def made_up_gain(code, signed_error):
    injection, bias = model.parse_code(code)
    output = 1e-7 * bias / injection * (1 + signed_error / 100)
    return mirror_gain.MirrorGain(code, injection, bias, 0.5, 0.2, 0.8, 1e-7, output, 0.0)


@pytest.mark.parametrize("code", sorted(BENCH))
def test_comparison_is_signed_and_ends_just_past_a_point(code):
    bench = BENCH[code]
    assert within_a_point(made_up_gain(code, bench + 0.99), code)
    assert within_a_point(made_up_gain(code, bench - 0.99), code)
    assert not within_a_point(made_up_gain(code, bench + 1.01), code)
    assert not within_a_point(made_up_gain(code, bench - 1.01), code)
    # the bench's magnitude with the other sign
    assert not within_a_point(made_up_gain(code, -bench), code)


@pytest.mark.miss("model_gain_sg13g2")
@pytest.mark.parametrize("code", sorted(BENCH))
def test_model_gain_error_within_one_point_of_the_bench(code):
    found = mirror_gain.solve(SG13G2, "sg13g2", "ff", 85, 1e-7, code)
    assert within_a_point(found, code), f"model {found.signed_error:+.3f}% against the bench's {BENCH[code]:+.3f}%"

# ------------------------------------------------------------------------------
# test_gain_bench.py : gain benches on an ideal stand-in with planted errors
# ------------------------------------------------------------------------------
"""Both gain benches around a stub whose errors are planted at known branches.

The composed bench (gain) solves eight bias states an injection count and
composes the rest; the full bench (gain_sweep) solves all 961 codes. Errors
of a branch compose; an error planted at the all-selected code alone does
not, and must show up as the composition residual.
"""

from pathlib import Path

import jinja2
import pytest

from kurrentscale import design, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ("gain", "gain_sweep")


def run_bench(folder, bench, errors=None, loading=0.0, port="diode", code_errors=None, vdd=1.8, iin="1u"):
    """Figures and per-code errors of a bench around the stub; errors by branch."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    design.bench(bench, ROOT / "designs" / "sky130" / "ref3u.toml", ROOT, deck)
    stub = jinja2.Template((CASES / "tcma_stub.spice.j2").read_text()).render(
        errors=errors or {}, loading=loading, port=port, code_errors=code_errors or {})
    text = deck.read_text().splitlines()
    # the sign-off command supplies parameters and cells; the test does the same
    text[1:1] = [f".param vdd={vdd} iin={iin}", stub]
    deck.write_text("\n".join(text) + "\n")
    figures = spice.run(deck, folder)
    if "gain_error_pct" not in figures:
        raise AssertionError(f"{bench} printed no gain_error_pct: {figures}")
    return figures, spice.gain_codes(folder / "gain_codes.txt")


@pytest.mark.parametrize("bench", BENCHES)
def test_ideal_mirror_reads_zero(tmp_path, bench):
    figures, codes = run_bench(tmp_path, bench)
    # the bench shunt adds about 1 fA at each port
    assert figures["gain_error_pct"] < 1e-4
    assert max(codes.values()) < 1e-4


@pytest.mark.parametrize("bench", BENCHES)
def test_worst_code_is_found_in_either_order(tmp_path, bench):
    # branch 4 with 3 injection units, branch 16 with 29
    first, _ = run_bench(tmp_path / "first", bench, {(3, 4): 0.02, (29, 16): -0.035})
    second, _ = run_bench(tmp_path / "second", bench, {(3, 4): 0.035, (29, 16): -0.02})
    assert first["gain_error_pct"] == pytest.approx(3.5, rel=1e-3)
    assert second["gain_error_pct"] == pytest.approx(3.5, rel=1e-3)


@pytest.mark.parametrize("bench", BENCHES)
def test_error_just_past_the_row_is_seen(tmp_path, bench):
    figures, _ = run_bench(tmp_path, bench, {(31, 1): 0.0501})
    assert figures["gain_error_pct"] > 5.0


@pytest.mark.parametrize("bench", BENCHES)
def test_named_codes_are_gain_one_of_31_and_one(tmp_path, bench):
    figures, _ = run_bench(tmp_path, bench, {(31, 1): 0.01, (1, 1): 0.03})
    assert figures["gain_error_1_31_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["gain_error_1_1_pct"] == pytest.approx(3.0, rel=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("bench", BENCHES)
def test_every_injection_count_is_visited(tmp_path, bench):
    # one planted error at the last count and one at the first
    last, _ = run_bench(tmp_path / "last", bench, {(31, 16): 0.011})
    first, _ = run_bench(tmp_path / "first", bench, {(1, 1): 0.012})
    assert last["gain_error_pct"] == pytest.approx(1.1, rel=1e-3)
    assert first["gain_error_pct"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("bench", BENCHES)
def test_composed_codes_carry_their_branch_errors(tmp_path, bench):
    # branch 4 at +2% with one injection unit: code 5 is (4 x 1.02 + 1) / 5
    _, codes = run_bench(tmp_path, bench, {(1, 4): 0.02})
    assert codes[(1, 4)] == pytest.approx(2.0, rel=1e-3)
    assert codes[(1, 5)] == pytest.approx(100 * 0.08 / 5, rel=1e-3)
    assert codes[(1, 31)] == pytest.approx(100 * 0.08 / 31, rel=1e-3)
    assert codes[(2, 4)] < 1e-4


@pytest.mark.parametrize("bench", BENCHES)
def test_loading_between_branches_is_composed(tmp_path, bench):
    # each selected unit loses 0.1% for every other selected unit; a hand calculation:
    # code 31 loses (31 x 31 - 341) x 0.001 / 31 = 2.0% and code 24 loses
    # (24 x 24 - 320) x 0.001 / 24 = 1.0667%
    figures, codes = run_bench(tmp_path, bench, loading=1e-3)
    assert codes[(7, 31)] == pytest.approx(2.0, rel=2e-3)
    assert codes[(7, 24)] == pytest.approx(100 * 256e-3 / 24, rel=2e-3)
    assert codes[(7, 3)] == pytest.approx(100 * 4e-3 / 3, rel=2e-3)
    assert figures["gain_error_pct"] == pytest.approx(2.0, rel=2e-3)


def test_all_selected_error_is_the_residual(tmp_path):
    # 4% at code 31 alone does not compose; the direct solve sees it. A hand calculation:
    # branch 1 at +3% gives a composed gain at (1, 31) of 31.03 against a
    # direct 31.03 x 1.04 = 32.2712, so the residual is 100 x 1.2412 / 31 =
    # 4.004 points, and the printed figure is the 3% of code (1, 1) plus it.
    figures, codes = run_bench(tmp_path, "gain", {(1, 1): 0.03}, code_errors={(1, 31): 0.04})
    assert figures["gain_residual_pct"] == pytest.approx(100 * 1.2412 / 31, rel=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(3.0 + 100 * 1.2412 / 31, rel=1e-3)
    assert codes[(1, 31)] == pytest.approx(100 * 0.03 / 31, rel=1e-3)


def test_sweep_sees_the_all_selected_error_directly(tmp_path):
    figures, codes = run_bench(tmp_path, "gain_sweep", {(1, 1): 0.03}, code_errors={(1, 31): 0.04})
    assert codes[(1, 31)] == pytest.approx(100 * (32.2712 / 31 - 1), rel=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(100 * (32.2712 / 31 - 1), rel=1e-3)


def test_port_search_falls_back_to_the_current_source(tmp_path):
    # a resistive port draws the same current at every count, so the search
    # that expects count x one unit's current must give up and fall back
    figures, codes = run_bench(tmp_path, "gain", {(20, 2): 0.015}, port="resistor")
    assert figures["port_fallbacks"] > 0
    assert figures["gain_error_pct"] == pytest.approx(1.5, rel=1e-3)
    assert figures["input_deviation_pct"] < 0.1


def test_port_search_holds_iin(tmp_path):
    figures, _ = run_bench(tmp_path, "gain")
    assert figures["port_fallbacks"] == 0
    # the search accepts a port within 0.02% of iin
    assert figures["input_deviation_pct"] < 0.02

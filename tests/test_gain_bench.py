# ------------------------------------------------------------------------------
# test_gain_bench.py : gain bench decoding and worst-code figure
# ------------------------------------------------------------------------------
"""The gain bench on an ideal stand-in whose errors are planted at known codes."""

import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import pytest

from kurrentscale import design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def run_bench(tmp_path, errors, vdd=1.8, iin="1u"):
    """Figures printed by the gain bench around a stub with planted errors (fractions)."""
    deck = tmp_path / "gain.sp"
    design.bench("gain", ROOT / "designs" / "sky130" / "ref3u.toml", ROOT, deck)
    stub = jinja2.Template((CASES / "tcma_stub.spice.j2").read_text()).render(errors=errors)
    text = deck.read_text().splitlines()
    # the sign-off command supplies parameters and cells; the test does the same
    text.insert(1, f".param vdd={vdd} iin={iin}\n" + stub)
    deck.write_text("\n".join(text) + "\n")
    # one thread a run
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if "gain_error_pct" not in figures:
        raise AssertionError(f"bench printed no figure:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {name: float(value) for name, value in figures.items()}


def test_ideal_mirror_reads_zero(tmp_path):
    figures = run_bench(tmp_path, {})
    # the bench shunt adds about 1 fA at each port
    assert figures["gain_error_pct"] < 1e-4


def test_worst_code_is_found_in_either_order(tmp_path):
    # injection units, bias units: error fraction
    first = run_bench(tmp_path, {(3, 7): 0.02, (29, 30): -0.035})
    second = run_bench(tmp_path, {(3, 7): 0.035, (29, 30): -0.02})
    assert first["gain_error_pct"] == pytest.approx(3.5, rel=1e-4)
    assert second["gain_error_pct"] == pytest.approx(3.5, rel=1e-4)


def test_error_just_past_the_row_is_seen(tmp_path):
    figures = run_bench(tmp_path, {(31, 31): 0.0501})
    assert figures["gain_error_pct"] > 5.0


def test_named_codes_are_gain_one_of_31_and_one(tmp_path):
    figures = run_bench(tmp_path, {(31, 1): 0.01, (1, 1): 0.03, (1, 31): 0.04})
    assert figures["gain_error_1_31_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["gain_error_1_1_pct"] == pytest.approx(3.0, rel=1e-4)
    assert figures["gain_error_pct"] == pytest.approx(4.0, rel=1e-4)


def test_every_code_is_visited(tmp_path):
    # one planted error at the last code of the sweep and one at the first
    assert run_bench(tmp_path, {(31, 31): 0.011})["gain_error_pct"] == pytest.approx(1.1, rel=1e-4)
    assert run_bench(tmp_path, {(1, 1): 0.012})["gain_error_pct"] == pytest.approx(1.2, rel=1e-4)

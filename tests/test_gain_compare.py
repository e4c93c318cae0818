# ------------------------------------------------------------------------------
# test_gain_compare.py : composed gain bench against the full sweep
# ------------------------------------------------------------------------------
"""The composed gain bench against the bench that solves all 961 codes.

Both run on the SKY130 schematic at ss, 1.62 V, 85 C and 100 nA, the worst
point of the sign-off run of the first landing, and every code must agree
within 0.05 percentage points.
"""

from pathlib import Path

import pytest

from kurrentscale import design, spice

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "designs" / "sky130" / "ref3u.toml"


def test_composed_bench_agrees_with_full_sweep(tmp_path):
    netlist = tmp_path / "tcma.spice"
    design.netlist("tcma", POINT, ROOT, netlist)
    point = ("ss", 1.62, 85, "100n")
    composed, composed_codes = spice.run_gain_bench("gain", netlist, POINT, *point, tmp_path / "composed", ROOT)
    swept, swept_codes = spice.run_gain_bench("gain_sweep", netlist, POINT, *point, tmp_path / "sweep", ROOT)
    difference, code = spice.largest_difference(composed_codes, swept_codes)
    assert difference < 0.05, f"code {code} differs by {difference} points"
    # the printed figure can only be pessimistic
    assert composed["gain_error_pct"] >= swept["gain_error_pct"] - 0.05
    assert composed["gain_error_pct"] >= max(composed_codes.values())
    assert composed["gain_residual_pct"] < 0.05
    assert composed["port_fallbacks"] == 0

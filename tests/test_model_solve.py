# ------------------------------------------------------------------------------
# test_model_solve.py : the model's floor, nested search and solve record
# ------------------------------------------------------------------------------
"""The model reports a reason where a search reaches its floor, and each
prediction names the solve that gave it ("kurrentscale architecture",
section 3.3; "Design review of the architecture", M4 and the issue's item 3).
"""

import numpy
import pytest
from scipy.interpolate import RectBivariateSpline

from kurrentscale import design, leakage, model

POINT = "designs/sky130/ref3u.toml"


def made_up_half(function, vdd=1.8):
    """A Half whose current is function(own, other) on the tables' grid."""
    own_grid, other_grid = leakage.grids(vdd)
    own_mesh, other_mesh = numpy.meshgrid(own_grid, other_grid, indexing="ij")
    values = numpy.arcsinh(function(own_mesh, other_mesh) / leakage.SCALE)
    return model.Half(own_grid, other_grid, RectBivariateSpline(own_grid, other_grid, values, kx=1, ky=1, s=0),
                      float(own_grid[-1]), float(other_grid[-1]), None)


def falling(scale, slope=0.06):
    return lambda own, other: scale * numpy.exp(-own / slope)


@pytest.fixture(scope="module")
def devices():
    return model.Devices.load("sky130", "tt", 27)


@pytest.fixture(scope="module")
def point():
    return design.load_point(POINT)


def sensor_of(devices, point, injecting, tested, code="7/7", exact=True):
    return model.Sensor(devices, model.Mirror.of(point, code), injecting, tested, exact=exact)


# a tested half of 1 fA against bias units that draw about 1 uA at 1 mV
@pytest.mark.parametrize("exact", [True, False])
def test_tested_half_below_the_bias_units_is_a_reason(devices, point, exact):
    sensor = sensor_of(devices, point, made_up_half(falling(1e-6)), made_up_half(lambda own, other: 1e-15 + 0 * own),
                       exact=exact)
    with pytest.raises(model.ModelError, match="the tested half cannot drive the bias units: at 1 mV"):
        sensor.solve()


def test_nested_search_at_its_floor_is_a_reason(devices, point):
    sensor = sensor_of(devices, point, made_up_half(falling(1e-6)), made_up_half(lambda own, other: 1e-15 + 0 * own))
    x_top, vr_top = sensor.limits()
    with pytest.raises(model.ModelError, match="cannot drive the bias units"):
        sensor.nested(x_top, vr_top)


def test_alternating_solve_is_recorded(devices, point):
    sensor = sensor_of(devices, point, made_up_half(falling(2e-6)), made_up_half(falling(1e-6)))
    x, vr = sensor.solve()[:2]
    assert sensor.solved_by == "alternating" and vr > 2 * model.FLOOR


def test_nested_solve_is_recorded_and_agrees(devices, point, monkeypatch):
    alternating = sensor_of(devices, point, made_up_half(falling(2e-6)), made_up_half(falling(1e-6))).solve()
    # one round cannot settle, so the solve falls back to the nested search
    monkeypatch.setattr(model, "ROUNDS", 1)
    sensor = sensor_of(devices, point, made_up_half(falling(2e-6)), made_up_half(falling(1e-6)))
    nested = sensor.solve()
    assert sensor.solved_by == "nested"
    assert nested[:2] == pytest.approx(alternating[:2], abs=1e-4)


def test_prediction_line_names_its_solve():
    found = model.Prediction("v01", {"L": 0.3, "R": 0.4}, None, 0.2, 1e-9, 1.0, "nested")
    assert found.line().endswith("solve nested")
    assert "solve" not in model.Prediction("v01", {}, "a reason").line()


def test_no_result_is_the_floor(devices, point):
    # tested halves from just able to drive the units to well able, in both orders of the halves
    for scales in ((1e-6, 3e-7), (3e-7, 1e-6), (2e-6, 1e-6)):
        sensor = sensor_of(devices, point, made_up_half(falling(scales[0])), made_up_half(falling(scales[1])))
        try:
            vr = sensor.solve()[1]
        except model.ModelError as error:
            assert "cannot" in str(error) or "above" in str(error)
            continue
        assert vr > model.FLOOR * 1.001

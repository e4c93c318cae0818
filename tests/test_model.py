# ------------------------------------------------------------------------------
# test_model.py : the sensor's model of both virtual grounds
# ------------------------------------------------------------------------------
"""The model's codes, limits and solve, on made-up halves.

The second calculation is written here: at the model's solution, each
selected unit's current is found again by root searches over its devices
in turn, and each half's current must equal what its port's units, off
switches and footer draw. The whole-core ngspice acceptance is in
tests/test_acceptance.py.
"""

import math

import numpy
import pytest
from scipy import optimize
from scipy.interpolate import RectBivariateSpline

from kurrentscale import cli, design, leakage, model

POINT = "designs/sky130/ref3u.toml"


def made_up_half(function, vdd=1.8, top=None, other_top=None, ceiling=None):
    """A Half whose current is function(own, other) on the tables' grid."""
    own_grid, other_grid = leakage.grids(vdd)
    if top is not None:
        own_grid = own_grid[own_grid <= top + 1e-9]
    if other_top is not None:
        other_grid = other_grid[other_grid <= other_top + 1e-9]
    own_mesh, other_mesh = numpy.meshgrid(own_grid, other_grid, indexing="ij")
    values = numpy.arcsinh(function(own_mesh, other_mesh) / leakage.SCALE)
    return model.Half(own_grid, other_grid, RectBivariateSpline(own_grid, other_grid, values, kx=1, ky=1, s=0),
                      float(own_grid[-1]), float(other_grid[-1]), ceiling)


def falling(scale, slope=0.06):
    return lambda own, other: scale * numpy.exp(-own / slope)


@pytest.fixture(scope="module")
def devices():
    return model.Devices.load("sky130", "tt", 27)


@pytest.fixture(scope="module")
def point():
    return design.load_point(POINT)


@pytest.mark.parametrize("text, units", [("7/3", (7, 3)), ("1/31", (1, 31)), ("31/1", (31, 1))])
def test_code_reads(text, units):
    assert model.parse_code(text) == units


@pytest.mark.parametrize("text", ["0/3", "32/1", "7-3", "a/b", "7/"])
def test_bad_code_fails(text):
    with pytest.raises(model.ModelError, match="code"):
        model.parse_code(text)


def test_branches_of_a_count():
    assert model.selected(5) == [0, 2] and model.selected(31) == [0, 1, 2, 3, 4]


def test_chains_group_units_by_width(point):
    varied = {**point, "tcma": {**point["tcma"], "branch_i": [1.0, 2.0, 1.0, 1.0, 1.0]}}
    mirror = model.Mirror.of(varied, "7/4")
    assert mirror.chains("i") == [(2, 16.0), (5, 8.0)]
    assert mirror.chains("b") == [(4, 8.0)]
    assert mirror.off_units("i") == 24 and mirror.off_units("b") == 27


def unit_current(sensor, side, port, x, y, width):
    """One selected unit's current by one-dimensional searches, A."""
    def switch_excess(current):
        try:
            m = optimize.brentq(lambda m: sensor.unit(width, y, m, 0.0) - current, 1e-9, port)
            c = optimize.brentq(lambda c: sensor.unit(width, x - m, c - m, -m) - current, m, port)
            d = optimize.brentq(lambda d: sensor.cascode(side, x - c, d - c, -c) - current, c, port)
        except ValueError:
            # the chain would need its drain above the port
            return -current
        return sensor.switch(side, port, port - d, -sensor.well(side, port)) - current

    ceiling = float(sensor.unit(width, y, port, 0.0))
    return optimize.brentq(switch_excess, ceiling * 1e-6, ceiling * (1 - 1e-9), xtol=1e-22, rtol=1e-10)


@pytest.mark.parametrize("scales", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_solve_balances_both_grounds(devices, point, scales):
    injecting = made_up_half(falling(scales[0]))
    tested = made_up_half(falling(scales[1]))
    sensor = model.Sensor(devices, model.Mirror.of(point, "7/7"), injecting, tested, exact=True)
    x, vr, y, injected, values = sensor.solve()
    top, bottom = sensor.stack(x, y)
    assert float(top) == pytest.approx(float(bottom), rel=1e-5)
    width = point["tcma"]["unit_w"]
    by_hand = {side: unit_current(sensor, side, port, x, y, width) for side, port in (("i", x), ("b", vr))}
    assert injected == pytest.approx(7 * by_hand["i"] + sensor.leak("i", x), rel=1e-4)
    assert tested.current(vr, x) == pytest.approx(7 * by_hand["b"] + sensor.leak("b", vr), rel=1e-4)


@pytest.mark.parametrize("code", ["7/7", "1/31", "31/1"])
def test_shared_draw_grids_match_the_exact_solve(devices, point, code):
    injecting = made_up_half(falling(2e-6))
    tested = made_up_half(falling(1e-6))
    mirror = model.Mirror.of(point, code)
    gridded = model.Sensor(devices, mirror, injecting, tested).solve()
    exact = model.Sensor(devices, mirror, injecting, tested, exact=True).solve()
    # 0.2 mV, a 250th of the 50 mV acceptance
    assert gridded[:2] == pytest.approx(exact[:2], abs=2e-4)


def test_draw_grids_are_shared_by_code_not_by_half(devices, point):
    first = model.Sensor(devices, model.Mirror.of(point, "7/7"), made_up_half(falling(1e-6)),
                         made_up_half(falling(2e-6)))
    second = model.Sensor(devices, model.Mirror.of(point, "7/7"), made_up_half(falling(3e-6)),
                          made_up_half(falling(1e-6)))
    other = model.Sensor(devices, model.Mirror.of(point, "7/8"), made_up_half(falling(1e-6)),
                         made_up_half(falling(2e-6)))
    assert first.draws is second.draws and other.draws is not first.draws


def test_larger_tested_current_raises_its_ground(devices, point):
    injecting = made_up_half(falling(1e-6))
    low = model.Sensor(devices, model.Mirror.of(point, "7/7"), injecting, made_up_half(falling(1e-6))).solve()
    high = model.Sensor(devices, model.Mirror.of(point, "7/7"), injecting, made_up_half(falling(2e-6))).solve()
    assert high[1] > low[1] + 0.01
    assert high[0] == pytest.approx(low[0], abs=0.01)


def test_half_that_sends_nothing_cannot_supply(devices, point):
    sensor = model.Sensor(devices, model.Mirror.of(point, "7/7"), made_up_half(lambda own, other: -1e-12 + 0 * own),
                          made_up_half(falling(1e-6)))
    with pytest.raises(model.ModelError, match="cannot supply the mirror"):
        sensor.solve()


def test_ground_above_the_top_is_reported(devices, point):
    # a tested half that still sends 1 uA at its table's top of 0.3 V
    tested = made_up_half(lambda own, other: 1e-6 + 0 * own, top=0.3)
    sensor = model.Sensor(devices, model.Mirror.of(point, "1/31"), made_up_half(falling(1e-6)), tested)
    with pytest.raises(model.ModelError, match="tested ground would lie above 0.300 V"):
        sensor.solve()


@pytest.mark.parametrize("tops, limits", [((1.2, 0.9, 1.1, 1.0), (0.9, 1.0)), ((0.9, 1.2, 1.0, 1.1), (0.9, 1.0))])
def test_limits_take_the_lower_top_in_either_order(devices, point, tops, limits):
    injecting = made_up_half(falling(1e-6))
    tested = made_up_half(falling(1e-6))
    injecting.top, tested.other_top, tested.top, injecting.other_top = tops
    assert model.Sensor(devices, model.Mirror.of(point, "7/7"), injecting, tested).limits() == limits


def test_unknown_kit_stops_predict(capsys):
    assert cli.main(["predict", "core.json", "--partition", "p", "--vectors", "v", "--kit", "nokit", "--point",
                     POINT, "--code", "7/7", "--tested", "R"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_tested_half_must_be_a_half():
    with pytest.raises(SystemExit):
        cli.main(["simulate", "core.json", "--partition", "p", "--vectors", "v", "--kit", "sky130", "--point",
                  POINT, "--code", "7/7", "--tested", "X"])


def test_thermal_scale_of_the_made_up_half():
    half = made_up_half(falling(1e-6))
    assert half.current(0.1, 0.0) == pytest.approx(1e-6 * math.exp(-0.1 / 0.06), rel=1e-6)

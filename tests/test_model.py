# ------------------------------------------------------------------------------
# test_model.py : the sensor's model of both virtual grounds
# ------------------------------------------------------------------------------
"""The model's codes, limits and solve, on made-up halves.

The second calculation is written here and shares no device term with
the model. Every device current is the fitted equation, fit.current, at
gate, drain, source and body voltages written out below from the tcma
schematic. At the model's solution each selected unit is solved again
from its port down, and Kirchhoff's current law must hold at node Y, at
the injection port X and at the tested ground. The whole-core ngspice
acceptance is in tests/test_acceptance.py.
"""

import math

import numpy
import pytest
from scipy import optimize
from scipy.interpolate import RectBivariateSpline

from kurrentscale import cli, design, fit, leakage, model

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


# ---- Second calculation ----------------------------------------------------

KIT, CORNER, TEMPERATURE, VDD = "sky130", "tt", 27.0, 1.8
# plan's footer, "kurrentscale architecture" section 2.4, W and L in um
FOOTER = (24.0, 0.15)


@pytest.fixture(scope="module")
def fitted():
    """The committed fits: unit-geometry nMOS, cell-geometry pMOS and nMOS."""
    return {"unit": fit.load(KIT, "nmos", "unit", CORNER, TEMPERATURE),
            "switch": fit.load(KIT, "pmos", "cell", CORNER, TEMPERATURE),
            "footer": fit.load(KIT, "nmos", "cell", CORNER, TEMPERATURE)}


def nmos(device, width, length, gate, drain, source, body):
    """Current from drain to source, A."""
    return float(fit.current(device.parameters(), gate - source, drain - source, body - source, TEMPERATURE,
                             width / length))


def pmos(device, width, length, gate, drain, source, body):
    """Current from source to drain, A; the fit takes VSG, VSD and VSB."""
    return float(fit.current(device.parameters(), source - gate, source - drain, source - body, TEMPERATURE,
                             width / length))


def unit_current(fitted, sizes, side, port, x, y, width):
    """One selected unit's current, A, solved from its port down.

    The unit is the schematic's series path from the port to GND: the
    switch (pMOS, gate on its inverted select at GND, well on X for the
    injection side and on VDD for the bias side), the cascode and the top
    (gates on X) and the bottom (gate on Y), all nMOS bodies on GND.
    """
    well = port if side == "i" else VDD
    length = sizes["unit_l"]

    def switch(d):
        return pmos(fitted["switch"], sizes[f"switch_{side}w"], sizes[f"switch_{side}l"],
                    gate=0.0, drain=d, source=port, body=well)

    def cascode(d, c):
        return nmos(fitted["unit"], sizes[f"cascode_{side}w"], sizes[f"cascode_{side}l"],
                    gate=x, drain=d, source=c, body=0.0)

    def top(c, m):
        return nmos(fitted["unit"], width, length, gate=x, drain=c, source=m, body=0.0)

    def bottom(m):
        return nmos(fitted["unit"], width, length, gate=y, drain=m, source=0.0, body=0.0)

    def lower_node(carried, high, current):
        # each device's current falls as its lower node rises to its upper one
        if carried(0.0) < current:
            raise ValueError
        return optimize.brentq(lambda node: carried(node) - current, 0.0, high, xtol=1e-13)

    def spare(current):
        try:
            d = lower_node(switch, port, current)
            c = lower_node(lambda node: cascode(d, node), d, current)
            m = lower_node(lambda node: top(c, node), c, current)
        except ValueError:
            # a device above the bottom cannot carry this much
            return -current
        return bottom(m) - current

    ceiling = bottom(port)
    assert spare(ceiling * 1e-12) > 0, "the unit carries nothing at this port"
    return optimize.brentq(spare, ceiling * 1e-12, ceiling * (1 + 1e-6), xtol=ceiling * 1e-16, rtol=1e-12)


def port_draw(fitted, sizes, side, port, x, y, count):
    """(selected units, off switches, footer) that a port draws, A."""
    selected = sum(2 ** k * unit_current(fitted, sizes, side, port, x, y, sizes[f"w_{side}{k}"])
                   for k in range(5) if count >> k & 1)
    # a deselected unit floats: its switch is off, gate on VDD, drain taken at GND
    well = port if side == "i" else VDD
    off = (31 - count) * pmos(fitted["switch"], sizes[f"switch_{side}w"], sizes[f"switch_{side}l"],
                              gate=VDD, drain=0.0, source=port, body=well)
    footer = nmos(fitted["footer"], *FOOTER, gate=0.0, drain=port, source=0.0, body=0.0)
    return selected, off, footer


def widened(point, injection, bias):
    return {**point, "tcma": {**point["tcma"], "branch_i": injection, "branch_b": bias}}


# unequal half currents in both orders; unequal branch widths on both
# sides; a weak tested half, whose ground the bias switches set (at the
# other points their drop is under 3 mV and moves no current)
@pytest.mark.parametrize("scales, code, branches", [
    ((2e-6, 1e-6), "7/7", None),
    ((1e-6, 2e-6), "7/7", None),
    ((1.5e-6, 1e-6), "6/5", ([1.0, 2.0, 1.0, 1.0, 1.0], [1.0, 1.0, 0.5, 1.0, 1.0])),
    ((1e-6, 1e-8), "1/31", None)])
def test_solve_meets_kirchhoff_at_both_grounds(devices, point, fitted, scales, code, branches):
    point = point if branches is None else widened(point, *branches)
    injecting = made_up_half(falling(scales[0]))
    tested = made_up_half(falling(scales[1]))
    sensor = model.Sensor(devices, model.Mirror.of(point, code), injecting, tested, exact=True)
    x, vr, y, injected = sensor.solve()[:4]
    sizes = design.sizes(point)
    # node Y: four tops from VDD, four diodes to GND
    tops = nmos(fitted["unit"], sizes["stack_w"], sizes["stack_l"], gate=x, drain=VDD, source=y, body=0.0)
    diodes = nmos(fitted["unit"], sizes["unit_w"], sizes["unit_l"], gate=y, drain=y, source=0.0, body=0.0)
    assert tops == pytest.approx(diodes, rel=1e-8, abs=0)
    injection, bias = (int(count) for count in code.split("/"))
    drawn = {side: port_draw(fitted, sizes, side, port, x, y, count)
             for side, port, count in (("i", x, injection), ("b", vr, bias))}
    # Kirchhoff at X and at the tested ground; abs=0, since approx's default
    # absolute tolerance of 1e-12 A is a thousandth of these currents
    assert injected == pytest.approx(injecting.current(x, vr), rel=1e-9, abs=0)
    assert injecting.current(x, vr) == pytest.approx(sum(drawn["i"]), rel=1e-4, abs=0)
    assert tested.current(vr, x) == pytest.approx(sum(drawn["b"]), rel=1e-4, abs=0)
    # each part of the model's draw; the off switches are below 1e-10 of the
    # total here, so only this comparison sees a wrong term in them
    for side, port in (("i", x), ("b", vr)):
        selected, off, footer = drawn[side]
        assert sensor.selected(side, port, x, y) == pytest.approx(selected, rel=1e-6, abs=0)
        assert sensor.off_switches(side, port) == pytest.approx(off, rel=1e-6, abs=0)
        assert sensor.footer_leak(port) == pytest.approx(footer, rel=1e-6, abs=0)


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


# floor, nested search and solve record (Design review of the architecture, M4)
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


# ---- Region of both grounds -----------------------------------------------------

def region_half(name, ends):
    """A made-up Half holding one register state whose rows end at ends."""
    from test_table_region import made_up, INPUTS, LOWS
    half = made_up_half(falling(1e-9))
    half.regions = ((name, made_up(ends).states[(INPUTS, LOWS)]),)
    return half


def test_pair_inside_both_regions_is_served():
    own_grid, other_grid = leakage.grids(1.8)
    injecting, tested = region_half("gate_1", [34] * 10), region_half("gate_2", [34] * 10)
    assert model.region_reason(injecting, tested, float(own_grid[3]), float(own_grid[4])) is None


@pytest.mark.parametrize("order", ["injecting", "tested"])
def test_pair_outside_one_region_names_its_instance(order):
    own_grid, other_grid = leakage.grids(1.8)
    # row 3 ends at 0.1 V of the other ground; the other state reaches every column
    short, long = region_half("gate_short", [34, 34, 34, 2, 34, 34]), region_half("gate_long", [34] * 30)
    low, high = float(own_grid[3]), float(other_grid[3])
    if order == "injecting":
        reason = model.region_reason(short, long, low, high)
        assert model.region_reason(short, long, low, float(other_grid[2])) is None
    else:
        reason = model.region_reason(long, short, high, low)
        assert model.region_reason(long, short, float(other_grid[2]), low) is None
    assert reason and "gate_short bounds" in reason and model.REACH in reason

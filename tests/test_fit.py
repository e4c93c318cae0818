# ------------------------------------------------------------------------------
# test_fit.py : subthreshold fits of single devices
# ------------------------------------------------------------------------------
"""The fit of the seed paper's leakage equation, its limits and its table.

The second calculation of n is the textbook one: two points of one
subthreshold curve, n = dVGS / (VT ln(I2 / I1)). Every committed fit of
one corner, both device types and geometries at each temperature on both
kits, is made again and compared as the table writes it.
"""

import math

import numpy
import pytest

from kurrentscale import cli, fit, leakage

TRUE = numpy.array([0.55, 1.4, 0.02, 0.2, 3e-4])
KITS = ("sky130", "sg13g2")
# the corner whose committed fits are all made again
CORNER = "tt"


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """Fresh fits of both device types and geometries at CORNER and every
    temperature of the fit command, on each kit: {kit: (fits, fits as
    written and read back)}, each keyed as the table reads them."""
    found = {}
    for kit in KITS:
        folder = tmp_path_factory.mktemp(f"{kit}_fits")
        fits = fit.fit_all(kit, [CORNER], list(leakage.TEMPERATURES), folder, workers=2,
                           progress=lambda line: None)
        fit.write(fits, folder / "fits.csv", "test")
        found[kit] = ({(one.device, one.geometry, one.corner, one.temperature): one for one in fits},
                      fit.read(folder / "fits.csv"))
    return found


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory, fresh):
    """The raw sweep and the fresh fit of each kit's nMOS mirror unit at CORNER and 27 C."""
    found = {}
    for kit in KITS:
        width, length = fit.geometry(kit, "nmos", "unit")
        found[kit] = (fit.sweep(kit, "nmos", width, length, CORNER, 27, tmp_path_factory.mktemp(kit) / "sweep"),
                      fresh[kit][0][("nmos", "unit", CORNER, 27.0)])
    return found


@pytest.mark.parametrize("kit", KITS)
def test_fitted_n_against_two_point_slope(sweeps, kit):
    (vgs, vds, vbs, drain, body), result = sweeps[kit]
    curve = (vds == vds.max()) & (vbs == 0)
    gate, current = vgs[curve], drain[curve]
    points = [int(numpy.argmin(numpy.abs(gate - value))) for value in (0.10, 0.20)]
    by_hand = fit.slope_factor(gate[points], current[points], 27)
    assert 1.1 < by_hand < 2.0
    assert result.n == pytest.approx(by_hand, rel=0.10)


@pytest.mark.parametrize("kit", KITS)
def test_fit_follows_its_sweep(sweeps, kit):
    (vgs, vds, vbs, drain, body), result = sweeps[kit]
    keep = fit.fitted(drain, body)
    predicted = result.current(vgs[keep], vds[keep], vbs[keep])
    assert numpy.max(numpy.abs(predicted / drain[keep] - 1)) == pytest.approx(result.worst, rel=1e-6)
    assert result.worst < 0.5


@pytest.mark.parametrize("kit", KITS)
def test_committed_fits_of_one_corner_match_a_fresh_fit(fresh, kit):
    committed = {key: one for key, one in fit.read(fit.table_path(kit)).items() if key[2] == CORNER}
    expected = {(device, geometry, CORNER, float(temperature)) for device in fit.TYPES for geometry in fit.GEOMETRIES
                for temperature in leakage.TEMPERATURES}
    written = fresh[kit][1]
    assert set(committed) == expected and set(written) == expected
    # both as the table writes them: five units of the last written digit,
    # six decimals and seven significant digits of k'
    for key in sorted(expected):
        one, again = committed[key], written[key]
        assert (one.width, one.length) == (again.width, again.length), key
        assert [one.vth0, one.n, one.eta, one.gamma, one.worst] == \
            pytest.approx([again.vth0, again.n, again.eta, again.gamma, again.worst], rel=0, abs=5e-6), key
        assert one.kprime == pytest.approx(again.kprime, rel=5e-6, abs=0), key


def test_weak_inversion_is_equation_1():
    vgs = numpy.array([0.0, 0.05, 0.1])
    for vds in (0.05, 1.0):
        ekv = fit.current(TRUE, vgs, vds, -0.3, 27, 8.0)
        paper = fit.weak_inversion(TRUE, vgs, vds, -0.3, 27, 8.0)
        assert ekv == pytest.approx(paper, rel=0.005)


def test_strong_inversion_tends_to_equation_3():
    overdrive = 1.5
    ekv = fit.current(TRUE, TRUE[0] + overdrive, 2.0, 0.0, 27, 8.0)
    # eta moves the threshold down by eta VDS
    square = TRUE[4] / 2 * 8.0 * (overdrive + TRUE[2] * 2.0) ** 2
    assert ekv == pytest.approx(square, rel=0.05)


def synthetic(spoiled):
    """Points of the fitted form at TRUE with one point raised by 20%."""
    vgs, vds, vbs = (axis.ravel() for axis in numpy.meshgrid(numpy.arange(0.0, 0.9, 0.02), [0.05, 0.9, 1.8],
                                                            [0.0, -0.3, -0.6], indexing="ij"))
    measured = fit.current(TRUE, vgs, vds, vbs, 27, 8.0)
    measured[spoiled] *= 1.2
    return vgs, vds, vbs, measured


@pytest.mark.parametrize("spoiled", [0, -1])
def test_fit_recovers_parameters_and_its_worst_point(spoiled):
    vgs, vds, vbs, measured = synthetic(spoiled)
    parameters, worst = fit.fit_points(vgs, vds, vbs, measured, 27, 8.0)
    assert parameters[:4] == pytest.approx(TRUE[:4], abs=0.005)
    assert parameters[4] == pytest.approx(TRUE[4], rel=0.02)
    assert worst == pytest.approx(0.2 / 1.2, rel=0.05)


def test_too_few_points_fail():
    vgs, vds, vbs, measured = synthetic(0)
    with pytest.raises(fit.FitError, match="fewer than 20"):
        fit.fit_points(vgs[:19], vds[:19], vbs[:19], measured[:19], 27, 8.0)


def test_channel_points_end_just_past_each_limit():
    drain = numpy.array([0.99e-12, 1e-12, 1e-5, 1.01e-5])
    body = numpy.full(4, 1e-14)
    assert fit.fitted(drain, body).tolist() == [False, True, True, False]


def written_sweep(tmp_path, lines):
    path = tmp_path / "sweep_0_0.txt"
    path.write_text("\n".join(["v(g) i(vd) i(vb)", *lines]) + "\n")
    return path


def test_sweep_reads_magnitudes(tmp_path):
    path = written_sweep(tmp_path, ["0 -1e-12 2e-15", "0.01 -2e-12 -2e-15", "0.02 -4e-12 2e-15"])
    gate, drain, body = fit.read_sweep(path, 1)
    assert drain.tolist() == [1e-12, 2e-12, 4e-12] and body.tolist() == [2e-15] * 3
    path = written_sweep(tmp_path, ["0 1e-12 2e-15", "-0.01 2e-12 2e-15", "-0.02 4e-12 2e-15"])
    assert fit.read_sweep(path, -1)[0].tolist() == [0, 0.01, 0.02]


def test_wrong_sign_fails(tmp_path):
    path = written_sweep(tmp_path, ["0 -1e-12 0", "0.01 3e-15 0", "0.02 -4e-12 0"])
    with pytest.raises(fit.FitError, match="wrong sign at 0.01 V"):
        fit.read_sweep(path, 1)


def test_garbled_sweep_line_fails(tmp_path):
    path = written_sweep(tmp_path, ["0 -1e-12 0", "0.01 -2x-12 0", "0.02 -4e-12 0"])
    with pytest.raises(fit.FitError, match=":3: unreadable line"):
        fit.read_sweep(path, 1)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no such sweep file"):
        fit.read_sweep(tmp_path / "sweep_0_0.txt", 1)


def one_fit(temperature=27.0):
    return fit.Fit("sky130", "nmos", "unit", 8.0, 1.0, "tt", temperature, *TRUE, 0.25)


def test_table_reads_back(tmp_path):
    path = tmp_path / "fits.csv"
    fit.write([one_fit(), one_fit(85.0)], path, "test")
    found = fit.read(path)
    assert found[("nmos", "unit", "tt", 85.0)].parameters() == pytest.approx(TRUE, rel=1e-6)
    assert path.read_text().splitlines()[3] == "# Generated by: test"


def test_garbled_table_row_fails(tmp_path):
    path = tmp_path / "fits.csv"
    fit.write([one_fit()], path, "test")
    path.write_text(path.read_text().replace(",nmos,", ",nfet,"))
    with pytest.raises(fit.FitError, match=":6: unreadable line"):
        fit.read(path)


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "fits.csv"
    fit.write([one_fit()], path, "test")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("kit,")))
    with pytest.raises(fit.FitError, match="expected the header"):
        fit.read(path)


def test_absent_point_fails():
    with pytest.raises(fit.FitError, match="no fit of sky130 nmos unit tt 30 C"):
        fit.load("sky130", "nmos", "unit", "tt", 30)


def test_unknown_geometry_fails():
    with pytest.raises(fit.FitError, match="no geometry 'wide'"):
        fit.geometry("sky130", "nmos", "wide")


def test_unknown_kit_stops_the_fit(capsys):
    assert cli.main(["fit", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_thermal_voltage_at_27_c():
    assert fit.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert math.isclose(fit.slope_factor([0.1, 0.2], [1e-12, 1e-12 * math.exp(0.1 / fit.thermal_voltage(27))], 27),
                        1.0)

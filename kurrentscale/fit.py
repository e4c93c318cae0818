# ------------------------------------------------------------------------------
# fit.py : subthreshold parameters of single kit devices
# ------------------------------------------------------------------------------
"""Fits the seed paper's leakage equation to ngspice sweeps of one device.

The seed paper's equation 1 gives the weak-inversion current

    I = k' (W/L) VT^2 e^1.8 exp((VGS - Vth0 + eta VDS + gamma VBS) / (n VT))
        (1 - exp(-VDS / VT))

and its equation 3 the strong-inversion current (k'/2)(W/L)(VGS - Vth)^2,
with the threshold of its equation 4. The fitted form is an EKV-type
interpolation between the two, with the body term of equation 4 and
2 Phi held at 0.8 V, in place of the linear gamma VBS of equation 1,
because a bias switch's well sits up to the whole supply above its source:

    Vth = Vth0 - eta VDS + gamma (sqrt(2 Phi - VBS) - sqrt(2 Phi))
    I   = (k'/2)(W/L)(2 n VT)^2 [F((VGS - Vth)/(n VT)) - F((VGS - Vth)/(n VT) - VDS/VT)]
    F(x) = ln^2(1 + c exp(x/2)),  c = e^0.9 / (n sqrt 2)

which is equation 1 with that threshold where both F are small and tends to equation 3
(without channel-length modulation) where the forward one is large. A pMOS
is fitted on magnitudes: VGS, VDS and VBS stand for VSG, VSD and VSB.

The sweep is one ngspice run a device, geometry, corner and temperature:
VGS from 0 to the corner's supply in 10 mV steps, at VDS of 50 mV, half
the supply and the supply, each with the body on the source and at a
quarter, a half, three quarters and the whole of the supply of reverse
bias. The fit takes the points at which the channel
carries the drain current, a hundred times the body current (junctions and
gate-induced drain leakage), up to 10 uA; it minimises the error of ln I
over them, and its worst relative error over the same points is reported.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import sys
import tempfile
import time
from pathlib import Path

import numpy

from . import design, kits, leakage, spice

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN_OVER_CHARGE = 8.617333262e-5   # V/K
STEP = 0.01
# reverse body bias as fractions of the supply: a bias switch's well on VDD
# sits up to the whole supply above its source
BODY = (0.0, 0.25, 0.5, 0.75, 1.0)
DRAIN_LOW = 0.05
# cell sizes: the nMOS and pMOS of each kit's inv_1, um
CELL = {"sky130": {"nmos": (0.65, 0.15), "pmos": (1.0, 0.15)},
        "sg13g2": {"nmos": (0.74, 0.13), "pmos": (1.12, 0.13)}}
GEOMETRIES = ("unit", "cell")
TYPES = ("nmos", "pmos")
PARAMETERS = ("vth0", "n", "eta", "gamma", "kprime")
# twice the Fermi potential of the body term, V, held fixed
SURFACE = 0.8
JUNCTION_RATIO = 100
CEILING = 10e-6          # A, the gain bench's largest branch current
MINIMUM_POINTS = 20
# start and bounds of Vth0, n, eta, gamma and ln k'
START = [0.5, 1.5, 0.01, 0.2, math.log(1e-4)]
LIMITS = ([-0.5, 0.8, -0.5, -1.0, -60.0], [1.5, 4.0, 0.5, 2.0, 10.0])
SCALE = [0.1, 0.1, 0.01, 0.1, 1.0]


class FitError(RuntimeError):
    """A sweep that did not run or cannot be read, or a fit that failed."""


@dataclasses.dataclass(frozen=True)
class Fit:
    """The fitted parameters of one device, geometry, corner and temperature."""
    kit: str
    device: str              # "nmos" or "pmos"
    geometry: str            # "unit" or "cell"
    width: float             # um
    length: float            # um
    corner: str
    temperature: float       # C
    vth0: float              # V
    n: float
    eta: float               # DIBL coefficient
    gamma: float             # body coefficient of equation 4, V^0.5
    kprime: float            # A/V^2
    worst: float             # worst relative error over the sweep

    @property
    def thermal(self):
        return thermal_voltage(self.temperature)

    def current(self, vgs, vds, vbs=0.0, width=None):
        """Drain current magnitude, A; width in um, default the fitted one."""
        return current(self.parameters(), vgs, vds, vbs, self.temperature,
                       (self.width if width is None else width) / self.length)

    def parameters(self):
        return numpy.array([self.vth0, self.n, self.eta, self.gamma, self.kprime])


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def interpolation(x, n):
    """F(x) of the EKV-type form, computed without overflow."""
    c = math.exp(0.9) / (n * math.sqrt(2.0))
    return numpy.logaddexp(0.0, math.log(c) + x / 2.0) ** 2


def threshold(vth0, eta, gamma, vds, vbs):
    """Vth0 lowered by DIBL and raised by the body as in the seed paper's equation 4, V."""
    return vth0 - eta * vds + gamma * (numpy.sqrt(numpy.maximum(SURFACE - vbs, 0.0)) - math.sqrt(SURFACE))


def current(parameters, vgs, vds, vbs, temperature, aspect):
    """Drain current magnitude of the fitted form, A."""
    vth0, n, eta, gamma, kprime = parameters
    vt = thermal_voltage(temperature)
    vgs, vds, vbs = (numpy.asarray(value, float) for value in (vgs, vds, vbs))
    forward = (vgs - threshold(vth0, eta, gamma, vds, vbs)) / (n * vt)
    return 0.5 * kprime * aspect * (2.0 * n * vt) ** 2 * (interpolation(forward, n) -
                                                          interpolation(forward - vds / vt, n))


def scalar_current(parameters, vgs, vds, vbs, temperature, aspect):
    """current() of one point, with math in place of numpy for speed, A."""
    vth0, n, eta, gamma, kprime = parameters
    vt = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    vth = vth0 - eta * vds + gamma * (math.sqrt(max(SURFACE - vbs, 0.0)) - math.sqrt(SURFACE))
    forward = (vgs - vth) / (n * vt)
    offset = math.log(math.exp(0.9) / (n * math.sqrt(2.0)))

    def interpolated(x):
        a = offset + x / 2.0
        softplus = a + math.log1p(math.exp(-a)) if a > 0 else math.log1p(math.exp(a))
        return softplus * softplus

    return 0.5 * kprime * aspect * (2.0 * n * vt) ** 2 * (interpolated(forward) - interpolated(forward - vds / vt))


def weak_inversion(parameters, vgs, vds, vbs, temperature, aspect):
    """The seed paper's equation 1 with the same parameters and threshold, A."""
    vth0, n, eta, gamma, kprime = parameters
    vt = thermal_voltage(temperature)
    vth = threshold(vth0, eta, gamma, numpy.asarray(vds, float), numpy.asarray(vbs, float))
    return (kprime * aspect * vt ** 2 * math.exp(1.8) * numpy.exp((numpy.asarray(vgs) - vth) / (n * vt)) *
            (1.0 - numpy.exp(-numpy.asarray(vds) / vt)))


def geometry(kit_name, device, name, point=None):
    """(W, L) in um of a geometry: the design point's mirror unit or the kit's inv_1."""
    if name == "cell":
        return CELL[kit_name][device]
    if name != "unit":
        raise FitError(f"no geometry {name!r}: choose one of {', '.join(GEOMETRIES)}")
    tcma = design.load_point(point or ROOT / "designs" / kit_name / "ref3u.toml")["tcma"]
    return float(tcma["unit_w"]), float(tcma["unit_l"])


def bodies(vdd):
    return tuple(round(fraction * vdd, 4) for fraction in BODY)


def drains(vdd):
    return (DRAIN_LOW, round(vdd / 2, 4), vdd)


def deck(kit_name, device, width, length, corner, temperature, vdd):
    """The sweep deck of one device; each sweep writes sweep_B_D.txt."""
    kit = kits.kit(kit_name)
    model = kit.nmos if device == "nmos" else kit.pmos
    sign = 1 if device == "nmos" else -1
    extra = " ng=1" if kit_name == "sg13g2" else ""
    device = f"X1 d g 0 b {model} w={kit.size(width)} l={kit.size(length)}{extra}"
    lines = [f"* fit sweep: {kit_name} {corner} {temperature} C {model} W={width} L={length}",
             *spice.header(kit_name, corner, temperature, {}, texts=[device]),
             f".option gmin={leakage.GMIN:g} abstol={leakage.ABSTOL[kit_name]:g} itl1={leakage.ITERATIONS} "
             f"itl2={leakage.ITERATIONS}",
             "Vd d 0 0", "Vg g 0 0", "Vb b 0 0",
             device,
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for body_index, body in enumerate(bodies(vdd)):
        for drain_index, drain in enumerate(drains(vdd)):
            lines += [f"alter vb dc = {-sign * body:g}", f"alter vd dc = {sign * drain:g}",
                      f"dc vg 0 {sign * vdd:g} {sign * STEP:g}",
                      f"wrdata sweep_{body_index}_{drain_index}.txt i(vd) i(vb)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, sign):
    """(|VGS|, |drain current|, |body current|) of one written sweep.

    A wrong sign of the drain current or an unread line fails.
    """
    if not path.exists():
        raise FitError(f"{path}: no such sweep file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if number == 1:
            continue
        try:
            gate, drain, body = (float(word) for word in line.split())
        except ValueError:
            raise FitError(f"{path}:{number}: unreadable line {line!r}") from None
        rows.append((gate, drain, body))
    if len(rows) < 3:
        raise FitError(f"{path}: {len(rows)} points")
    values = numpy.array(rows)
    # drain current leaves the source into Vd on a pMOS, enters from Vd on an nMOS
    flowing = values[:, 1] * sign
    if (flowing >= 0).any():
        bad = int(numpy.argmax(flowing >= 0))
        raise FitError(f"{path}: drain current {values[bad, 1]:.3e} A of the wrong sign at {values[bad, 0]:g} V")
    return numpy.abs(values[:, 0]), -flowing, numpy.abs(values[:, 2])


def sweep(kit_name, device, width, length, corner, temperature, folder):
    """Runs the sweep of one device; returns arrays (vgs, vds, vbs, drain, body)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = leakage.supply(kit_name, corner)
    path = folder / "sweep.sp"
    path.write_text(deck(kit_name, device, width, length, corner, temperature, vdd))
    try:
        spice.run(path, folder, kit_name)
    except spice.SpiceError as error:
        raise FitError(str(error)) from None
    sign = 1 if device == "nmos" else -1
    columns = [[], [], [], [], []]
    for body_index, body in enumerate(bodies(vdd)):
        for drain_index, drain in enumerate(drains(vdd)):
            gate, flowing, body_current = read_sweep(folder / f"sweep_{body_index}_{drain_index}.txt", sign)
            columns[0].append(gate)
            columns[1].append(numpy.full(len(gate), drain))
            columns[2].append(numpy.full(len(gate), -body))
            columns[3].append(flowing)
            columns[4].append(body_current)
    return tuple(numpy.concatenate(column) for column in columns)


def fitted(drain, body):
    """Points whose drain current is the channel's: a hundred times the body
    (junction) current and at most the mirror's largest branch current."""
    return (drain >= JUNCTION_RATIO * body) & (drain <= CEILING)


def fit_points(vgs, vds, vbs, measured, temperature, aspect):
    """Least-squares parameters of ln I; returns (parameters, worst relative error)."""
    from scipy import optimize

    if len(measured) < MINIMUM_POINTS:
        raise FitError(f"{len(measured)} points where the channel current dominates, fewer than {MINIMUM_POINTS}")

    def residual(values):
        parameters = [values[0], values[1], values[2], values[3], math.exp(values[4])]
        return numpy.log(current(parameters, vgs, vds, vbs, temperature, aspect)) - numpy.log(measured)

    result = optimize.least_squares(residual, START, bounds=LIMITS, x_scale=SCALE, max_nfev=2000)
    if not result.success:
        raise FitError(f"least squares did not converge: {result.message}")
    parameters = numpy.array([*result.x[:4], math.exp(result.x[4])])
    predicted = current(parameters, vgs, vds, vbs, temperature, aspect)
    return parameters, float(numpy.max(numpy.abs(predicted / measured - 1.0)))


def fit(kit_name, device, geometry_name, corner, temperature, folder, point=None):
    """The Fit of one device, geometry, corner and temperature."""
    if device not in TYPES:
        raise FitError(f"no device type {device!r}: choose nmos or pmos")
    kit = kits.kit(kit_name)
    if corner not in kit.corners:
        raise FitError(f"kit {kit_name} has no corner {corner!r}")
    width, length = geometry(kit_name, device, geometry_name, point)
    vgs, vds, vbs, drain, body = sweep(kit_name, device, width, length, corner, temperature, folder)
    keep = fitted(drain, body)
    try:
        parameters, worst = fit_points(vgs[keep], vds[keep], vbs[keep], drain[keep], temperature, width / length)
    except FitError as error:
        raise FitError(f"{kit_name} {device} {geometry_name} {corner} {temperature:g} C: {error}") from None
    return Fit(kit_name, device, geometry_name, width, length, corner, float(temperature), *map(float, parameters),
               worst)


def slope_factor(gate, measured, temperature):
    """n from two points of a subthreshold curve: dVGS / (VT ln(I2 / I1))."""
    return (gate[1] - gate[0]) / (thermal_voltage(temperature) * math.log(measured[1] / measured[0]))


# ---- Table of fits ---------------------------------------------------------------

HEADER = "kit,device,geometry,width,length,corner,temperature," + ",".join(PARAMETERS) + ",worst"


def write(fits, path, command):
    """The fits as CSV under a banner naming the command that made them."""
    rule = "# " + "-" * 78
    lines = [rule, f"# {Path(path).name} : fitted subthreshold parameters", rule,
             f"# Generated by: {command}", HEADER]
    for one in fits:
        lines.append(",".join([one.kit, one.device, one.geometry, f"{one.width:g}", f"{one.length:g}", one.corner,
                               f"{one.temperature:g}", f"{one.vth0:.6f}", f"{one.n:.6f}", f"{one.eta:.6f}",
                               f"{one.gamma:.6f}", f"{one.kprime:.6e}", f"{one.worst:.6f}"]))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """{(device, geometry, corner, temperature): Fit} of a written table."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path}: no such fit table")
    found = {}
    header_seen = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        if not header_seen:
            if line != HEADER:
                raise FitError(f"{path}:{number}: expected the header {HEADER!r}")
            header_seen = True
            continue
        words = line.split(",")
        try:
            if len(words) != 13 or words[1] not in TYPES or words[2] not in GEOMETRIES:
                raise ValueError
            one = Fit(words[0], words[1], words[2], float(words[3]), float(words[4]), words[5], float(words[6]),
                      *(float(word) for word in words[7:13]))
        except ValueError:
            raise FitError(f"{path}:{number}: unreadable line {line!r}") from None
        found[(one.device, one.geometry, one.corner, one.temperature)] = one
    if not header_seen:
        raise FitError(f"{path}: no header line")
    return found


def table_path(kit_name):
    return ROOT / "kurrentscale" / "fits" / f"{kit_name}.csv"


def load(kit_name, device, geometry_name, corner, temperature):
    """The committed Fit of one device, geometry, corner and temperature."""
    found = read(table_path(kit_name)).get((device, geometry_name, corner, float(temperature)))
    if found is None:
        raise FitError(f"{table_path(kit_name)}: no fit of {kit_name} {device} {geometry_name} {corner} "
                       f"{temperature:g} C")
    return found


def fit_all(kit_name, corners, temperatures, folder, workers=1, progress=print, point=None):
    """Fits of both device types and geometries at every corner and temperature."""
    jobs = [(device, geometry_name, corner, temperature) for corner in corners for temperature in temperatures
            for device in TYPES for geometry_name in GEOMETRIES]
    folder = Path(folder)
    found = [None] * len(jobs)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(fit, kit_name, *job, folder / "_".join(map(str, job)), point): index
                   for index, job in enumerate(jobs)}
        try:
            for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                index = futures[future]
                found[index] = future.result()
                progress(f"ngspice fit {count} of {len(jobs)}: {kit_name} {' '.join(map(str, jobs[index]))}")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return found


def report(fits):
    """One line a fit, with its worst relative error."""
    lines = [f"{'device':6} {'geometry':8} {'corner':6} {'T/C':>5} {'Vth0/V':>8} {'n':>6} {'eta':>8} "
             f"{'gamma':>7} {'kprime/A/V2':>12} {'worst':>7}"]
    for one in fits:
        lines.append(f"{one.device:6} {one.geometry:8} {one.corner:6} {one.temperature:5g} {one.vth0:8.4f} "
                     f"{one.n:6.3f} {one.eta:8.4f} {one.gamma:7.4f} {one.kprime:12.4e} {one.worst:7.1%}")
    return lines


def run(kit_name, corners, temperatures, workers=1, write_table=False, progress=print):
    """Fits every device and geometry, prints them, and writes the committed table if asked."""
    kit = kits.kit(kit_name)
    corners = corners or list(kit.corners)
    start = time.monotonic()
    with tempfile.TemporaryDirectory() as folder:
        fits = fit_all(kit_name, corners, temperatures, folder, workers, progress)
    for line in report(fits):
        progress(line)
    progress(f"{len(fits)} fits, worst {max(one.worst for one in fits):.1%}, {time.monotonic() - start:.1f} s")
    if write_table:
        write(fits, table_path(kit_name), f"kurrentscale fit --kit {kit_name} --workers N --write")
    return fits

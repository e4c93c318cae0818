# ------------------------------------------------------------------------------
# model.py : both virtual grounds of the sensor in test mode
# ------------------------------------------------------------------------------
"""Solves the virtual grounds of one vector, tested half, code and corner.

The injecting half's ground is the mirror's injection port X and the tested
half's ground its bias port. Each half sends into its ground the sum of its
cells' signed table currents, with the other half's ground on the inputs it
drives. The mirror is the committed schematic's separated Wilson
("kurrentscale architecture", section 2.3): an output stack of four tops
over diode bottoms sets node Y from X, and every selected unit is one path
of a pMOS switch, a cascode and a top with their gates on X and a bottom
with its gate on Y. Deselected units float, so only their off switch
leaks from the port. The footers are off nMOS from each ground to GND.

Every device is the fitted form of kurrentscale/fit.py: the mirror's nMOS
from the unit-geometry fit and the switches and footers from the
cell-geometry fit, scaled by W/L. The cascodes, which have a longer channel
than the unit on SG13G2 and a shorter one on SKY130, take the unit fit with
their own W/L. The footers have the plan's size (section 2.4) until the
footer cell exists. The n-well junction of the injection switches and gate
tunnelling on X are not counted yet.
"""

import dataclasses
import math

import numpy

from . import characterise, design, fit, kits, leakage, netlist, spice

STACK = 4
# plan's footer, "kurrentscale architecture" section 2.4: W, L in um
FOOTER = {"sky130": (24.0, 0.15), "sg13g2": (21.0, 0.13)}
BRANCHES = 5
UNITS = tuple(2 ** k for k in range(BRANCHES))
# alternations of the two ground searches, and the change that ends them, V
ROUNDS = 20
SETTLED = 1e-5
# lowest ground the searches try, V; reached, it is a reason
FLOOR = 1e-3


class ModelError(ValueError):
    """A code, half or design point the model cannot take, or a solve that failed."""


def parse_code(text):
    """(injection units, bias units) of a code written I/B, each 1 to 31."""
    try:
        injection, bias = (int(part) for part in str(text).split("/"))
    except ValueError:
        raise ModelError(f"code {text!r}: write it as I/B, the selected injection and bias units") from None
    for count in (injection, bias):
        if not 1 <= count <= sum(UNITS):
            raise ModelError(f"code {text!r}: unit counts run from 1 to {sum(UNITS)}")
    return injection, bias


def selected(count):
    """The branch indices whose units make up count."""
    return [k for k in range(BRANCHES) if count >> k & 1]


# ---- Devices -------------------------------------------------------------------

@dataclasses.dataclass
class Devices:
    """Fitted device models of one kit, corner and temperature."""
    kit: str
    corner: str
    temperature: float
    vdd: float
    nmos: fit.Fit            # unit geometry
    switch: fit.Fit          # pMOS, cell geometry
    footer: fit.Fit          # nMOS, cell geometry

    @classmethod
    def load(cls, kit_name, corner, temperature):
        return cls(kit_name, corner, float(temperature), leakage.supply(kit_name, corner),
                   fit.load(kit_name, "nmos", "unit", corner, temperature),
                   fit.load(kit_name, "pmos", "cell", corner, temperature),
                   fit.load(kit_name, "nmos", "cell", corner, temperature))

    def drain(self, model, width, length, vgs, vds, vbs):
        return fit.current(model.parameters(), vgs, vds, vbs, self.temperature, width / length)


@dataclasses.dataclass
class Mirror:
    """The mirror of a design point at one code."""
    sizes: dict
    injection: int
    bias: int

    @classmethod
    def of(cls, point, code):
        injection, bias = parse_code(code)
        return cls(design.sizes(point), injection, bias)

    def chains(self, side):
        """[(units, unit width)] of the selected branches of a side, 'i' or 'b', grouped by width."""
        count = self.injection if side == "i" else self.bias
        groups = {}
        for k in selected(count):
            width = self.sizes[f"w_{side}{k}"]
            groups[width] = groups.get(width, 0) + UNITS[k]
        return sorted((units, width) for width, units in groups.items())

    def off_units(self, side):
        count = self.injection if side == "i" else self.bias
        return sum(UNITS) - count


# ---- Half currents -------------------------------------------------------------

@dataclasses.dataclass
class Half:
    """The current one half sends into its ground against both grounds, for one vector."""
    own_grid: numpy.ndarray
    other_grid: numpy.ndarray
    interpolate: object
    top: float               # highest own voltage of every table
    other_top: float         # highest other-half voltage that its cross-half states reach on any row
    ceiling: float | None    # lowest retention limit of its registers
    regions: tuple = ()      # (instance, StateTable) of each state whose reach is a region

    def current(self, own, other):
        own = min(max(own, 0.0), self.own_grid[-1])
        other = min(max(other, 0.0), self.other_grid[-1])
        return float(numpy.sinh(self.interpolate(own, other, grid=False)) * leakage.SCALE)

    def outside(self, own, other):
        """The instance whose state's region leaves out the pair, or None."""
        for name, table in self.regions:
            if not table.inside(own, other):
                return name
        return None


# the model's grid: 5 mV on the half's own ground, 10 mV on the other half's
OWN_STEP = 0.005
OTHER_STEP = 0.01


def model_grids(top, other_top):
    return (numpy.linspace(0.0, top, int(round(top / OWN_STEP)) + 1),
            numpy.linspace(0.0, other_top, int(round(other_top / OTHER_STEP)) + 1))


def on_grid(table, own_grid, other_grid):
    """A state's ground currents on the model's grid, interpolated as its
    table interpolates (pchip of arcsinh(I / SCALE), one axis after the other)."""
    from scipy.interpolate import PchipInterpolator

    table_own, table_other = table.axes()
    scaled = numpy.arcsinh(table.filled(table.ground) / leakage.SCALE)
    along_own = PchipInterpolator(table_own, scaled, axis=0)(numpy.clip(own_grid, 0, table_own[-1]))
    if table.swept_other:
        scaled = PchipInterpolator(table_other, along_own, axis=1)(numpy.clip(other_grid, 0, table_other[-1]))
    else:
        scaled = numpy.repeat(along_own[:, None], len(other_grid), axis=1)
    return numpy.sinh(scaled) * leakage.SCALE


def half_of(read_core, vector_state, tables, corner, temperature, half):
    """The Half of one vector, summed over its instances' states with their m."""
    from scipy.interpolate import RectBivariateSpline

    vdd = leakage.supply(read_core.kit, corner)
    own_grid, other_grid = leakage.grids(vdd)
    counts, first = {}, {}
    for name, instance_state in sorted(vector_state.instances.items()):
        if instance_state.half != half:
            continue
        state = characterise.state_of(instance_state)
        counts[state] = counts.get(state, 0) + read_core.core.instances[name].multiplier
        first.setdefault(state, name)
    top, other_top, ceiling = own_grid[-1], other_grid[-1], None
    tables_of = {state: tables.state(corner, temperature, state) for state in counts}
    for table in tables_of.values():
        top = min(top, table.top)
        if table.other_top is not None:
            other_top = min(other_top, table.other_top)
        if table.retention is not None:
            ceiling = table.retention.held if ceiling is None else min(ceiling, table.retention.held)
    if top < 2 * OWN_STEP or other_top < 2 * OTHER_STEP:
        raise ModelError(f"half {half} of {vector_state.label}: its tables end at {top:g} V and {other_top:g} V, "
                         "too low to interpolate")
    own_grid, other_grid = model_grids(top, other_top)
    total = numpy.zeros((len(own_grid), len(other_grid)))
    cache = tables.__dict__.setdefault("meshes", {})
    for state, count in counts.items():
        index = (corner, float(temperature), state, round(top, 6), round(other_top, 6))
        if index not in cache:
            cache[index] = on_grid(tables_of[state], own_grid, other_grid)
        total += count * cache[index]
    interpolate = RectBivariateSpline(own_grid, other_grid, numpy.arcsinh(total / leakage.SCALE), kx=1, ky=1, s=0)
    regions = tuple((first[state], table) for state, table in sorted(tables_of.items())
                    if table.swept_other and table.retention is not None)
    return Half(own_grid, other_grid, interpolate, float(top), float(other_top), ceiling, regions)


# steps of the shared draw grids, V, and the number of grids kept; ln of
# the bias draw is nearly straight in X, the gate voltage of every unit
DRAW_STEP = 0.005
DRAW_X_STEP = 0.01
DRAWS_KEPT = 16


class Draws:
    """What the mirror's two ports draw, on grids filled as the solves ask.

    The injection port's draw depends on X alone and the bias port's on its
    own voltage and X, the same for every vector at one code, corner and
    temperature, so each grid point is solved once and shared by all of
    them. Between points ln of the draw is interpolated linearly; below one
    step a point is solved exactly.
    """
    kept = {}

    def __init__(self, sensor):
        self.sensor = sensor
        self.injection_points, self.bias_points, self.nodes_y = {}, {}, {}

    @classmethod
    def shared(cls, sensor):
        devices, mirror = sensor.devices, sensor.mirror
        key = (devices.kit, devices.corner, devices.temperature, tuple(devices.nmos.parameters()),
               tuple(devices.switch.parameters()), tuple(devices.footer.parameters()), mirror.injection,
               mirror.bias, repr(sorted(mirror.sizes.items())), tuple(sensor.footer))
        if key not in cls.kept:
            if len(cls.kept) >= DRAWS_KEPT:
                cls.kept.pop(next(iter(cls.kept)))
            cls.kept[key] = cls(sensor)
        return cls.kept[key]

    def injection_point(self, k):
        if k not in self.injection_points:
            x = k * DRAW_X_STEP
            self.injection_points[k] = math.log(self.sensor.exact_sink("i", x, x, self.sensor.node_y(x)))
        return self.injection_points[k]

    def bias_point(self, j, k):
        if (j, k) not in self.bias_points:
            x = k * DRAW_X_STEP
            if k not in self.nodes_y:
                self.nodes_y[k] = self.sensor.node_y(x)
            self.bias_points[(j, k)] = math.log(self.sensor.exact_sink("b", j * DRAW_STEP, x, self.nodes_y[k]))
        return self.bias_points[(j, k)]

    def injection(self, x):
        if x < DRAW_X_STEP:
            return self.sensor.exact_sink("i", x, x, self.sensor.node_y(x))
        k, t = divmod(x / DRAW_X_STEP, 1.0)
        k = int(k)
        low = self.injection_point(k)
        return math.exp(low + t * (self.injection_point(k + 1) - low) if t else low)

    def bias(self, port, x):
        if port < DRAW_STEP or x < DRAW_X_STEP:
            return self.sensor.exact_sink("b", port, x, self.sensor.node_y(x))
        j, s = divmod(port / DRAW_STEP, 1.0)
        k, t = divmod(x / DRAW_X_STEP, 1.0)
        j, k = int(j), int(k)

        def along(row):
            low = self.bias_point(row, k)
            return low + t * (self.bias_point(row, k + 1) - low) if t else low

        low = along(j)
        return math.exp(low + s * (along(j + 1) - low) if s else low)


@dataclasses.dataclass
class Prediction:
    """Both grounds of one vector, or the reason the vector cannot be served."""
    label: str
    vgnd: dict               # {"L": volts, "R": volts}; empty with a reason
    reason: str | None = None
    node_y: float | None = None
    injected: float | None = None    # current the injecting half supplies, A
    slope: float | None = None       # tested ground's rise per percent more tested-half current, mV
    solve: str | None = None         # alternating or nested; None from ngspice or with a reason

    def line(self):
        if self.reason:
            return f"{self.label:>12}  {self.reason}"
        solve = f" solve {self.solve}" if self.solve else ""
        return f"{self.label:>12}  VGNDL={self.vgnd['L']:.4f} VGNDR={self.vgnd['R']:.4f}{solve}"


class Sensor:
    """The mirror, footers and both halves of one vector at one corner and code.

    The solve alternates two one-dimensional searches until both grounds
    settle: X, where the injecting half's current meets what the selected
    injection units, the off switches and the footer draw at X, and the
    tested ground, where the tested half's current meets what the bias
    units draw through their switches at the present X. Each selected unit
    is solved in turn from its bottom up (current, then M, C and D).
    """

    def __init__(self, devices, mirror, injecting, tested, footer=None, scale_tested=1.0, exact=False):
        self.devices, self.mirror, self.injecting, self.tested = devices, mirror, injecting, tested
        self.footer = footer or FOOTER[devices.kit]
        self.scale_tested = scale_tested
        self.solved_by = None
        self.draws = None if exact else Draws.shared(self)
        self.chains = [("i", units, width) for units, width in mirror.chains("i")] + \
                      [("b", units, width) for units, width in mirror.chains("b")]
        sizes = mirror.sizes
        nmos, switch = devices.nmos.parameters(), devices.switch.parameters()
        temperature = devices.temperature
        self._nmos = lambda width, length, *bias: fit.scalar_current(nmos, *bias, temperature, width / length)
        self._switch = lambda side, *bias: fit.scalar_current(switch, *bias, temperature,
                                                              sizes[f"switch_{side}w"] / sizes[f"switch_{side}l"])

    # device currents, magnitudes
    def unit(self, width, vgs, vds, vbs):
        return self._nmos(width, self.mirror.sizes["unit_l"], vgs, vds, vbs)

    def cascode(self, side, vgs, vds, vbs):
        sizes = self.mirror.sizes
        return self._nmos(sizes[f"cascode_{side}w"], sizes[f"cascode_{side}l"], vgs, vds, vbs)

    def switch(self, side, vsg, vsd, vsb):
        return self._switch(side, vsg, vsd, vsb)

    def stack(self, x, y):
        sizes = self.mirror.sizes
        top = self._nmos(sizes["stack_w"], sizes["stack_l"], x - y, self.devices.vdd - y, -y)
        bottom = self.unit(sizes["unit_w"], y, y, 0.0)
        return top, bottom

    def well(self, side, port):
        """Reverse bias of a switch's well over its source: the injection well is on X, the bias well on VDD."""
        return 0.0 if side == "i" else self.devices.vdd - port

    def off_switches(self, side, port):
        """What the deselected units' switches draw from the port, A."""
        vdd = self.devices.vdd
        units = self.mirror.off_units(side)
        return units * self.switch(side, port - vdd, port, -self.well(side, port)) if units else 0.0

    def footer_leak(self, port):
        """The off footer's drain current at the port, A."""
        width, length = self.footer
        return fit.scalar_current(self.devices.footer.parameters(), 0.0, port, 0.0, self.devices.temperature,
                                  width / length)

    def leak(self, side, port):
        """Off switches of the deselected units and the footer, from the port, A."""
        return self.off_switches(side, port) + self.footer_leak(port)

    def node_y(self, x):
        """Node Y of the output stack at X, V."""
        from scipy import optimize

        # with X near 0 the tops' leakage can hold Y above X
        try:
            return optimize.brentq(lambda y: math.log(self.stack(x, y)[0]) - math.log(self.stack(x, y)[1]),
                                   1e-9, self.devices.vdd * (1 - 1e-6), xtol=1e-9)
        except ValueError:
            raise ModelError(f"the output stack has no node Y at X = {x:.3f} V") from None

    def chain(self, side, port, x, y, width):
        """(current, M, C, D) of one selected unit, by one-dimensional searches in turn."""
        from scipy import optimize

        def nodes(current):
            m = optimize.brentq(lambda m: self.unit(width, y, m, 0.0) - current, 0.0, port, xtol=1e-9)
            c = optimize.brentq(lambda c: self.unit(width, x - m, c - m, -m) - current, m, port, xtol=1e-9)
            d = optimize.brentq(lambda d: self.cascode(side, x - c, d - c, -c) - current, c, port, xtol=1e-9)
            return m, c, d

        def excess(current):
            try:
                m, c, d = nodes(current)
            except ValueError:
                # the unit would need its drain above the port
                return -current
            return self.switch(side, port, port - d, -self.well(side, port)) - current

        ceiling = self.unit(width, y, port, 0.0) * (1 - 1e-9)
        floor = ceiling * 1e-12
        if excess(floor) <= 0:
            return (0.0, 0.0, 0.0, 0.0)
        current = optimize.brentq(excess, floor, ceiling, xtol=floor, rtol=1e-7)
        try:
            return (current, *nodes(current))
        except ValueError:
            # the root sits where the unit runs out of headroom: its drain at the port
            return (current, math.nan, math.nan, port)

    def sink(self, side, port, x, y=None):
        """What the port's selected units, off switches and footer draw, A,
        from the shared grids unless the Sensor is exact; y, node Y at X,
        is solved when it is not given and the solve is exact."""
        if self.draws is not None:
            return self.draws.injection(x) if side == "i" else self.draws.bias(port, x)
        return self.exact_sink(side, port, x, self.node_y(x) if y is None else y)

    def exact_sink(self, side, port, x, y):
        """sink() solved at the point itself, A."""
        return self.leak(side, port) + self.selected(side, port, x, y)

    def selected(self, side, port, x, y):
        """What the port's selected units draw, A, solved at the point."""
        return sum(units * self.chain(side, port, x, y, width)[0]
                   for chain_side, units, width in self.chains if chain_side == side)

    def limits(self):
        """(highest X, highest tested ground) that the tables allow."""
        return (min(self.injecting.top, self.tested.other_top), min(self.tested.top, self.injecting.other_top))

    def settle_x(self, vr, x_top):
        from scipy import optimize

        def excess(x):
            return self.injecting.current(x, vr) - self.sink("i", x, x)

        low = FLOOR
        if excess(low) <= 0:
            raise ModelError("the injecting half cannot supply the mirror: at 1 mV on X it sends less than "
                             "the mirror draws")
        if excess(x_top) > 0:
            raise ModelError(f"X would lie above {x_top:.3f} V, the top of the tables that it reaches")
        return optimize.brentq(excess, low, x_top, xtol=1e-6)

    def settle_tested(self, x, y, vr_top):
        """The tested ground at X, or None where the tested half cannot
        drive the bias units even at the floor."""
        from scipy import optimize

        def excess(vr):
            return self.scale_tested * self.tested.current(vr, x) - self.sink("b", vr, x, y)

        low = FLOOR
        if excess(low) <= 0:
            return None
        if excess(vr_top) > 0:
            raise ModelError(f"the tested ground would lie above {vr_top:.3f} V, the top of the tables that "
                             "it reaches")
        return optimize.brentq(excess, low, vr_top, xtol=1e-6)

    def undriven(self, low, x, y=None):
        """The reason a tested half cannot drive the bias units, never a voltage."""
        sent = self.scale_tested * self.tested.current(low, x)
        drawn = self.sink("b", low, x, y)
        return (f"the tested half cannot drive the bias units: at {low * 1e3:g} mV on its ground it sends "
                f"{sent:.3e} A against {drawn:.3e} A that they draw, with X at {x:.3f} V")

    def solve(self, guess=None):
        """(X, tested ground, Y, injected current, tested ground again as the start of a
        further solve) at the solution, or raises ModelError with the reason.

        A tested half that sends less than the bias units draw at the
        search's floor of 1 mV raises its reason; no floor or limit is ever
        returned as a voltage. solved_by names the solve that gave the
        result, alternating or nested.
        """
        x_top, vr_top = self.limits()
        vr = guess if guess is not None else 0.25 * vr_top
        x = None
        for _ in range(ROUNDS):
            new_x = self.settle_x(vr, x_top)
            y = self.node_y(new_x)
            new_vr = self.settle_tested(new_x, y, vr_top)
            # a round may pass the floor on its way; a settled floor is a reason
            floored = new_vr is None
            new_vr = FLOOR if floored else new_vr
            settled = x is not None and abs(new_x - x) < SETTLED and abs(new_vr - vr) < SETTLED
            x, vr = new_x, new_vr
            if settled:
                if floored:
                    raise ModelError(self.undriven(FLOOR, x, y))
                self.solved_by = "alternating"
                break
        else:
            # strong coupling through the inputs that cross the halves makes
            # the rounds swing: X is then settled inside a search on the tested ground
            x, vr = self.nested(x_top, vr_top)
            y = self.node_y(x)
            self.solved_by = "nested"
        return float(x), float(vr), float(y), float(self.injecting.current(x, vr)), vr

    def nested(self, x_top, vr_top):
        """(X, tested ground) with X settled for every tested ground tried."""
        from scipy import optimize

        def excess(vr):
            x = self.settle_x(vr, x_top)
            return self.scale_tested * self.tested.current(vr, x) - self.sink("b", vr, x)

        low = FLOOR
        if excess(low) <= 0:
            raise ModelError(self.undriven(low, self.settle_x(low, x_top)))
        if excess(vr_top) > 0:
            raise ModelError(f"the tested ground would lie above {vr_top:.3f} V, the top of the tables that "
                             "it reaches")
        vr = optimize.brentq(excess, low, vr_top, xtol=1e-6)
        return self.settle_x(vr, x_top), vr


def region_reason(injecting, tested, x, vr):
    """The reason the pair of grounds lies outside the region that every
    state of both halves reaches, naming the instance that bounds it, or
    None inside it."""
    for half, own, other in ((injecting, x, vr), (tested, vr, x)):
        bound = half.outside(own, other)
        if bound is not None:
            return (f"X at {x:.3f} V and the tested ground at {vr:.3f} V lie outside the region of {REACH}, "
                    f"which {bound} bounds")
    return None


def predict_vector(read_core, vector_state, tables, devices, mirror, tested):
    """The Prediction of one vector with tested half tested, 'L' or 'R'."""
    if tested not in netlist.HALVES:
        raise ModelError(f"no half {tested!r}: choose L or R")
    injecting_half = netlist.other_half(tested)
    label = vector_state.label
    try:
        injecting = half_of(read_core, vector_state, tables, devices.corner, devices.temperature, injecting_half)
        tested_half = half_of(read_core, vector_state, tables, devices.corner, devices.temperature, tested)
        sensor = Sensor(devices, mirror, injecting, tested_half)
        x, vr, y, injected, values = sensor.solve()
    except ModelError as error:
        return Prediction(label, {}, str(error))
    solved_by = sensor.solved_by
    outside = region_reason(injecting, tested_half, x, vr)
    if outside:
        return Prediction(label, {}, outside)
    for name, volts, half in (("X", x, injecting), ("the tested ground", vr, tested_half)):
        if half.ceiling is not None and volts > half.ceiling + leakage.SLACK:
            return Prediction(label, {}, f"{name} at {volts:.3f} V lies above its half's retention ceiling of "
                                         f"{half.ceiling:.3f} V")
    # node slope: 1% more current from the tested half
    slope = None
    try:
        raised = Sensor(devices, mirror, injecting, tested_half, scale_tested=1.01).solve(values)
        slope = (raised[1] - vr) * 1e3
    except ModelError:
        pass
    return Prediction(label, {injecting_half: x, tested: vr}, None, y, injected, slope, solved_by)


def predict(read_core, tables, point, code, tested, corner, temperature, labels=None):
    """Predictions of every vector, or of the labelled ones."""
    kit_name = read_core.kit
    kits.kit(kit_name)
    loaded = design.load_point(point)
    if loaded["kit"] != kit_name:
        raise ModelError(f"{point}: a design point of {loaded['kit']}, not {kit_name}")
    devices = Devices.load(kit_name, corner, temperature)
    mirror = Mirror.of(loaded, code)
    states = chosen_states(read_core, labels)
    return [predict_vector(read_core, state, tables, devices, mirror, tested) for state in states]


# ---- ngspice side ----------------------------------------------------------------

def sensor_lines(kit_name, point, mirror, tested, netlist_path):
    """Deck lines of the tcma of the design point, its selects, and the two
    footers as off nMOS; direct wires stand for the switch box."""
    kit = kits.kit(kit_name)
    injecting = netlist.other_half(tested)
    ground = {"L": "vgl", "R": "vgr"}
    selects = ["vdd" if mirror.injection >> k & 1 else "0" for k in range(BRANCHES)]
    selects += ["vdd" if mirror.bias >> k & 1 else "0" for k in range(BRANCHES)]
    width, length = FOOTER[kit_name]
    extra = " ng=1" if kit_name == "sg13g2" else ""
    lines = [f".include {netlist_path}",
             f"Xtcma vdd 0 {ground[injecting]} {ground[tested]} {' '.join(selects)} tcma"]
    for half in netlist.HALVES:
        lines.append(f"Xfooter_{half.lower()} {ground[half]} 0 0 0 {kit.nmos} w={kit.size(width)} "
                     f"l={kit.size(length)}{extra}")
    return lines


def simulate_vector(read_core, vector_state, point_path, code, tested, corner, temperature, folder, netlist_path,
                    written):
    """The Prediction of one vector from a whole-core ngspice deck with the sensor.

    written maps each register instance to its written node fractions; a
    register whose output has left its stored value at the operating point
    makes the vector's reason.
    """
    from pathlib import Path

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    point = design.load_point(point_path)
    mirror = Mirror.of(point, code)
    lines = sensor_lines(read_core.kit, point, mirror, tested, Path(netlist_path).resolve())
    vdd = leakage.supply(read_core.kit, corner)
    lost = None
    # an operating point from nodesets first; where a register lost its
    # value there, the slower release from held nodes
    for name, builder in (("sensor", characterise.sensor_deck), ("release", characterise.release_deck)):
        deck = folder / f"{name}.sp"
        deck.write_text(builder(read_core, vector_state, corner, temperature, written, lines))
        try:
            figures = characterise.checked_run(deck, folder, read_core.kit)
        except (spice.SpiceError, leakage.LeakageError) as error:
            raise ModelError(str(error)) from None
        for wanted in ("left_v", "right_v"):
            if wanted not in figures:
                raise ModelError(f"{deck}: ngspice printed no {wanted}")
        grounds = {"L": figures["left_v"], "R": figures["right_v"]}
        lost = lost_value(read_core, vector_state, figures, grounds, vdd, deck)
        if lost is None:
            return Prediction(vector_state.label, grounds)
    return Prediction(vector_state.label, {}, lost)


def lost_value(read_core, vector_state, figures, grounds, vdd, deck):
    """The first register output that has left its stored value, as a reason, or None.

    figures name each output by the instance's name of
    characterise.spice_names; the reason gives the netlist's own name.
    """
    safe = characterise.spice_names(read_core.core)
    for (name, pin), value in characterise.register_outputs(read_core, vector_state).items():
        printed = figures.get(f"register_{safe[name]}_{pin}")
        if printed is None:
            raise ModelError(f"{deck}: ngspice printed no output {pin} of {name}")
        ground = grounds[read_core.halves[name]]
        if (printed > (vdd + ground) / 2) != bool(value):
            return f"{name} {LOST}: {pin} at {printed:.3f} V, expected {value}"
    return None


def chosen_states(read_core, labels):
    states = read_core.states
    if labels:
        known = {state.label for state in states}
        missing = [label for label in labels if label not in known]
        if missing:
            raise ModelError(f"no vector labelled {', '.join(missing)}")
        states = [state for state in states if state.label in labels]
    return states


def submit_writes(pool, read_core, states, corner, temperature, folder):
    """{register state: future of its written node fractions} of the states'
    flip-flops and latches, each written once."""
    from pathlib import Path

    registers = sorted({characterise.state_of(instance_state) for state in states
                        for instance_state in state.instances.values() if instance_state.stored})
    return {state: pool.submit(characterise.write_state, read_core.kit, corner, temperature, state, Path(folder) / f"write{index}")
            for index, state in enumerate(registers)}


def written_of(vector_state, writes):
    """{instance: written node fractions} of one vector from finished writes."""
    return {name: writes[characterise.state_of(instance_state)].result()
            for name, instance_state in vector_state.instances.items() if instance_state.stored}


def simulate(read_core, point_path, code, tested, corner, temperature, folder, labels=None, workers=1):
    """Predictions of every vector, or the labelled ones, from ngspice.

    The tcma is netlisted once and each register state written once, for
    every vector that uses it.
    """
    import concurrent.futures
    from pathlib import Path

    if tested not in netlist.HALVES:
        raise ModelError(f"no half {tested!r}: choose L or R")
    Mirror.of(design.load_point(point_path), code)
    states = chosen_states(read_core, labels)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "tcma.sp"
    design.netlist("tcma", point_path, Path(__file__).resolve().parents[1], netlist_path)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        writes = submit_writes(pool, read_core, states, corner, temperature, folder)
        futures = [pool.submit(simulate_vector, read_core, state, point_path, code, tested, corner, temperature,
                               folder / state.label, netlist_path, written_of(state, writes))
                   for state in states]
        return [future.result() for future in futures]


# ---- Acceptance ----------------------------------------------------------------------

LIMIT = 0.05
CORNERS = ("ss", "ff")
TEMPERATURES = (0, 85)
# words of the reasons that name a kind of miss
REACH = "the tables that it reaches"
LOST = "lost its stored value"


def nearest_code(ratio):
    """The code I/B whose gain B/I is nearest ratio on a log scale; of equal
    gains, the one with more injection units."""
    if not ratio > 0 or math.isinf(ratio):
        raise ModelError(f"no code for a current ratio of {ratio:g}")
    total = sum(UNITS)
    best = min(((abs(math.log(bias / injection / ratio)), -injection, injection, bias)
                for injection in range(1, total + 1) for bias in range(1, total + 1)))
    return f"{best[2]}/{best[3]}"


def tt_codes(read_core, tables, labels):
    """{(label, tested half): code} from the halves' currents at 0 V, tt and 27 C."""
    codes = {}
    for state in chosen_states(read_core, labels):
        currents = characterise.half_currents(read_core, state, tables, "tt", 27, 0.0)
        for tested in netlist.HALVES:
            ratio = currents[tested] / currents[netlist.other_half(tested)]
            codes[(state.label, tested)] = nearest_code(ratio)
    return codes


@dataclasses.dataclass
class Comparison:
    """One vector, tested half, corner and temperature, predicted against ngspice."""
    label: str
    tested: str
    code: str
    corner: str
    temperature: float
    predicted: Prediction
    simulated: Prediction

    @property
    def difference(self):
        """The larger |predicted - simulated| of the two grounds, V, or None without both."""
        if self.predicted.reason or self.simulated.reason:
            return None
        return max(abs(self.predicted.vgnd[half] - self.simulated.vgnd[half]) for half in netlist.HALVES)

    @property
    def agrees(self):
        return self.difference is not None and self.difference <= LIMIT

    def kinds(self):
        """What the point shows, as a tuple: ("agrees",), ("difference",), or
        each way it misses: "reach" (the model puts a ground above the
        tables' reach), "refused" (another reason of the model), and
        "lost NAME" (register NAME lost its value in ngspice)."""
        found = []
        if self.predicted.reason:
            found.append("reach" if REACH in self.predicted.reason else "refused")
        if self.simulated.reason:
            if LOST not in self.simulated.reason:
                raise ModelError(f"simulated point with an unknown reason: {self.simulated.reason}")
            found.append(f"lost {self.simulated.reason.split()[0]}")
        if not found:
            found.append("agrees" if self.agrees else "difference")
        return tuple(found)

    def line(self, kit_name, core):
        def grounds(found):
            return found.reason or f"{found.vgnd['L']:.4f} {found.vgnd['R']:.4f}"

        difference = self.difference
        verdict = "agrees" if self.agrees else "MISS"
        figure = "-" if difference is None else f"{difference * 1e3:.1f} mV"
        slope = "-" if self.predicted.slope is None else f"{self.predicted.slope:.2f} mV"
        solve = self.predicted.solve or "-"
        return (f"{kit_name} {core} {self.label} tested {self.tested} code {self.code} {self.corner} "
                f"{self.temperature:g} C: predicted {grounds(self.predicted)}; simulated "
                f"{grounds(self.simulated)}; difference {figure}; {verdict}; node rise for 1% more tested "
                f"current {slope}; solve {solve}")


def accept(read_core, tables, point_path, labels, folder, corners=CORNERS, temperatures=TEMPERATURES, workers=1,
           chosen=None):
    """Comparisons of every labelled vector and tested half at the corners and temperatures,
    or of the chosen (label, tested half, corner, temperature) points among them.

    The register states are written once a corner and temperature that a
    point uses, and every whole-core deck of the run shares one pool of
    workers.
    """
    import concurrent.futures
    from pathlib import Path

    codes = tt_codes(read_core, tables, labels)
    states = chosen_states(read_core, labels)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "tcma.sp"
    design.netlist("tcma", point_path, Path(__file__).resolve().parents[1], netlist_path)
    points = [(corner, temperature) for corner in corners for temperature in temperatures]
    if chosen is not None:
        chosen = {(label, tested, corner, float(temperature)) for label, tested, corner, temperature in chosen}
        known = {(state.label, tested, corner, float(temperature)) for state in states
                 for tested in netlist.HALVES for corner, temperature in points}
        unknown = sorted(chosen - known)
        if unknown:
            raise ModelError(f"no acceptance point {unknown[0]} among the labels, corners and temperatures")
        points = [(corner, temperature) for corner, temperature in points
                  if any(point[2:] == (corner, float(temperature)) for point in chosen)]

    def wanted(label, tested, corner, temperature):
        return chosen is None or (label, tested, corner, float(temperature)) in chosen

    jobs = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        writes = {(corner, temperature): submit_writes(pool, read_core, states, corner, temperature,
                                                       folder / f"{corner}_{temperature:g}C_writes")
                  for corner, temperature in points}
        for corner, temperature in points:
            for tested in netlist.HALVES:
                for state in states:
                    if not wanted(state.label, tested, corner, temperature):
                        continue
                    code = codes[(state.label, tested)]
                    predicted = predict(read_core, tables, point_path, code, tested, corner, temperature,
                                        [state.label])[0]
                    run = folder / f"{corner}_{temperature:g}C_{tested}_{code.replace('/', '_')}" / state.label
                    simulated = pool.submit(simulate_vector, read_core, state, point_path, code, tested, corner,
                                            temperature, run, netlist_path,
                                            written_of(state, writes[(corner, temperature)]))
                    jobs.append((state.label, tested, code, corner, temperature, predicted, simulated))
        return [Comparison(label, tested, code, corner, float(temperature), predicted, simulated.result())
                for label, tested, code, corner, temperature, predicted, simulated in jobs]

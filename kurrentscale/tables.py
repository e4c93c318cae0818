# ------------------------------------------------------------------------------
# tables.py : leakage table types, grids and files
# ------------------------------------------------------------------------------
"""Leakage tables of cell states, their grids and their CSV files.

A CellTable holds every characterised state of one cell at one kit,
corner, temperature and supply; a StateTable holds one state's ground and
body current over the virtual-ground grid (and the other half's grid), and
a Retention where a register state keeps its stored value. The leakage
module runs combinational states, and the register module, which builds
on it, runs flip-flop and latch states; both fill these types.

A table file is CSV with a commented header: the kit, corner, supply,
temperature, cell, gmin, abstol, grid sizes and sweep top, one retention
line a register state, one top line a state swept to another top than the
table's, the column line, then one row a grid point. Each state is swept
on the grid of its own top.

A register state with an input low on the other half's ground holds its
value over a region of the two grounds, not a rectangle ("kurrentscale
architecture", section 3.2): its rows run from 0 V of its own ground up to
its retention, and each row from 0 V of the other ground up to the highest
level at which the state held there. The file holds exactly the grid
points of the region. Between two rows the region reaches the lower of
their two ends, so its boundary is a staircase on the grid.
"""

import dataclasses
import math
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from . import kits

# VG grid: 5 mV to 0.1 V, where the junction current saturates within a
# few thermal voltages, then 32 steps (50 mV on SKY130 at 1.8 V)
FINE_TOP = 0.1
FINE_POINTS = 21
COARSE_POINTS = 33
OTHER_POINTS = 35

# default abstol (1 pA) accepts unconverged fA currents, up to 88% off on
# sky130_fd_sc_hd__nand2_1. At 1e-19 the SKY130 decks of o22ai_1 (sf,
# 27 C), a21oi_1 (ss, 0 C) and others fall back to transient operating
# points, while 1e-17 runs them and agrees with 1e-19 wherever both run
# within 0.23 of 1% or 0.1 fA (inv_1, nand2_1, nor2_1 and a21oi_1 at tt
# 27 C, ss 0 C and ff 85 C, every state). SG13G2's models stall below
# 1e-15 at gmin 1e-18 (nand2_1, ss, 27 C), so its entries hold to about 1%
# or 1 fA (0.35 fA against 1e-16 on inv_1, tt, 27 C). A tighter reltol
# stalls or fails at ss and 0 C.
ABSTOL = {"sky130": 1e-17, "sg13g2": 1e-15}
LEVELS = ("own", "other", "true")
# sweep top below the supply, tried in turn: with less than about 0.25 V
# across a cell every device is off, and at ss and 0 C ngspice can fall back
# to a transient operating point near the top (sky130_fd_sc_hd__a21bo_1);
# such a run is never accepted, and the next lower top is tried. Near the
# top the two directions of sky130_fd_sc_hd__o21bai_1 with A1 low on the
# other ground and A2 on its own part by 3% to 8% from 0.1 to 0.25 V below
# the supply and by 0.56% at 0.3 V, and agree at 0.35 V (ss, 0 C, its deck
# alone)
HEADROOMS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)
# monotone cubic on an asinh scale, logarithmic above 10 fA and linear
# below: the best of five schemes at the midpoints of a grid of twice the
# density (nand2_1 and inv_1 on SKY130, nand2_1 on SG13G2)
SCALE = 1e-14
# voltage tolerance of the grid and of a lookup
SLACK = 1e-6
COLUMNS = ("inputs", "lows", "own_v", "other_v", "ground_a", "body_a")


class LeakageError(RuntimeError):
    """A state, deck, run or table that cannot be used."""


# ---- Grids and columns --------------------------------------------------------------

def grids(vdd, headroom=HEADROOMS[0]):
    """The swept VG and VO voltages of a supply, up to headroom below it."""
    span = vdd - headroom
    own = numpy.concatenate([numpy.linspace(0.0, FINE_TOP, FINE_POINTS),
                             numpy.linspace(FINE_TOP, span, COARSE_POINTS)[1:]])
    return own, numpy.linspace(0.0, span, OTHER_POINTS)


def nearest(values, grid, what):
    """Grid index of each value; a value off the grid raises."""
    values = numpy.atleast_1d(numpy.asarray(values, float))
    index = numpy.abs(values[:, None] - grid[None, :]).argmin(axis=1)
    if (numpy.abs(values - grid[index]) > SLACK).any():
        raise LeakageError(f"{what}: a voltage is off the grid of {len(grid)} points to {grid[-1]:g} V")
    return index


def key(inputs, lows):
    """The inputs and lows columns of a state."""
    return (" ".join(f"{pin}={value}" for pin, value in inputs) or "-",
            " ".join(f"{pin}={level}" for pin, level in lows) or "-")



# ---- Tables --------------------------------------------------------------------

def within(grid, volts, what, limit="swept"):
    """A voltage inside the swept range, else an error."""
    volts = float(volts)
    if math.isnan(volts) or not -SLACK <= volts <= grid[-1] + SLACK:
        raise LeakageError(f"{what} {volts} V is outside the {limit} 0 to {grid[-1]:g} V")
    return min(max(volts, 0.0), grid[-1])


@dataclasses.dataclass
class StateTable:
    """One state's ground and body current over VG (and VO).

    A register state's region leaves the points beyond each row's end
    as NaN in ground and leaving.
    """
    owner: "CellTable"
    inputs: tuple
    lows: tuple
    ground: numpy.ndarray    # [own] or [own, other], A; NaN outside the region
    leaving: numpy.ndarray | None
    curves: dict = dataclasses.field(default_factory=dict, repr=False)
    headroom: float | None = None   # the state's own sweep top below the supply; None: the table's

    @property
    def below(self):
        """The state's sweep top below the supply, V."""
        return self.owner.headroom if self.headroom is None else self.headroom

    @property
    def swept_other(self):
        return self.ground.ndim == 2

    @property
    def retention(self):
        """The state's Retention, or None for a state that stores nothing."""
        return self.owner.retention.get((self.inputs, self.lows))

    def axes(self):
        """The state's own and other grids; a register state's end at its retention."""
        own_grid, other_grid = grids(self.owner.vdd, self.below)
        own_grid = own_grid[:self.ground.shape[0]]
        if self.swept_other:
            other_grid = other_grid[:self.ground.shape[1]]
        return own_grid, other_grid

    @property
    def top(self):
        """The highest virtual-ground voltage of the state's table, V."""
        return float(self.axes()[0][-1])

    @property
    def other_top(self):
        """The highest other-half voltage that any row of the table reaches, V, or None when not swept."""
        return float(self.axes()[1][-1]) if self.swept_other else None

    @property
    def row_ends(self):
        """The highest other-half voltage of each own row, V; None when not swept."""
        if not self.swept_other:
            return None
        other_grid = self.axes()[1]
        held = ~numpy.isnan(self.ground)
        return numpy.array([other_grid[numpy.nonzero(row)[0].max()] for row in held])

    def reach(self, own_volts):
        """The highest other-half voltage that the region reaches at each own
        voltage, V: a row's end on a row, the lower end of the two rows
        around a point between them, -inf above the top, inf when not swept."""
        own_volts = numpy.asarray(own_volts, float)
        own_grid = self.axes()[0]
        if not self.swept_other:
            return numpy.where(own_volts <= own_grid[-1] + SLACK, numpy.inf, -numpy.inf)
        ends = self.row_ends
        upper = numpy.clip(numpy.searchsorted(own_grid, own_volts - SLACK), 0, len(own_grid) - 1)
        lower = numpy.clip(numpy.searchsorted(own_grid, own_volts + SLACK, side="right") - 1, 0,
                           len(own_grid) - 1)
        found = numpy.minimum(ends[lower], ends[upper])
        return numpy.where((own_volts >= -SLACK) & (own_volts <= own_grid[-1] + SLACK), found, -numpy.inf)

    def inside(self, own_volts, other_volts):
        """Whether each point lies in the state's region."""
        own_volts = numpy.asarray(own_volts, float)
        other_volts = numpy.broadcast_to(numpy.asarray(other_volts, float), own_volts.shape)
        return (own_volts >= -SLACK) & (other_volts >= -SLACK) & (other_volts <= self.reach(own_volts) + SLACK)

    def filled(self, values):
        """values with each row's points beyond its end set to the row's last
        value, a rectangle that the interpolators take; inside the region the
        values are the table's."""
        if not self.swept_other or not numpy.isnan(values).any():
            return values
        filled = numpy.array(values, float)
        for row in filled:
            held = numpy.nonzero(~numpy.isnan(row))[0]
            row[held.max() + 1:] = row[held.max()]
        return filled

    def lookup(self, name, values, own_volts, other_volts):
        own_grid, other_grid = self.axes()
        where = f"{self.owner.describe()} {' / '.join(key(self.inputs, self.lows))}:"
        limit = "held" if self.retention else "swept"
        point = [within(own_grid, own_volts, f"{where} VG", limit)]
        if other_volts is not None:
            point.append(within(other_grid, other_volts, f"{where} VO", limit))
        if len(own_grid) < 2 or (self.swept_other and len(other_grid) < 2):
            raise LeakageError(f"{where} the table holds a single grid line, which cannot be interpolated")
        if self.swept_other and other_volts is None:
            raise LeakageError(f"{where} an input is low on the other half's ground, so VO is needed")
        if self.swept_other and not self.inside(point[0], point[1]):
            raise LeakageError(f"{where} VG {point[0]:g} V with VO {point[1]:g} V is outside the held region, "
                               f"which reaches {float(self.reach(point[0])):g} V of VO there")
        if name not in self.curves:
            scaled = numpy.arcsinh(self.filled(values) / SCALE)
            self.curves[name] = (RegularGridInterpolator((own_grid, other_grid), scaled, method="pchip")
                                 if self.swept_other else PchipInterpolator(own_grid, scaled))
        if self.swept_other:
            return float(numpy.sinh(self.curves[name]([point])[0]) * SCALE)
        return float(numpy.sinh(self.curves[name](point[0])) * SCALE)

    def currents(self, own_volts, other_volts=None):
        """Signed ground currents at arrays of points, A; every point inside the table."""
        own_grid, other_grid = self.axes()
        own_volts = numpy.asarray(own_volts, float)
        where = f"{self.owner.describe()} {' / '.join(key(self.inputs, self.lows))}:"
        if (own_volts < -SLACK).any() or (own_volts > own_grid[-1] + SLACK).any():
            raise LeakageError(f"{where} a VG lies outside 0 to {own_grid[-1]:g} V")
        if self.swept_other:
            other_volts = numpy.broadcast_to(numpy.asarray(other_volts, float), own_volts.shape)
            if (other_volts < -SLACK).any() or (other_volts > other_grid[-1] + SLACK).any():
                raise LeakageError(f"{where} a VO lies outside 0 to {other_grid[-1]:g} V")
            if not self.inside(own_volts, other_volts).all():
                raise LeakageError(f"{where} a point lies outside the held region")
        self.lookup("ground", self.ground, 0.0, 0.0 if self.swept_other else None)
        curve = self.curves["ground"]
        if self.swept_other:
            points = numpy.stack([numpy.clip(own_volts, 0, own_grid[-1]), numpy.clip(other_volts, 0, other_grid[-1])],
                                 axis=-1)
            return numpy.sinh(curve(points)) * SCALE
        return numpy.sinh(curve(numpy.clip(own_volts, 0, own_grid[-1]))) * SCALE

    def current(self, own_volts, other_volts=None):
        """Signed current into VG, A, positive out of the ground pin."""
        return self.lookup("ground", self.ground, own_volts, other_volts)

    def body(self, own_volts, other_volts=None):
        """Current leaving through the body pin, A."""
        if self.leaving is None:
            raise LeakageError(f"{self.owner.describe()}: the cell has no body pin; its junctions are "
                               "in the ground current")
        return self.lookup("body", self.leaving, own_volts, other_volts)


@dataclasses.dataclass(frozen=True)
class Retention:
    """Where one register state keeps its value, V."""
    held: float              # last hold level kept
    lost: float | None       # first hold level lost; None when every level held
    dc_lost: float | None    # first DC grid point lost below held; None when none

    def line(self, inputs, lows):
        values = [f"{self.held:.6f}"] + ["-" if value is None else f"{value:.6f}" for value in (self.lost, self.dc_lost)]
        return f"# retention = {';'.join(key(inputs, lows))};{';'.join(values)}"


@dataclasses.dataclass
class CellTable:
    """Every characterised state of one cell at one corner and temperature."""
    kit: str
    corner: str
    vdd: float
    temperature: float
    cell: str
    gmin: float
    states: dict             # {(inputs, lows): StateTable}
    path: Path | None
    headroom: float = HEADROOMS[0]   # sweep top below the supply
    retention: dict = dataclasses.field(default_factory=dict)   # {(inputs, lows): Retention}
    abstol: float | None = None      # abstol of a table read from a file, A

    @property
    def top(self):
        return grids(self.vdd, self.headroom)[0][-1]

    def describe(self):
        where = f"{self.path}: " if self.path else ""
        return f"{where}{self.kit} {self.corner} {self.temperature:g} C {self.cell}"

    def state(self, inputs, lows):
        found = self.states.get((tuple(inputs), tuple(lows)))
        if found is None:
            columns = key(inputs, lows)
            raise LeakageError(f"{self.describe()}: no state inputs {columns[0]}, lows {columns[1]}")
        return found


def table_path(folder, kit_name, corner, temperature, cell_name):
    return Path(folder) / kit_name / f"{corner}_{float(temperature):g}C" / f"{cell_name}.csv"


def write(table, path):
    """Writes a CellTable as CSV with a commented header."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = any(state.leaving is not None for state in table.states.values())
    lines = ["# kurrentscale leakage table",
             f"# kit = {table.kit}", f"# corner = {table.corner}", f"# supply_v = {table.vdd:g}",
             f"# temperature_c = {table.temperature:g}", f"# cell = {table.cell}", f"# gmin_s = {table.gmin:g}",
             f"# abstol_a = {ABSTOL[table.kit]:g}",
             f"# own_points = {FINE_POINTS + COARSE_POINTS - 1}", f"# other_points = {OTHER_POINTS}",
             f"# top_v = {table.top:.6f}"]
    lines += [retention.line(*index) for index, retention in sorted(table.retention.items())]
    # a state swept to another top than the table's
    lines += [f"# top = {';'.join(key(*index))};{grids(table.vdd, state.below)[0][-1]:.6f}"
              for index, state in sorted(table.states.items()) if abs(state.below - table.headroom) > SLACK]
    lines.append(",".join(COLUMNS if body else COLUMNS[:-1]))
    for (inputs, lows), state in sorted(table.states.items()):
        inputs_column, lows_column = key(inputs, lows)
        own_grid, other_grid = grids(table.vdd, state.below)
        for point in numpy.ndindex(state.ground.shape):
            if numpy.isnan(state.ground[point]):
                continue
            second = f"{other_grid[point[1]]:.6f}" if len(point) == 2 else "-"
            row = [inputs_column, lows_column, f"{own_grid[point[0]]:.6f}", second, f"{state.ground[point]:.7e}"]
            if body:
                row.append(f"{state.leaving[point]:.7e}")
            lines.append(",".join(row))
    path.write_text("\n".join(lines) + "\n")
    table.path = path
    return path


def parse_pairs(text, kind, where):
    if text == "-":
        return ()
    pairs = []
    for word in text.split():
        pin, _, value = word.partition("=")
        if not pin or not value:
            raise LeakageError(f"{where}: unreadable {kind} {text!r}")
        if kind == "inputs":
            if value not in ("0", "1"):
                raise LeakageError(f"{where}: input value {value!r} is not 0 or 1")
            value = int(value)
        elif value not in LEVELS:
            raise LeakageError(f"{where}: low level {value!r} is not one of {', '.join(LEVELS)}")
        pairs.append((pin, value))
    return tuple(pairs)


def read_header(path, lines, kit_name=None, corner=None, temperature=None, cell_name=None):
    """The empty CellTable of a table file's header and retention lines,
    the file's other lines as (line number, text), and {(inputs, lows):
    headroom} of the states with their own top; given names must match the
    header."""
    header, rows, retained, tops = {}, [], {}, {}
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        if line.startswith("# retention = "):
            index, retention = read_retention(line, where)
            if index in retained:
                raise LeakageError(f"{where}: repeated retention line")
            retained[index] = retention
        elif line.startswith("# top = "):
            fields = line[len("# top = "):].split(";")
            if len(fields) != 3:
                raise LeakageError(f"{where}: unreadable top line {line!r}")
            index = (parse_pairs(fields[0], "inputs", where), parse_pairs(fields[1], "lows", where))
            if index in tops:
                raise LeakageError(f"{where}: repeated top line")
            tops[index] = (fields[2], where)
        elif line.startswith("# ") and " = " in line:
            name, _, value = line[2:].partition(" = ")
            header[name.strip()] = value.strip()
        elif not line.startswith("#"):
            rows.append((number, line))
    needed = ("kit", "corner", "supply_v", "temperature_c", "cell", "gmin_s", "own_points", "other_points",
              "top_v")
    if any(name not in header for name in needed):
        raise LeakageError(f"{path}: header lacks {', '.join(name for name in needed if name not in header)}")
    try:
        vdd, temperature_c = float(header["supply_v"]), float(header["temperature_c"])
        gmin, points = float(header["gmin_s"]), (int(header["own_points"]), int(header["other_points"]))
        top = float(header["top_v"])
    except ValueError:
        raise LeakageError(f"{path}: unreadable number in the header") from None
    headroom = headroom_of(vdd, top, path)
    for index, (text, where) in tops.items():
        try:
            tops[index] = headroom_of(vdd, float(text), where)
        except ValueError:
            raise LeakageError(f"{where}: unreadable top {text!r}") from None
    own_grid, other_grid = grids(vdd, headroom)
    if points != (len(own_grid), len(other_grid)):
        raise LeakageError(f"{path}: {points[0]} by {points[1]} points, this tool sweeps {len(own_grid)} by "
                           f"{len(other_grid)}")
    for name, given, found in (("kit", kit_name, header["kit"]), ("corner", corner, header["corner"]),
                               ("cell", cell_name, header["cell"])):
        if given is not None and given != found:
            raise LeakageError(f"{path}: {name} is {found!r}, not {given!r}")
    if temperature is not None and float(temperature) != temperature_c:
        raise LeakageError(f"{path}: temperature is {temperature_c:g} C, not {temperature} C")
    try:
        abstol = float(header["abstol_a"]) if "abstol_a" in header else None
    except ValueError:
        raise LeakageError(f"{path}: unreadable number in the header") from None
    table = CellTable(header["kit"], header["corner"], vdd, temperature_c, header["cell"], gmin, {}, path, headroom,
                      retained, abstol)
    return table, rows, tops


def headroom_of(vdd, top, where):
    """The headroom of HEADROOMS whose sweep ends at top."""
    headroom = min(HEADROOMS, key=lambda each: abs(vdd - each - top))
    if abs(vdd - headroom - top) > SLACK:
        raise LeakageError(f"{where}: top {top:g} V is not one of the tops this tool sweeps")
    return headroom


def read_retention(line, where):
    """((inputs, lows), Retention) of one retention line."""
    fields = line[len("# retention = "):].split(";")
    if len(fields) != 5:
        raise LeakageError(f"{where}: unreadable retention line {line!r}")
    try:
        held, lost, dc_lost = (None if field == "-" else float(field) for field in fields[2:])
    except ValueError:
        raise LeakageError(f"{where}: unreadable retention line {line!r}") from None
    if held is None:
        raise LeakageError(f"{where}: a retention line without the level held")
    index = (parse_pairs(fields[0], "inputs", where), parse_pairs(fields[1], "lows", where))
    return index, Retention(held, lost, dc_lost)


def read_rows(path, table, rows, tops):
    """({(inputs, lows): {grid point: [ground, body]}}, whether a body column is
    given) of a table's column line and rows, each state on the grid of its top."""
    if not rows or tuple(rows[0][1].split(",")) not in (COLUMNS, COLUMNS[:-1]):
        raise LeakageError(f"{path}: the column line is not {','.join(COLUMNS)}")
    body = len(rows[0][1].split(",")) == len(COLUMNS)
    collected = {}
    for number, line in rows[1:]:
        where = f"{path}:{number}"
        words = line.split(",")
        if len(words) != (6 if body else 5):
            raise LeakageError(f"{where}: unreadable line {line!r}")
        inputs, lows = parse_pairs(words[0], "inputs", where), parse_pairs(words[1], "lows", where)
        try:
            own = float(words[2])
            second = None if words[3] == "-" else float(words[3])
            values = [float(word) for word in words[4:]]
        except ValueError:
            raise LeakageError(f"{where}: unreadable line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LeakageError(f"{where}: a current is not finite")
        swept = any(level == "other" for _, level in lows)
        if swept != (second is not None):
            raise LeakageError(f"{where}: other_v must be given exactly for states with an 'other' input")
        own_grid, other_grid = grids(table.vdd, tops.get((inputs, lows), table.headroom))
        point = (int(nearest(own, own_grid, where)[0]),)
        if swept:
            point += (int(nearest(second, other_grid, where)[0]),)
        state = collected.setdefault((inputs, lows), {})
        if point in state:
            raise LeakageError(f"{where}: repeated grid point")
        state[point] = values
    return collected, body


def read_states(path, table, collected, body, tops):
    """Fills table.states from the collected grid points of each state."""
    retained = table.retention
    for (inputs, lows), entries in collected.items():
        own_grid, other_grid = grids(table.vdd, tops.get((inputs, lows), table.headroom))
        swept = any(level == "other" for _, level in lows)
        shape = (len(own_grid), len(other_grid)) if swept else (len(own_grid),)
        columns = ' / '.join(key(inputs, lows))
        if (inputs, lows) in retained:
            # a register state ends where it stops holding its value
            shape = tuple(max(point[axis] for point in entries) + 1 for axis in range(len(shape)))
            if own_grid[shape[0] - 1] > retained[(inputs, lows)].held + SLACK:
                raise LeakageError(f"{path}: state {columns} runs to "
                                   f"{own_grid[shape[0] - 1]:g} V, above the {retained[(inputs, lows)].held:g} V held")
            region_points(path, columns, entries, shape)
        elif len(entries) != math.prod(shape):
            raise LeakageError(f"{path}: state {columns} has {len(entries)} of "
                               f"{math.prod(shape)} grid points")
        ground = numpy.full(shape, numpy.nan)
        leaving = numpy.full(shape, numpy.nan) if body else None
        for point, values in entries.items():
            ground[point] = values[0]
            if body:
                leaving[point] = values[1]
        table.states[(inputs, lows)] = StateTable(table, inputs, lows, ground, leaving,
                                                  headroom=tops.get((inputs, lows)))
    if not table.states:
        raise LeakageError(f"{path}: no rows")
    if set(retained) - set(table.states):
        raise LeakageError(f"{path}: a retention line names a state without rows")
    if set(tops) - set(table.states):
        raise LeakageError(f"{path}: a top line names a state without rows")
    return table


def region_points(path, columns, entries, shape):
    """Checks that a register state's points make a region: every row from
    0 V to its top, each row from its first column to its end."""
    rows = {}
    for point in entries:
        rows.setdefault(point[0], []).append(point[1] if len(point) == 2 else 0)
    for row in range(shape[0]):
        if row not in rows:
            raise LeakageError(f"{path}: state {columns} has no points on row {row}, below its top")
        found = sorted(rows[row])
        if found != list(range(len(found))):
            raise LeakageError(f"{path}: state {columns} row {row} does not run from the first column without a gap")


def read(path, kit_name=None, corner=None, temperature=None, cell_name=None):
    """The CellTable in path; given names must match its header."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LeakageError(f"{path}: no such leakage table") from None
    table, rows, tops = read_header(path, text.splitlines(), kit_name, corner, temperature, cell_name)
    collected, body = read_rows(path, table, rows, tops)
    return read_states(path, table, collected, body, tops)


def load(folder, kit_name, corner, temperature, cell_name):
    """The CellTable of a cell in a table folder."""
    return read(table_path(folder, kit_name, corner, temperature, cell_name), kit_name, corner, temperature,
                cell_name)


class Tables:
    """Lookups of states in a table folder, each file read once."""

    def __init__(self, folder, kit_name):
        kits.kit(kit_name, check_installed=False)
        self.folder, self.kit = Path(folder), kit_name
        self.cells = {}

    def state(self, corner, temperature, state):
        name, inputs, lows = state
        index = (corner, float(temperature), name)
        if index not in self.cells:
            self.cells[index] = load(self.folder, self.kit, corner, temperature, name)
        return self.cells[index].state(inputs, lows)



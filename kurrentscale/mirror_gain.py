# ------------------------------------------------------------------------------
# mirror_gain.py : the model's gain error of the tcma alone
# ------------------------------------------------------------------------------
"""The model's gain error of the tcma, as the gain bench measures it.

"Design review of the architecture", DR6, asks for the model's gain error
beside the gain bench's. The bench ("tcma, tunable current mirror
amplifier", section 5.1) drives the injection port X from an ideal current
source, holds the bias port at VREF and takes the error of a code I/B as
|(output / input) / (B / I) - 1| in percent, where the input is the
current that flows into X and the output the current that the bias port
sinks. It has no footers, so none are counted here.

X is solved where the injection side draws the input current, with node Y
of the output stack at every X tried; the bias side is then summed at
VREF. Each side draws through its selected units, solved as the sensor
model solves them, and through the off switches of its deselected units:
the bench measures the whole current of each port, and a deselected
unit's switch leaks from its port into the floating unit. An off switch is
taken with its gate at VDD and its drain at GND, as the sensor model takes
it, with its well on X on the injection side and on VDD on the bias side.
The n-well junctions, the junctions of the switches' diffusions and gate
tunnelling on X are not counted, as in the sensor model.
"""

import dataclasses

from . import design, kits, model


@dataclasses.dataclass
class MirrorGain:
    """The model's mirror at one code, corner, temperature and input current."""
    code: str
    injection: int
    bias: int
    x: float                 # injection port, V
    y: float                 # output-stack node, V
    vref: float              # held bias port, V
    input: float             # current into X, A
    selected: float          # of the output, through the selected bias units, A
    leaked: float            # of the output, through the off bias switches, A

    @property
    def output(self):
        return self.selected + self.leaked

    @property
    def ideal(self):
        return self.bias / self.injection

    @property
    def signed_error(self):
        """(output / input) / (B / I) - 1, percent."""
        return 100.0 * (self.output / self.input / self.ideal - 1.0)

    @property
    def error(self):
        """The bench's gain error, |signed_error|, percent."""
        return abs(self.signed_error)


def draw(sensor, side, port, x, y):
    """(selected units, off switches) drawn from the port, A."""
    return sensor.selected(side, port, x, y), sensor.off_switches(side, port)


def solve(point_path, kit_name, corner, temperature, current, code):
    """The MirrorGain of a design point at one kit, corner, temperature,
    input current (A) and code I/B, or raises ModelError or DesignError."""
    from scipy import optimize

    kits.kit(kit_name)
    point = design.load_point(point_path)
    if point["kit"] != kit_name:
        raise model.ModelError(f"{point_path}: a design point of {point['kit']}, not {kit_name}")
    if not (isinstance(current, (int, float)) and current > 0):
        raise model.ModelError(f"input current {current!r}: give a positive current in A")
    devices = model.Devices.load(kit_name, corner, temperature)
    mirror = model.Mirror.of(point, code)
    # no halves: the vector solve alone reads them
    sensor = model.Sensor(devices, mirror, None, None, exact=True)
    vref = float(point["sense"]["vref"])

    def excess(x):
        return sum(draw(sensor, "i", x, x, sensor.node_y(x))) - current

    # node_y has no root with X near 0; 10 mV is below every X of the bench
    low, high = 0.01, devices.vdd * (1 - 1e-6)
    if excess(low) > 0:
        raise model.ModelError(f"the injection side draws more than {current:g} A at {low} V on X")
    if excess(high) < 0:
        raise model.ModelError(f"X would lie above VDD ({devices.vdd:g} V) to draw {current:g} A")
    x = optimize.brentq(excess, low, high, xtol=1e-9, rtol=1e-12)
    y = sensor.node_y(x)
    selected, leaked = draw(sensor, "b", vref, x, y)
    return MirrorGain(str(code), mirror.injection, mirror.bias, float(x), float(y), vref,
                      float(sum(draw(sensor, "i", x, x, y))), float(selected), float(leaked))


def gain_error(point_path, kit_name, corner, temperature, current, code):
    """The model's gain error of a code, percent, as the gain bench defines it."""
    return solve(point_path, kit_name, corner, temperature, current, code).error


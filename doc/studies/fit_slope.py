# ------------------------------------------------------------------------------
# fit_slope.py : local subthreshold slope factor of one device sweep
# ------------------------------------------------------------------------------
"""Prints the local slope factor n along one curve of a fit sweep.

Run from the repository root:
    python3 doc/studies/fit_slope.py KIT nmos|pmos unit|cell CORNER TEMPERATURE
The curve is the one at the highest VDS with no body bias; n is read over
50 mV steps, dVGS / (VT ln(I2 / I1)), every 0.1 V of VGS.
"""

import sys
import tempfile

import numpy

from kurrentscale import fit


def main(kit_name, device, geometry_name, corner, temperature):
    width, length = fit.geometry(kit_name, device, geometry_name)
    with tempfile.TemporaryDirectory() as folder:
        vgs, vds, vbs, drain, body = fit.sweep(kit_name, device, width, length, corner, temperature, folder)
    curve = (vds == vds.max()) & (vbs == 0)
    gate, current = vgs[curve], drain[curve]
    print(f"{kit_name} {device} {width:g}/{length:g} um {corner} {temperature:g} C, VDS {vds.max():g} V")
    for start in numpy.arange(0.0, gate.max() - 0.05, 0.1):
        points = [int(numpy.argmin(numpy.abs(gate - value))) for value in (start, start + 0.05)]
        print(f"  VGS {start:.2f} V: I {current[points[0]]:.3e} A, n {fit.slope_factor(gate[points], current[points], temperature):.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 6:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:5], float(sys.argv[5])))

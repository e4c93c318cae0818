# ------------------------------------------------------------------------------
# model_gain_dibl.py : the model's mirror gain without the fitted DIBL
# ------------------------------------------------------------------------------
"""Prints the model's gain error with the committed fits and with every
fitted DIBL coefficient set to zero, beside the gain bench.

Run from the repository root:
    python3 doc/studies/model_gain_dibl.py KIT CORNER TEMP IIN CODE[,CODE...] WORK
The arguments are those of doc/studies/model_gain.py. The first lines give
the model with the committed fit table; the table is then read into
memory, every eta set to zero on that copy, and model_gain.py's run
follows on the copy, with the bench in WORK. The committed table is not
written.
"""

import dataclasses
import sys
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDIES))

import model_gain  # noqa: E402

from kurrentscale import fit, mirror_gain  # noqa: E402


def without_dibl(kit_name):
    """A loader of the kit's fits with eta zero, on a copy in memory."""
    table = {key: dataclasses.replace(one, eta=0.0) for key, one in fit.read(fit.table_path(kit_name)).items()}

    def load(kit, device, geometry_name, corner, temperature):
        found = table.get((device, geometry_name, corner, float(temperature))) if kit == kit_name else None
        if found is None:
            raise fit.FitError(f"no fit of {kit} {device} {geometry_name} {corner} {temperature:g} C")
        return found

    return load


def main(kit_name, corner, temperature, current, codes, work):
    point = model_gain.ROOT / "designs" / kit_name / "ref3u.toml"
    print("committed fits:")
    for code in codes.split(","):
        found = mirror_gain.solve(point, kit_name, corner, float(temperature), float(current), code)
        print(f"code {code}: model {found.error:.3f}% (signed {found.signed_error:+.3f}%; X {found.x:.4f} V)")
    # hazard: replaces fit.load in this process; Devices.load reads it each call
    fit.load = without_dibl(kit_name)
    print("DIBL coefficient zero:")
    return model_gain.main(kit_name, corner, temperature, current, codes, work)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) != 6:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*arguments))

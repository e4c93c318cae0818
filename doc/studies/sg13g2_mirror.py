# ------------------------------------------------------------------------------
# sg13g2_mirror.py : SG13G2 tcma candidates at the stress points
# ------------------------------------------------------------------------------
"""Runs the composed gain bench on SG13G2 tcma candidates at three stress points.

Each candidate is the earlier tcma topology (doc/studies/sg13g2_topology.py,
earlier()) with its own unit and switch sizes and VREF; the committed design
point supplies the kit. The bench solves all 961 codes.

Usage: python3 doc/studies/sg13g2_mirror.py CANDIDATE [FOLDER]
Prints, for each stress point, the worst gain error over the 961 codes, the
errors at gains 1/31 and 1/1, and the input current's largest departure
from iin while the port is held.
"""

import concurrent.futures
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kurrentscale import spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sg13g2_topology  # noqa: E402

POINT = ROOT / "designs" / "sg13g2" / "ref3u.toml"
STRESS = [("ff", 1.32, 85, "100n"), ("ss", 1.08, 0, "10u"), ("tt", 1.2, 27, "1u")]
# name: unit W and L, switch W and L (um), VREF (V); the first point is the
# design point of commit 11e4fb5, narrow_unit_mid_switch that of commit d0a4cad
CANDIDATES = {
    "first_point": (8.0, 1.0, 16.0, 0.13, 0.5),
    "wide_unit": (40.0, 1.0, 40.0, 0.13, 0.5),
    "narrow_unit": (1.0, 4.0, 2.0, 0.5, 0.5),
    "long_switch": (8.0, 1.0, 4.0, 1.0, 0.5),
    "high_vref": (8.0, 1.0, 16.0, 0.13, 0.8),
    "wide_unit_high_vref": (40.0, 1.0, 40.0, 0.13, 0.8),
    # sg13_lv_nmos has its highest threshold at the shortest length
    "short_unit_long_switch": (8.0, 0.13, 32.0, 2.0, 0.5),
    "short_narrow_unit": (2.0, 0.13, 32.0, 2.0, 0.5),
    "short_wide_unit": (16.0, 0.13, 64.0, 2.0, 0.5),
    "short_unit_high_vref": (8.0, 0.13, 32.0, 2.0, 0.8),
    "short_unit_mid_switch": (8.0, 0.13, 32.0, 0.5, 0.8),
    "narrow_unit_mid_switch": (4.0, 0.13, 32.0, 0.5, 0.8),
    "narrow_unit_vref_0p7": (4.0, 0.13, 32.0, 0.5, 0.7),
    "narrow_unit_vref_0p6": (4.0, 0.13, 32.0, 0.5, 0.6),
}
FIGURES = ("gain_error_pct", "gain_error_1_31_pct", "gain_error_1_1_pct", "input_deviation_pct")


def write_point(candidate, path):
    """The committed point with the candidate's VREF, as TOML."""
    vref = candidate[4]
    text = POINT.read_text()
    lines = [f"vref = {vref!r}" if line.startswith("vref =") else line for line in text.splitlines()]
    path.write_text("\n".join(lines) + "\n")


def run_point(point, netlist, corner, vdd, temperature, iin, folder):
    figures, _ = spice.run_gain_bench("gain", netlist, point, corner, vdd, temperature, iin, folder, ROOT)
    return figures


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in CANDIDATES:
        sys.exit(__doc__ + f"\nCandidates: {', '.join(CANDIDATES)}")
    name = arguments[0]
    folder = Path(arguments[1]) if len(arguments) == 2 else Path(tempfile.mkdtemp(prefix="sg13g2_mirror_"))
    folder.mkdir(parents=True, exist_ok=True)
    point = folder / "point.toml"
    write_point(CANDIDATES[name], point)
    unit_w, unit_l, switch_w, switch_l, _ = CANDIDATES[name]
    netlist = folder / "tcma.spice"
    netlist.write_text(sg13g2_topology.earlier({"unit": (unit_w, unit_l), "switch": (switch_w, switch_l)}))
    # one ngspice thread a point
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(STRESS)) as pool:
        runs = {stress: pool.submit(run_point, point, netlist, *stress, folder / "_".join(map(str, stress)))
                for stress in STRESS}
        for (corner, vdd, temperature, iin), future in runs.items():
            try:
                figures = future.result()
                values = " ".join(f"{figure}={figures[figure]:.4g}" for figure in FIGURES)
            except (spice.SpiceError, KeyError) as error:
                values = f"failed: {str(error).splitlines()[0]}"
            print(f"{name} {corner} {vdd} V {temperature} C {iin}: {values}")


if __name__ == "__main__":
    main(sys.argv[1:])

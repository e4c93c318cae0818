# ------------------------------------------------------------------------------
# kits.py : process kit table for SKY130 and SG13G2
# ------------------------------------------------------------------------------
"""The two kits the project supports, and what the rest of the tool needs of them."""

import dataclasses
import os
from pathlib import Path


class KitError(ValueError):
    """An unknown kit, or a kit that is not installed."""


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str            # the project's kit name
    signoff_kit: str     # the kit name of the sign-off command
    vdd: float           # nominal supply, V
    vdd_range: tuple     # supply range, V
    corners: tuple       # process corners
    size_suffix: str     # appended to a width or length in um
    nmos: str
    pmos: str
    mim: str
    model_path: str      # below PDK_ROOT

    def xschemrc(self, root):
        return Path(root) / "xschem" / f"{self.name}.xschemrc"

    def size(self, micrometres):
        """A width or length in um, as this kit's device lines take it."""
        return f"{float(micrometres):.6g}{self.size_suffix}"


KITS = {
    "sky130": Kit("sky130", "sky130", 1.8, (1.62, 1.98), ("tt", "ss", "ff", "sf", "fs"), "",
                  "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                  "sky130_fd_pr__cap_mim_m3_1", "sky130A/libs.tech/combined/sky130.lib.spice"),
    "sg13g2": Kit("sg13g2", "ihp-sg13g2", 1.2, (1.08, 1.32), ("tt", "ss", "ff", "sf", "fs"), "u",
                  "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim",
                  "ihp-sg13g2/libs.tech/ngspice/models"),
}


def kit(name, check_installed=True):
    """The kit of that name; an unknown or missing kit stops with a message."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: choose one of {', '.join(sorted(KITS))}")
    found = KITS[name]
    if check_installed:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError(f"kit {name}: PDK_ROOT is not set")
        if not (Path(root) / found.model_path).exists():
            raise KitError(f"kit {name}: {Path(root) / found.model_path} is missing")
    return found

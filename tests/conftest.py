# ------------------------------------------------------------------------------
# conftest.py : the tests' tools must be present
# ------------------------------------------------------------------------------
"""A missing tool or kit stops the whole run as a failure, never a skip."""

import os
import shutil
from pathlib import Path

import pytest

TOOLS = ("ngspice", "xschem", "yosys", "yosys-filterlib")
KITS = ("sky130A", "ihp-sg13g2")


def pytest_configure(config):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    root = os.environ.get("PDK_ROOT")
    if not root:
        missing.append("PDK_ROOT")
    else:
        missing += [f"{root}/{kit}" for kit in KITS if not (Path(root) / kit).is_dir()]
    if missing:
        pytest.exit(f"the tests need {', '.join(missing)}", returncode=1)

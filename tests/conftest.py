# ------------------------------------------------------------------------------
# conftest.py : the tests' tools must be present
# ------------------------------------------------------------------------------
"""A missing tool or kit stops the whole run as a failure, never a skip.

A test marked miss(NAME) is a failing case listed as misses:NAME in
signoff/pending; it runs and must fail by an assertion. It fails the run
if it passes, if it raises anything else (a crash, a refusal, a changed
miss), or if the row is gone. A row is the first word of a line that is
not a comment, so a name inside a comment or a reason is no row.
"""

import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ("ngspice", "xschem", "yosys", "yosys-filterlib")
KITS = ("sky130A", "ihp-sg13g2")


def pytest_configure(config):
    config.addinivalue_line("markers", "miss(name): a failing case listed as misses:name in signoff/pending")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    root = os.environ.get("PDK_ROOT")
    if not root:
        missing.append("PDK_ROOT")
    else:
        missing += [f"{root}/{kit}" for kit in KITS if not (Path(root) / kit).is_dir()]
    if missing:
        pytest.exit(f"the tests need {', '.join(missing)}", returncode=1)


def pending_rows(path):
    """The row names of a pending list: the first word of every line that is not a comment."""
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def pytest_collection_modifyitems(config, items):
    pending = pending_rows(ROOT / "signoff" / "pending")
    for item in items:
        marker = item.get_closest_marker("miss")
        if marker is None:
            continue
        name = f"misses:{marker.args[0]}"
        if name not in pending:
            raise pytest.UsageError(f"{item.nodeid} is marked as {name}, which signoff/pending does not list")
        item.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError,
                                          reason=f"listed as {name} in signoff/pending"))

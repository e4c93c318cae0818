# ------------------------------------------------------------------------------
# test_register_region.py : register regions against 1 ms holds
# ------------------------------------------------------------------------------
"""Each register state of the study doc/studies/register_region.py holds
a pair of grounds in a 1 ms hold of the register alone exactly where its
region holds it ("Design review of the architecture", M1 and V2). The
second simulation is the hold, a transient written through the cell's
pins, which shares no step with the DC tables."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "studies"))

import register_region  # noqa: E402


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """{case index: (region, pairs found)}, the cases run side by side, one ngspice thread each."""
    import concurrent.futures
    import os

    folder = tmp_path_factory.mktemp("region")
    workers = max(1, min(4, len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {index: pool.submit(register_region.check, *case, folder / f"case{index}")
                   for index, case in enumerate(register_region.CASES)}
        return {index: future.result() for index, future in futures.items()}


@pytest.mark.parametrize("index", range(len(register_region.CASES)),
                         ids=[f"{case[0]}-{case[1]}" for case in register_region.CASES])
def test_region_agrees_with_the_hold(index, checked):
    kit, name, state, rectangle, pairs = register_region.CASES[index]
    made, found = checked[index]
    for own, other, inside, boxed, kept in found:
        assert inside == kept, f"{kit} {name}: own {own} V other {other} V region {inside}, hold {kept}"


def test_the_cases_hold_a_pair_outside_the_rectangle_and_one_outside_the_region():
    kits = {case[0] for case in register_region.CASES}
    for kit in kits:
        cases = [case for case in register_region.CASES if case[0] == kit]
        # a pair above the rectangle's end that the region must serve, and a pair the hold loses
        assert any(rectangle is not None and any(other > rectangle for _, other in pairs)
                   for _, _, _, rectangle, pairs in cases)
    assert ("sky130", "clock from the other half, V2") in {case[:2] for case in register_region.CASES}

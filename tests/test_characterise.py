# ------------------------------------------------------------------------------
# test_characterise.py : core background from tables against the whole core
# ------------------------------------------------------------------------------
"""The characterise step: half currents summed from the leakage tables.

The second simulation is the whole SKY130 0.3 uA reference core in one
ngspice deck, every instance with its m, both virtual grounds on sources.
"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from kurrentscale import characterise, cli, leakage, netlist, register

ROOT = Path(__file__).resolve().parents[1]
CORES = ROOT / "tests" / "cases" / "cores"


def core_files(kit, core):
    base = CORES / kit / core
    return [str(base) + ".json", "--partition", str(base) + ".partition", "--vectors", str(base) + ".vectors"]


@pytest.fixture(scope="module")
def small_core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    base = CORES / "sky130" / "ref0p3u"
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", "sky130")
    leakage.characterise("sky130", read_core.used, ["tt"], [27], folder, progress=lambda line: None, workers=2,
                         register_state=register.table_state)
    return read_core, leakage.Tables(folder, "sky130"), tmp_path_factory.mktemp("decks")


@pytest.mark.parametrize("volts, tolerance", [(0.0, 0.005), (0.6, 0.10)])
def test_table_sum_matches_the_whole_core(small_core, volts, tolerance):
    # 0.6 V is on the table grid
    read_core, tables, folder = small_core
    state = read_core.states[0]
    summed = characterise.half_currents(read_core, state, tables, "tt", 27, volts)
    simulated = characterise.simulate_core(read_core, state, "tt", 27, volts, folder / f"core_{volts}")
    for half in ("L", "R"):
        assert summed[half] == pytest.approx(simulated[half], rel=tolerance)
    if volts > 0.5:
        # above about 0.45 V the junctions sink more than the channels supply
        assert summed["L"] < 0 and summed["R"] < 0


def test_dropped_multiplier_is_caught(small_core, monkeypatch):
    read_core, _, folder = small_core
    original = characterise.core_deck

    def without_sentinel(*arguments):
        return "\n".join(line for line in original(*arguments).splitlines()
                         if not line.startswith("Xsentinel")) + "\n"

    monkeypatch.setattr(characterise, "core_deck", without_sentinel)
    with pytest.raises(leakage.LeakageError, match="dropped m"):
        characterise.simulate_core(read_core, read_core.states[0], "tt", 27, 0.0, folder / "no_sentinel")


def test_unknown_kit_stops_the_command(capsys):
    assert cli.main(["characterise", *core_files("sky130", "ref3u"), "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_missing_partition_stops_the_command(capsys, tmp_path):
    arguments = core_files("sky130", "ref3u")
    arguments[2] = str(tmp_path / "absent.partition")
    assert cli.main(["characterise", *arguments, "--kit", "sky130"]) == 2
    assert "absent.partition" in capsys.readouterr().err


def test_unknown_corner_stops_the_command(capsys):
    assert cli.main(["characterise", *core_files("sky130", "ref3u"), "--kit", "sky130", "--corner", "slow"]) == 2
    assert "slow" in capsys.readouterr().err


# ---- Half limits ---------------------------------------------------------------

class LimitTables:
    """Made-up tables: each cell is (rows of its own axis, row ends of its
    region or None where no input sits on the other half's ground, last
    level held)."""

    def __init__(self, limits):
        self.limits = limits

    def state(self, corner, temperature, state):
        import numpy
        from kurrentscale import tables
        rows, ends, held = self.limits[state[0]]
        table = tables.CellTable("sky130", "tt", 1.8, 27.0, state[0], 1e-18, {}, None)
        if ends is None:
            made = tables.StateTable(table, (), (), numpy.full(rows, 1e-12), None)
        else:
            ground = numpy.full((rows, 35), numpy.nan)
            for row, end in enumerate(ends):
                ground[row, :end + 1] = 1e-12
            made = tables.StateTable(table, (), (("D", "other"),), ground, None)
        table.retention[((), made.lows)] = None if held is None else tables.Retention(held, None, None)
        if held is None:
            table.retention.clear()
        return made


def limit_vector(*instances):
    return netlist.VectorState("v01", {f"gate_{index}": netlist.InstanceState(cell, half, {}, {}, stored)
                                       for index, (cell, half, stored) in enumerate(instances)})


OWN, OTHER = leakage.grids(1.8)
# a: top 1.40 V; b: top 1.30 V; c: a region of 45 rows (to 1.30 V), 0.35 V of
# the other ground on its first six rows (to 25 mV) and every column above; d: 46 rows, every column
LIMITS = LimitTables({"a": (47, None, None), "b": (45, None, None), "c": (45, [7] * 6 + [34] * 39, 1.20),
                      "d": (46, [34] * 46, 1.10), "e": (45, None, None)})
EQUAL, LEFT, RIGHT = {"L": 1, "R": 1}, {"L": 1, "R": 0}, {"L": 0, "R": 1}


CORE = SimpleNamespace(kit="sky130")


def reach(instances, direction):
    return characterise.reach(CORE, limit_vector(*instances), LIMITS, "tt", 27, direction)


@pytest.mark.parametrize("order", [1, -1])
def test_reach_with_both_grounds_equal_is_the_lowest_top_in_either_order(order):
    instances = [("a", "L", ()), ("b", "L", ()), ("d", "R", ())][::order]
    volts, bound = reach(instances, EQUAL)
    assert volts == pytest.approx(float(OWN[44])) and bound == "gate_1"


@pytest.mark.parametrize("order", [1, -1])
def test_equal_tops_name_the_first_instance(order):
    instances = [("b", "L", ()), ("e", "R", ())][::order]
    volts, bound = reach(instances, EQUAL)
    assert volts == pytest.approx(float(OWN[44])) and bound == "gate_0"


@pytest.mark.parametrize("order", [1, -1])
def test_region_bounds_the_other_half_alone_not_both_equal(order):
    # c in R holds 0.35 V of the left ground only while its own is low
    instances = [("a", "L", ()), ("c", "R", ())][::order]
    name = "gate_1" if order == 1 else "gate_0"
    volts, bound = reach(instances, LEFT)
    assert volts == pytest.approx(float(OTHER[7])) and bound == name
    # with both equal the diagonal passes the first rows below 0.35 V, and the top bounds it
    volts, bound = reach(instances, EQUAL)
    assert volts == pytest.approx(float(OWN[44])) and bound == name
    volts, bound = reach(instances, RIGHT)
    assert volts == pytest.approx(float(OWN[44])) and bound == name


def test_first_row_of_one_column_bounds_the_other_half_at_zero():
    tables = LimitTables({"f": (10, [0] + [34] * 9, 1.0)})
    volts, bound = characterise.reach(CORE, limit_vector(("f", "R", ())), tables, "tt", 27, LEFT)
    assert volts == 0.0 and bound == "gate_0"


@pytest.mark.parametrize("order", [1, -1])
def test_half_ceiling_is_the_lowest_held_level(order):
    instances = [("c", "L", ("IQ", 1)), ("d", "L", ("IQ", 0)), ("a", "R", ())][::order]
    limit = lambda state: LIMITS.state("tt", 27, state).retention.held
    assert characterise.half_ceilings(limit_vector(*instances), limit) == {"L": 1.10, "R": None}


def test_unknown_half_is_refused():
    with pytest.raises(netlist.NetlistError, match="no half 'X'"):
        netlist.other_half("X")


@pytest.mark.parametrize("builder", ["core", "release"])
def test_register_holds_carry_the_instance_m(builder):
    base = CORES / "sky130" / "ref0p3u"
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", "sky130")
    state = read_core.states[0]
    name = next(name for name, instance in sorted(state.instances.items()) if instance.stored)
    written = {name: {"X.Q": 1.0, "X.QN": 0.0}}
    if builder == "core":
        deck = characterise.core_deck(read_core, state, "tt", 27, 0.3, written)
    else:
        deck = characterise.release_deck(read_core, state, "tt", 27, written, [])
    holds = [line for line in deck.splitlines() if line.startswith("Bhold_")]
    copies = read_core.core.instances[name].multiplier
    assert copies > 1 and len(holds) == 2
    assert all(f"I={copies}*v(force)*" in line for line in holds)
    nodesets = [line for line in characterise.sensor_deck(read_core, state, "tt", 27, written, []).splitlines()
                if line.startswith(".nodeset")]
    safe = characterise.spice_names(read_core.core)[name]
    assert nodesets == [f".nodeset v(x{safe}.Q)=1.8", f".nodeset v(x{safe}.QN)=0"]

# ------------------------------------------------------------------------------
# test_spice.py : reading gain tables and comparing them
# ------------------------------------------------------------------------------
"""The per-code gain table reader and the comparison of two tables."""

import pytest

from kurrentscale import kits, spice


def write_table(path, errors=None, drop=None, garble=None):
    """A gain_codes.txt of 31 counts, every code at 0.1% unless listed."""
    errors = errors or {}
    lines = ["gain errors in percent"]
    for injection in range(1, 32):
        if injection == drop:
            continue
        codes = list(range(31, 0, -1))
        lines.append("codes " + str(injection) + " " + " ".join(str(code) for code in codes))
        values = [errors.get((injection, code), 0.1) for code in codes]
        lines.append("errors " + str(injection) + " " + " ".join(str(value) for value in values))
    if garble:
        lines[garble] = lines[garble].replace(" 5 ", " five ")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_is_keyed_by_code_in_any_order(tmp_path):
    table = spice.gain_codes(write_table(tmp_path / "codes.txt", {(4, 29): 2.5}))
    assert len(table) == 961
    assert table[(4, 29)] == 2.5
    assert table[(4, 28)] == 0.1


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such file"):
        spice.gain_codes(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.gain_codes(write_table(tmp_path / "codes.txt", garble=3))


def test_missing_count_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not all there"):
        spice.gain_codes(write_table(tmp_path / "codes.txt", drop=17))


def test_largest_difference_in_either_order(tmp_path):
    base = spice.gain_codes(write_table(tmp_path / "base.txt"))
    first = spice.gain_codes(write_table(tmp_path / "first.txt", {(2, 3): 0.13, (30, 31): 0.16}))
    second = spice.gain_codes(write_table(tmp_path / "second.txt", {(2, 3): 0.16, (30, 31): 0.13}))
    difference, code = spice.largest_difference(first, base)
    assert (difference, code) == (pytest.approx(0.06), (30, 31))
    difference, code = spice.largest_difference(base, second)
    assert (difference, code) == (pytest.approx(0.06), (2, 3))


def test_difference_of_unlike_tables_fails(tmp_path):
    table = spice.gain_codes(write_table(tmp_path / "codes.txt"))
    shorter = dict(table)
    del shorter[(5, 5)]
    with pytest.raises(spice.SpiceError, match="same codes"):
        spice.largest_difference(table, shorter)


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        spice.header("nokit", "tt", 27, {})


def test_unknown_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A/libs.tech/combined").mkdir(parents=True)
    (tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice").write_text("* empty\n")
    with pytest.raises(spice.SpiceError, match="no corner"):
        spice.header("sky130", "slow", 27, {})
    assert spice.header("sky130", "ss", 85, {"vdd": 1.62})[1:] == [".temp 85", ".param vdd=1.62"]

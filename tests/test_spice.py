# ------------------------------------------------------------------------------
# test_spice.py : model headers, gain tables and their comparison
# ------------------------------------------------------------------------------
"""The kit header with SKY130's narrowed library, the per-code gain table
reader and the comparison of two tables."""

import tempfile
from pathlib import Path

import pytest

from kurrentscale import kits, leakage, spice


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
    assert spice.header("sky130", "ss", 85, {"vdd": 1.62}, whole=True)[1:] == [".temp 85", ".param vdd=1.62"]


# ---- narrowed SKY130 library ----------------------------------------------------

LIBRARY = """* fake library
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
* Include the model files
.include continuous/models_fet.spice
.endl tt

.lib ss
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/models_fet.spice
.endl ss
"""

MODELS = """* fake fets
.param shared=1
.subckt fet_kept d g s b
.param l=1 w=1
Mfet d g s b fet_kept_model l={l} w={w}
.model fet_kept_model.0 nmos level=54
+ lmin=1.5e-07 lmax=1e-06 wmin=4e-07
+ wmax=1e-06
.model fet_kept_model.1 nmos level=54
* second bin
+ lmin=1e-06 lmax=2e-06 wmin=4e-07 wmax=1e-06
.ends fet_kept
.subckt fet_high d g s b
.model fet_high.0 nmos level=54
.ends fet_high
.model top_level nmos level=54
"""
ALL = {"fet_kept": None}


@pytest.fixture
def fake_library(tmp_path, monkeypatch):
    """A library of two sections and a model file, with a temporary folder of its own."""
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path / "scratch"))
    (tmp_path / "scratch").mkdir()
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous/models_fet.spice").write_text(MODELS)
    library = tmp_path / "fake.lib.spice"
    library.write_text(LIBRARY)
    return library


def test_section_is_narrowed_to_the_kept_fets(fake_library):
    lines = spice.narrowed_section(fake_library, "ss", ALL)
    assert lines[:2] == [".param corner_factor=1", f".include {fake_library.parent}/continuous/parameters_fet_ss.spice"]
    copy = lines[2].split()[1]
    assert copy.startswith(str(fake_library.parent / "scratch"))
    text = open(copy).read()
    assert ".subckt fet_kept" in text and ".model top_level" in text and ".param shared=1" in text
    assert "fet_high" not in text
    assert len(lines) == 3


def test_narrowed_copy_is_written_once_and_again_on_change(fake_library):
    models = fake_library.parent / "continuous/models_fet.spice"
    first = spice.narrowed(models, ALL)
    assert spice.narrowed(models, ALL) == first
    assert spice.narrowed(models, {"fet_high": None}) != first
    assert spice.narrowed(models, {"fet_kept": {(1.5e-7, 4.2e-7)}}) != first
    models.write_text(MODELS + "* changed\n")
    assert spice.narrowed(models, ALL) != first


@pytest.mark.parametrize("sizes, bins", [
    ({(1.5e-7, 4.2e-7)}, ["0"]),
    ({(1.5e-6, 4.2e-7)}, ["1"]),
    ({(1e-6, 1e-6)}, ["0", "1"]),
    ({(1.5e-6, 4.2e-7), (1.5e-7, 4.2e-7)}, ["0", "1"]),
    (None, ["0", "1"]),
])
def test_bins_that_hold_the_sizes_are_kept(fake_library, sizes, bins):
    text = spice.narrowed(fake_library.parent / "continuous/models_fet.spice", {"fet_kept": sizes}).read_text()
    assert [line.split(".")[-1].split()[0] for line in text.splitlines()
            if line.startswith(".model fet_kept_model")] == bins
    assert "Mfet d g s b" in text and ".ends fet_kept" in text
    if bins == ["0"]:
        assert "second bin" not in text and "+ wmax=1e-06" in text


def test_size_held_by_no_bin_fails(fake_library):
    with pytest.raises(spice.SpiceError, match="no size bin of fet_kept"):
        spice.narrowed(fake_library.parent / "continuous/models_fet.spice", {"fet_kept": {(3e-6, 4.2e-7)}})


def test_partial_bin_fails(fake_library):
    models = fake_library.parent / "continuous/models_fet.spice"
    models.write_text(MODELS.replace("+ wmax=1e-06\n", ""))
    with pytest.raises(spice.SpiceError, match="partial size bin"):
        spice.narrowed(models, {"fet_kept": {(1.5e-7, 4.2e-7)}})


def test_called_sizes_are_read_from_x_lines():
    texts = ["X1 a b c d fet_kept w=420000u l=150000u\nX2 a b c d fet_kept W=8 L=1 nf=2",
             "X3 a b c d fet_other w=1 l=1\nR1 a b 1k\n* X4 a b c d fet_kept w=9 l=9"]
    found = spice.called_sizes(texts, 1e-6, ("fet_kept", "fet_high"))
    assert set(found) == {"fet_kept"}
    expected = [(1.5e-7, 4.2e-7), (1e-6, 4e-6), (1e-6, 8e-6)]
    assert [value for size in sorted(found["fet_kept"]) for value in size] == \
        pytest.approx([value for size in expected for value in size], rel=1e-12)


def test_size_given_as_expression_keeps_every_bin():
    texts = ["X1 a b c d fet_kept w=420000u l=150000u", "X2 a b c d fet_kept w={wp} l=0.15"]
    assert spice.called_sizes(texts, 1e-6, ("fet_kept",)) == {"fet_kept": None}
    assert spice.called_sizes(list(reversed(texts)), 1e-6, ("fet_kept",)) == {"fet_kept": None}


@pytest.mark.parametrize("text, value", [("420000u", 0.42), ("8", 8.0), ("1meg", 1e6), ("2.5e-3", 2.5e-3),
                                         ("3k", 3e3), ("{w}", None), ("w", None)])
def test_spice_numbers(text, value):
    assert spice.number(text) == (None if value is None else pytest.approx(value))


def test_missing_included_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.included([f".include {tmp_path / 'absent.spice'}"])


def test_missing_section_fails(fake_library):
    with pytest.raises(spice.SpiceError, match="no section ff"):
        spice.narrowed_section(fake_library, "ff", ALL)


def test_unexpected_line_in_section_fails(fake_library):
    fake_library.write_text(LIBRARY.replace(".endl ss", ".lib other.spice ss\n.endl ss"))
    with pytest.raises(spice.SpiceError, match="unexpected line"):
        spice.narrowed_section(fake_library, "ss", ALL)


@pytest.mark.parametrize("models, message", [
    (MODELS.replace(".ends fet_kept\n", ""), "unexpected .subckt"),
    (MODELS + ".subckt fet_open d g s b\n", "fet_open has no .ends"),
    (MODELS + ".ends\n", "outside a subcircuit"),
    (MODELS.replace("fet_kept", "fet_other"), "no subcircuit fet_kept"),
])
def test_garbled_model_file_fails(fake_library, models, message):
    (fake_library.parent / "continuous/models_fet.spice").write_text(models)
    with pytest.raises(spice.SpiceError, match=message):
        spice.narrowed_section(fake_library, "tt", ALL)


def test_narrowed_library_gives_the_same_tables(tmp_path, monkeypatch):
    """A leakage deck through the kit's whole library and through the
    narrowed one: every entry equal."""
    states = leakage.all_states("sky130", "sky130_fd_sc_hd__a21oi_1")[:2]
    narrowed = leakage.run("sky130", "ss", 0, states, tmp_path / "narrowed")
    header = spice.header
    monkeypatch.setattr(spice, "header", lambda *words, **options: header(*words, whole=True))
    whole = leakage.run("sky130", "ss", 0, states, tmp_path / "whole")
    assert "models_fet_" in (tmp_path / "narrowed/top_0.1/leakage.sp").read_text()
    assert "sky130.lib.spice ss" in (tmp_path / "whole/top_0.1/leakage.sp").read_text()
    worst = leakage.compare(narrowed, whole, relative=1e-12, absolute=1e-30)
    assert worst and worst[0][0] == 0.0


def test_fet_left_out_of_the_narrowed_library_stops_ngspice(tmp_path):
    deck = tmp_path / "esd.sp"
    deck.write_text("\n".join(["* left-out fet", *spice.header("sky130", "tt", 27, {}), "Vd d 0 1",
                               "X1 d d 0 0 sky130_fd_pr__nfet_01v8_esd w=20.35 l=0.165", ".control", "op",
                               "print i(Vd)", ".endc", ".end"]) + "\n")
    with pytest.raises(spice.SpiceError, match="unknown subckt.*nfet_01v8_esd"):
        spice.run(deck, tmp_path, "sky130")



def test_narrowed_bins_give_the_same_sensor_deck(tmp_path, monkeypatch):
    """A whole-core deck of the SKY130 0.3 uA core with the tcma, through the
    kit's whole library and through fets and bins narrowed to the deck:
    the same grounds and register outputs to the last printed digit."""
    from kurrentscale import characterise, design, model

    root = Path(__file__).resolve().parents[1]
    base = root / "tests/cases/cores/sky130/ref0p3u"
    read_core = characterise.read(f"{base}.json", f"{base}.partition", f"{base}.vectors", "sky130")
    point = root / "designs/sky130/ref3u.toml"
    netlist_path = tmp_path / "tcma.sp"
    design.netlist("tcma", point, root, netlist_path)
    sensor = model.sensor_lines("sky130", design.load_point(point), model.Mirror.of(design.load_point(point), "7/7"),
                                "L", netlist_path)
    figures = {}
    for whole in (False, True):
        if whole:
            header = spice.header
            monkeypatch.setattr(spice, "header", lambda *words, **options: header(*words, whole=True))
        folder = tmp_path / ("whole" if whole else "narrowed")
        folder.mkdir()
        deck = folder / "sensor.sp"
        deck.write_text(characterise.sensor_deck(read_core, read_core.states[0], "ss", 0, {}, sensor))
        figures[whole] = spice.run(deck, folder, "sky130")
    assert "sky130.lib.spice ss" in (tmp_path / "whole/sensor.sp").read_text()
    narrowed = [line for line in (tmp_path / "narrowed/sensor.sp").read_text().splitlines() if "models_fet_" in line]
    assert len(narrowed) == 1 and Path(narrowed[0].split()[1]).stat().st_size < 500_000
    assert {"left_v", "right_v"} <= set(figures[False])
    assert figures[False] == figures[True]

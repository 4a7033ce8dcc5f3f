"""Tests of the trim search functions in benches/trim.py (known answers, both orders, bad input).

The transistor runs themselves are not exercised here; their deck assembly is, on text.
"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)


@pytest.mark.parametrize("f16, code", [
    (2.00, 16),            # on target: untrimmed code
    (1.70, 28),            # 68 * 2 / 1.7 - 52 = 28.0: slow die, code up
    (2.20, 10),            # 61.82 - 52 = 9.82 -> 10: fast die, code down
    (1.84, 22),            # 73.91 - 52 = 21.91 -> 22
    (1.0, 31),             # far below range: held at the top code
    (3.0, 0),              # far above range: held at the bottom code
])
def test_dac_law_code_known_answers(f16, code):
    assert trim.dac_law_code(f16) == code


def test_dac_law_code_direction():
    # a factor of 2 or a swapped sign would move these far apart; a slower die needs a higher code
    assert trim.dac_law_code(1.9) > 16 > trim.dac_law_code(2.1)


@pytest.mark.parametrize("bad", [0.0, -2.0, float("nan")])
def test_dac_law_code_rejects_bad_frequency(bad):
    with pytest.raises(trim.BenchError):
        trim.dac_law_code(bad)


def test_neighbour_direction_and_ends():
    assert trim.neighbour(10, 1.98) == 11      # below target: next code up
    assert trim.neighbour(10, 2.02) == 9       # above target: next code down
    assert trim.neighbour(31, 1.98) is None    # no code above 31
    assert trim.neighbour(0, 2.02) is None     # no code below 0
    assert trim.neighbour(5, 2.00) is None     # exactly on target


def test_nearer_picks_smaller_error_in_both_orders():
    a, b = (10, 1.990), (11, 2.004)            # 0.5% below, 0.2% above: 11 is nearer
    assert trim.nearer([a, b]) == b
    assert trim.nearer([b, a]) == b
    c, d = (10, 1.997), (11, 2.012)            # now 10 is nearer
    assert trim.nearer([c, d]) == c
    assert trim.nearer([d, c]) == c
    with pytest.raises(trim.BenchError):
        trim.nearer([])


DECK = """title line
.param code=16
x1 a b rowramp
.include $ROOT/spice/rowramp.spice
.control
tran 1n 1u
.endc
.end
"""


def test_build_deck_orders_header_netlist_overrides_and_code():
    text = trim.build_deck("/h/header.spice", "/h/cells.spice", 7, DECK, temp=27, vdd=1.2)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /h/cells.spice"
    assert lines[3] == ".temp 27" and lines[4] == ".param vdd=1.2"
    # the code is set after the deck's own default, so it wins; the deck ends once
    assert lines.index(".param code=7") > lines.index(".param code=16")
    assert lines[-1] == ".end" and text.count("\n.end\n") == 1
    assert "$ROOT" not in text and str(ROOT / "spice" / "rowramp.spice") in text


def test_build_deck_without_overrides_keeps_header_point():
    text = trim.build_deck("/h/header.spice", "/h/cells.spice", 20, DECK)
    assert ".temp" not in text and ".param vdd=" not in text


def test_build_deck_rejects_deck_without_macro():
    with pytest.raises(trim.BenchError):
        trim.build_deck("/h", "/n", 16, "title\n.end\n")
    with pytest.raises(trim.BenchError):
        trim.build_deck("/h", "/n", 16, "")


def test_parse_figures_reads_and_rejects():
    assert trim.parse_figures("freq_mhz = 2.01\nn_periods = 5\n") == {"freq_mhz": 2.01, "n_periods": 5.0}
    with pytest.raises(trim.BenchError):
        trim.parse_figures("freq_mhz = 2.01\ngarbage here\n")
    with pytest.raises(trim.BenchError):
        trim.parse_figures("freq_mhz = abc\n")


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["trim.py", "trim"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "SIGNOFF_HEADER" in out.err
    assert trim.main(["trim.py", "other"]) == 2

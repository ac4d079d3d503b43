"""Trim code choice and the committed code file"""

import math

import pytest

from pocwake import measure, trim


def figures(conversions_403, conversions_950=None):
    conversions_950 = conversions_950 or conversions_403
    return {code: {"conv_403_mv": conversions_403[code], "conv_950_mv": conversions_950[code], "noise_uv": 30.0}
            for code in trim.CODES}


# Choice of code

def test_interior_maximum_wins():
    print("trim: interior maximum")
    assert trim.best(figures([20, 24, 27, 28.5, 28, 26, 24, 21])) == 3


@pytest.mark.parametrize("rising", [True, False])
def test_largest_wins_in_either_order(rising):
    print(f"trim: monotonic conversion, rising {rising}")
    values = [10, 11, 12, 13, 14, 15, 16, 17]
    if not rising:
        values.reverse()
    assert trim.best(figures(values)) == (7 if rising else 0)


def test_insertion_order_does_not_matter():
    print("trim: results filled in reverse order")
    forward = figures([20, 24, 27, 28.5, 28, 26, 24, 21])
    backward = {code: forward[code] for code in reversed(trim.CODES)}
    assert trim.best(backward) == 3


def test_weaker_carrier_decides():
    print("trim: the weaker carrier sets the conversion")
    strong = [20, 30, 20, 20, 20, 20, 20, 20]
    weak = [19, 10, 18, 19.5, 19, 18, 17, 16]
    assert trim.best(figures(strong, weak)) == 3
    assert trim.best(figures(weak, strong)) == 3


def test_tie_goes_to_higher_code():
    print("trim: tie")
    assert trim.best(figures([20, 25, 27, 27, 26, 24, 22, 21])) == 3
    assert trim.best(figures([5.0] * 8)) == 7


def test_factor_of_two_is_not_a_tie():
    print("trim: a code at twice the conversion")
    assert trim.best(figures([10, 10, 10, 10, 10, 20, 10, 10])) == 5


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None])
def test_non_finite_figure_fails(bad):
    print(f"trim: figure {bad}")
    results = figures([20, 24, 27, 28.5, 28, 26, 24, 21])
    results[4]["conv_950_mv"] = bad
    with pytest.raises(measure.MeasureError):
        trim.best(results)


def test_missing_figure_fails():
    print("trim: a carrier's figure missing")
    results = figures([20, 24, 27, 28.5, 28, 26, 24, 21])
    del results[2]["conv_403_mv"]
    with pytest.raises(measure.MeasureError):
        trim.best(results)


def test_missing_code_fails():
    print("trim: a code missing")
    results = figures([20, 24, 27, 28.5, 28, 26, 24, 21])
    del results[6]
    with pytest.raises(measure.MeasureError):
        trim.best(results)


# Committed code file

@pytest.mark.parametrize("code", trim.CODES)
def test_write_and_read_back(tmp_path, code):
    print(f"trim: round trip of code {code}")
    path = tmp_path / "trim_code.inc"
    trim.write_code(code, path)
    assert trim.committed_code(path) == code
    text = path.read_text()
    for bit in (2, 1, 0):
        high = (code >> bit) & 1
        tie = f"trim{bit} trim{bit}_low" if high else f"trim{bit}_high trim{bit}"
        assert f"vccd vccd {tie} sky130_fd_sc_hd__conb_1" in text


def test_file_without_code_fails(tmp_path):
    print("trim: file without a code")
    path = tmp_path / "trim_code.inc"
    path.write_text("* Committed detector trim code\n")
    with pytest.raises(ValueError):
        trim.committed_code(path)


@pytest.mark.parametrize("line", ["* code = 12", "* code = 8", "* code = x"])
def test_garbled_code_fails(tmp_path, line):
    print(f"trim: garbled line {line!r}")
    path = tmp_path / "trim_code.inc"
    path.write_text(line + "\n")
    with pytest.raises(ValueError):
        trim.committed_code(path)


def test_missing_file_fails(tmp_path):
    print("trim: no file")
    with pytest.raises(FileNotFoundError):
        trim.committed_code(tmp_path / "absent.inc")


# Trim decks

@pytest.mark.parametrize("code", trim.CODES)
def test_deck_ties_match_the_code_file(tmp_path, code):
    print(f"trim: deck ties for code {code}")
    path = tmp_path / "trim_code.inc"
    trim.write_code(code, path)
    committed = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    for deck in (trim.transient_deck("* header", "cells.spice", code, 403e6), trim.noise_deck("* header", "cells.spice", code)):
        ties = [line for line in deck.splitlines() if line.startswith("xtrim")]
        assert ties == committed


def test_decks_use_the_chain_harness():
    print("trim: decks include the chain harness that chain.inc includes")
    chain = (trim.HARNESS.parent / "chain.inc").read_text()
    assert ".include $ROOT/bench/chain_harness.inc" in chain
    assert ".include $ROOT/bench/trim_code.inc" in chain
    deck = trim.transient_deck("* header", "cells.spice", 0, 950e6)
    assert f".include {trim.HARNESS}" in deck
    assert ".param fc=9.5e+08 pav_dbm=-40" in deck

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("check_deck", ROOT / "model" / "check_deck.py")
check_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_deck)


def test_flip_is_the_xnor_of_the_address_bits():
    assert check_deck.flip(0, 6) == 1
    assert check_deck.flip(1, 6) == 0
    assert check_deck.flip(3, 6) == 1
    assert check_deck.flip(7, 6) == 0
    assert check_deck.flip(64 + 1, 6) == 0    # bits above the column's address are not counted


@pytest.mark.parametrize("rows", [64, 256, 1024])
def test_scrambled_column_is_half_ones(rows):
    text = check_deck.deck(rows)
    ports = [line.split()[3] for line in text.splitlines() if line.startswith("XROW")]
    cells = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(ports) == rows - 16 and len(cells) == 16
    other = ports.count("qb_flip_one") + sum("(1 - stored)} " in line for line in cells)
    assert other == rows // 2
    assert f"c={0.5 * (rows - 16):.2f}f" in text


def test_accessed_row_holds_the_stored_value():
    text = check_deck.deck(64)
    assert ".ic v(xcol.xb1.q)={vdd*stored} v(xcol.xb1.qb)={vdd*(1-stored)}" in text
    column = next(line for line in text.splitlines() if line.startswith("XCOL")).split()
    assert column[3 + 16 + 14] == "rwl1"    # name, two bitlines, 16 WWL, then RWL15 down to RWL0
    assert column[3 + 16:3 + 32].count("rwl1") == 1


@pytest.mark.parametrize("rows", [16, 48, 100])
def test_other_row_counts_fail(rows):
    with pytest.raises(ValueError, match="power of two"):
        check_deck.deck(rows)

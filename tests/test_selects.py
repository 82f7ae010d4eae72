"""Known answers of the logic bench's decode of the ladder's one-hot selects (tb/selects.py): every
code 0..63 both ways, and every word that is not exactly one-hot selects nothing."""
import sys
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parent.parent / "tb"
if str(TB) not in sys.path:
    sys.path.insert(0, str(TB))
from selects import decode_tap, encode_tap, one_hot_index  # noqa: E402


def test_every_code_round_trip():
    for code in range(64):
        tsel, gsel = encode_tap(code)
        assert bin(tsel).count("1") == 1 and bin(gsel).count("1") == 1
        assert decode_tap(tsel, gsel) == code


def test_reset_code_and_ends():
    assert encode_tap(32) == (0b0000_0001, 0b0001_0000)     # the logic's reset value
    assert encode_tap(0) == (0x01, 0x01)
    assert encode_tap(63) == (0x80, 0x80)
    assert decode_tap(0x04, 0x02) == 8 + 2


@pytest.mark.parametrize("word", [None, 0, 0x03, 0x81, 0xFF, 0x18, -1])
def test_not_one_hot(word):
    assert one_hot_index(word) is None
    assert decode_tap(word, 0x01) is None
    assert decode_tap(0x01, word) is None


def test_out_of_range():
    assert decode_tap(0x100, 0x01) is None                   # a ninth bit
    for code in (-1, 64):
        with pytest.raises(ValueError):
            encode_tap(code)

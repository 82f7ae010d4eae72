"""The ladder's tap code from the logic's two one-hot selects (tests/test_selects.py).

tv_logic drives the vctl ladder through tsel[7:0], the tap within its group (tsel[k] high when
code[2:0] == k), and gsel[7:0], the group (gsel[g] high when code[5:3] == g): code = 8 g + k,
0 (0.4 V) to 63 (1.3 V). A word with no bit or two bits high, or unknown, selects no tap.
"""


def one_hot_index(v):
    """The index of the one high bit of a select word; None when it is not exactly one-hot
    (none high, two or more high, or unknown: None in)."""
    if v is None or v <= 0 or v & (v - 1):
        return None
    return v.bit_length() - 1


def decode_tap(tsel, gsel):
    """The tap code 8 * group + tap within it; None unless both words are exactly one-hot."""
    k, g = one_hot_index(tsel), one_hot_index(gsel)
    if k is None or g is None or k > 7 or g > 7:
        return None
    return 8 * g + k


def encode_tap(code):
    """The selects (tsel, gsel) that carry tap code 0..63."""
    if not 0 <= code <= 63:
        raise ValueError("tap code must be 0..63, got %r" % (code,))
    return 1 << (code % 8), 1 << (code // 8)

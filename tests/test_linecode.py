# =============================================================================
# test_linecode.py: 4B/5B test frame
# =============================================================================

import pytest

from prolux.linecode import decode_symbol, encode_bytes, frame_bits


def test_test_frame_bits():
    assert frame_bits() == ("11000" "10001" "01111" "11110" "11100" "01001"
                            "01101" "00111")


def test_low_nibble_is_sent_first():
    assert encode_bytes([0x1E]) == "11100" + "01001"


def test_round_trip():
    bits = encode_bytes(range(256))
    nibbles = [decode_symbol(bits[k:k + 5]) for k in range(0, len(bits), 5)]
    values = [low | high << 4 for low, high in zip(nibbles[::2], nibbles[1::2])]
    assert values == list(range(256))


def test_control_symbols_do_not_decode():
    for symbol in ("11111", "11000", "10001", "01101", "00111", "00000"):
        assert decode_symbol(symbol) is None


def test_not_a_byte_fails():
    with pytest.raises(ValueError):
        encode_bytes([256])

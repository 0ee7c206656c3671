# =============================================================================
# linecode.py: 4B/5B line code and test frames
# =============================================================================

"""4B/5B code groups of 100BASE-X, first-transmitted bit first."""

BIT_PERIOD = 3.125e-6
ZERO_WIDTH = 0.5e-6
ONE_WIDTH = 1.5e-6

DATA_SYMBOLS = (
    "11110", "01001", "10100", "10101", "01010", "01011", "01110", "01111",
    "10010", "10011", "10110", "10111", "11010", "11011", "11100", "11101",
)
IDLE = "11111"
START = "11000" + "10001"
END = "01101" + "00111"

TEST_FRAME_BYTES = (0x07, 0x1E)


def encode_bytes(data):
    """Data symbols of a byte string, low nibble first."""
    bits = []
    for value in data:
        if not 0 <= value <= 0xFF:
            raise ValueError(f"not a byte: {value!r}")
        bits.append(DATA_SYMBOLS[value & 0xF])
        bits.append(DATA_SYMBOLS[value >> 4])
    return "".join(bits)


def frame_bits(data=TEST_FRAME_BYTES):
    """J K, the data, T R."""
    return START + encode_bytes(data) + END


def decode_symbol(symbol):
    """Nibble of a data symbol, or None for any other code group."""
    try:
        return DATA_SYMBOLS.index(symbol)
    except ValueError:
        return None


def pulse_widths(bits):
    """Light pulse width of each bit."""
    for bit in bits:
        if bit not in "01":
            raise ValueError(f"not a bit: {bit!r}")
    return [ONE_WIDTH if bit == "1" else ZERO_WIDTH for bit in bits]

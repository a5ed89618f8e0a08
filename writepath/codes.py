"""Code conventions of the lane: interpolator code split, bit order and the DAC levels."""

STEP = 1 / 3e9 / 256
SAMPLER_READ_DELAY = 100e-12

# wire slot (UI within a word) of each output register's bit
WIRE_SLOT = (0, 1, 2, 3, 4, 5, 6, 7)

def split(code):
    """Quadrant and DAC tap of an 8-bit code; the tap runs backwards in even quadrants."""
    if not 0 <= code < 256:
        raise ValueError(f"code {code} outside 0..255")
    quad, step = divmod(code, 64)
    tap = step if quad % 2 else 63 - step
    return quad, tap


def quadrant_bits(quad):
    """Levels of quad0 and quad1 for a quadrant, Gray-coded so that a boundary changes one bit."""
    if not 0 <= quad < 4:
        raise ValueError(f"quadrant {quad} outside 0..3")
    gray = quad ^ (quad >> 1)
    return gray & 1, (gray >> 1) & 1


def initial_dq_code(dqs_code):
    """Half a UI after DQS, the start of the lane's centring run."""
    return (dqs_code + round(0.5 / 12e9 / STEP)) % 256


# pi_dac's string spans this fraction of the supply over its 64 taps
DAC_SPAN = 0.188


def dac_level(tap, vdd):
    return vdd / 2 + (tap - 31.5) * DAC_SPAN * vdd / 63

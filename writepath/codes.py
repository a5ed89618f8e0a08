"""Code conventions of the lane: interpolator code split, ring band, bit order and start values."""

STEP = 1 / 3e9 / 256
SAMPLER_READ_DELAY = 100e-12

# wire slot (UI within a word) of each output register's bit
WIRE_SLOT = (0, 1, 2, 3, 4, 5, 6, 7)

# clk_div2 rise to the start of d0 at the near pad, tx.sp (schematic)
LAUNCH_TO_PAD = {"tt": 699.5e-12, "ss": 709.5e-12, "ff": 694.8e-12}

# dqs receiver delay, rx_dqs_receiver.sp with a sine input (schematic)
RECEIVER_DELAY = {"tt": 23.5e-12, "ss": 32.0e-12, "ff": 19.7e-12}

# ring band nearest 3 GHz, pi_ring_free.sp and the assembled interpolator (schematic)
BANDS = {"tt": 1, "ss": 2, "ff": 0}

# start values of the interpolator's slow bias loops, near their settled levels (schematic),
# so a run with uic does not spend tens of ns slewing them from zero
BIAS_START = {
    "tt": {"ramp_bias": 0.37, "ring_bias": 0.40, "vth_ctl_p": 0.341, "vth_ctl_n": 0.341},
    "ss": {"ramp_bias": 0.33, "ring_bias": 0.40, "vth_ctl_p": 0.3435, "vth_ctl_n": 0.3435},
    "ff": {"ramp_bias": 0.42, "ring_bias": 0.40, "vth_ctl_p": 0.341, "vth_ctl_n": 0.341},
}


def split(code):
    """Quadrant and DAC tap of an 8-bit code; the tap runs backwards in even quadrants."""
    if not 0 <= code < 256:
        raise ValueError(f"code {code} outside 0..255")
    quad, step = divmod(code, 64)
    tap = step if quad % 2 else 63 - step
    return quad, tap


def band(corner):
    return BANDS[corner]


def initial_dq_code(dqs_code, corner):
    """Half a UI after DQS plus the receiver delay, where the sampler strobes fall mid-eye."""
    return (dqs_code + round((0.5 / 12e9 + RECEIVER_DELAY[corner]) / STEP)) % 256


def dac_level(tap, vdd):
    return vdd / 2 + (tap - 31.5) * 0.195 * vdd / 63

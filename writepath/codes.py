"""Code conventions of the lane: the interpolator's code map, the pins that the logic drives for a code,
bit order and the DAC levels."""
import functools
import operator
import subprocess
import tempfile
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PIN_BENCH = ROOT / "tb" / "code_pins.sv"
WALK_RTL = ROOT / "rtl" / "code_walk.sv"

STEP = 1 / 3e9 / 256
SAMPLER_READ_DELAY = 100e-12

# wire slot (UI within a word) of each output register's bit
WIRE_SLOT = (0, 1, 2, 3, 4, 5, 6, 7)

# levels of the interpolator's tap0..tap5 (as one number) and quad0, quad1
Pins = namedtuple("Pins", "tap quad")


class CodeError(RuntimeError):
    pass


def split(code):
    """Quadrant and DAC tap at which the interpolator's phase lies code steps after code 0; the tap runs
    backwards in even quadrants."""
    if not 0 <= code < 256:
        raise ValueError(f"code {code} outside 0..255")
    quad, step = divmod(code, 64)
    tap = step if quad % 2 else 63 - step
    return quad, tap


def joined(quad, tap):
    """The code of a quadrant and tap, the inverse of split."""
    if not 0 <= quad < 4 or not 0 <= tap < 64:
        raise ValueError(f"quadrant {quad} or tap {tap} out of range")
    return 64 * quad + (tap if quad % 2 else 63 - tap)


def quadrant_bits(quad):
    """Levels of quad0 and quad1 for a quadrant, Gray-coded so that a boundary changes one bit."""
    if not 0 <= quad < 4:
        raise ValueError(f"quadrant {quad} outside 0..3")
    gray = quad ^ (quad >> 1)
    return gray & 1, (gray >> 1) & 1


def quadrant_of(bits):
    """The quadrant that the levels of quad0 and quad1 select."""
    table = {quadrant_bits(quad): quad for quad in range(4)}
    if tuple(bits) not in table:
        raise ValueError(f"quadrant bits {bits!r} are not two levels")
    return table[tuple(bits)]


def pins_word(code):
    """The interpolator's select word for a code by its own map: quad1, quad0, tap5..tap0."""
    quad, tap = split(code)
    low, high = quadrant_bits(quad)
    return high << 7 | low << 6 | tap


def pins_of_word(word):
    """The pin levels of a select word of quad1, quad0, tap5..tap0."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 256:
        raise ValueError(f"select word {word!r} is not 8 bits")
    return Pins(tap=word & 0x3f, quad=(word >> 6 & 1, word >> 7 & 1))


def code_of_word(word):
    """The code that a select word of quad1, quad0, tap5..tap0 selects on the interpolator."""
    pins = pins_of_word(word)
    return joined(quadrant_of(pins.quad), pins.tap)


@functools.cache
def driven_words():
    """The select word that the logic's code_walk puts out for each code, held and walked to, from the
    RTL in Icarus."""
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "code_pins.vvp"
        try:
            subprocess.run(["iverilog", "-g2012", "-o", str(image), str(PIN_BENCH), str(WALK_RTL)],
                           check=True, capture_output=True, text=True)
            run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise CodeError(f"Icarus is needed for the logic's code pins: {error}") from None
        except subprocess.CalledProcessError as error:
            raise CodeError(f"code pins bench failed: {error.stderr.strip() or error.stdout.strip()}") from None
    return words_from_text(run.stdout)


def words_from_text(text):
    """256 select words from the code pins bench's lines 'hold CODE WORD' and 'walk CODE WORD'; both
    paths must give every code and the same word for it."""
    found = {"hold": {}, "walk": {}}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[0] not in found or not all(field.isdigit() for field in fields[1:]):
            raise CodeError(f"code pins bench printed '{line}'")
        code, word = int(fields[1]), int(fields[2])
        if code > 255 or word > 255 or code in found[fields[0]]:
            raise CodeError(f"code pins bench printed '{line}' out of range or twice")
        found[fields[0]][code] = word
    for path, words in found.items():
        if sorted(words) != list(range(256)):
            raise CodeError(f"code pins bench gave {len(words)} of 256 codes on its {path} path")
    differ = [code for code in range(256) if found["hold"][code] != found["walk"][code]]
    if differ:
        raise CodeError(f"code_walk drives other pins for code {differ[0]} held than walked to")
    return tuple(found["hold"][code] for code in range(256))


def driven_word(code):
    """The select word that the logic drives for a code."""
    index = None if isinstance(code, bool) else operator.index(code)
    if index is None or not 0 <= index < 256:
        raise ValueError(f"code {code!r} outside 0..255")
    return driven_words()[index]


def driven(code):
    """Pins of the interpolator as the logic drives them for a code."""
    return pins_of_word(driven_word(code))


def selected(code):
    """The interpolator's own code at the pins that the logic drives for a code."""
    return code_of_word(driven_word(code))


def initial_dq_code(dqs_code):
    """Half a UI after DQS, the start of the lane's centring run."""
    return (dqs_code + round(0.5 / 12e9 / STEP)) % 256


# pi_dac's string spans this fraction of the supply over its 64 taps
DAC_SPAN = 0.188


def dac_level(tap, vdd):
    return vdd / 2 + (tap - 31.5) * DAC_SPAN * vdd / 63

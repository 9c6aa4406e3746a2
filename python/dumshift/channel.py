"""The trim code in use: the channel's code from the three searched ones, and the temperature table's offset.

The production test searches the code at 27 C at CHANNEL_SEARCH_HZ; any
other channel in the band takes the linear interpolation in frequency between
the two nearest searched codes, rounded. The system adds the offset of the
temperature band it reads, saturating at the code's ends.
"""

import math

from . import MeasurementError
from .trim import BITS

CODE_MAX = (1 << BITS) - 1
CHANNEL_SEARCH_HZ = (2.400e9, 2.442e9, 2.4835e9)
BAND_HZ = (CHANNEL_SEARCH_HZ[0], CHANNEL_SEARCH_HZ[-1])
TEMP_RANGE_C = (-40.0, 125.0)
FREQ_TOL_HZ = 1.0

# TEMPERATURE TABLE
# band edges (C) and one offset (codes) a band, coldest first; an edge belongs
# to the band farther from 27 C. Each band takes the offset that most of the
# three channels found in the searches at tt, 3.3 V, nominal draw (make temp-table),
# on the all-extracted RF path: -1 from -40 to -10 C, 0 from 0 to 27 C, +1 at
# 45 C, +2 from 70 to 100 C, +3 at 110 and 125 C; each edge halfway between the
# temperatures searched, to the nearest 5 C.
TEMPERATURE_EDGES_C = (-5.0, 35.0, 60.0, 105.0)
TEMPERATURE_OFFSETS = (-1, 0, +1, +2, +3)
REFERENCE_C = 27.0


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise MeasurementError(f"trim code {code!r} is not an integer of 0 to {CODE_MAX}")
    return code


def saturate(code27, offset):
    """code = min(63, max(0, code27 + offset)): a 6-bit sum that wrapped would be tens of degrees wrong."""
    check_code(code27)
    if isinstance(offset, bool) or not isinstance(offset, int):
        raise MeasurementError(f"offset {offset!r} is not an integer")
    return min(CODE_MAX, max(0, code27 + offset))


def temperature_offset(temp_c, edges=TEMPERATURE_EDGES_C, offsets=TEMPERATURE_OFFSETS):
    """The table's offset for a die temperature within the specification's range."""
    temp = float(temp_c)
    if not math.isfinite(temp) or not TEMP_RANGE_C[0] <= temp <= TEMP_RANGE_C[1]:
        raise MeasurementError(f"{temp_c} C is outside {TEMP_RANGE_C[0]:g} to {TEMP_RANGE_C[1]:g} C")
    if len(offsets) != len(edges) + 1 or list(edges) != sorted(edges):
        raise MeasurementError("the table needs rising edges and one offset more than edges")
    band = sum(1 for edge in edges if (temp > edge if edge < REFERENCE_C else temp >= edge))
    return offsets[band]


def temperature_bands(edges=TEMPERATURE_EDGES_C, offsets=TEMPERATURE_OFFSETS):
    """The table as (lowest C, highest C, offset) rows, coldest first, for the datasheet."""
    bounds = (TEMP_RANGE_C[0], *edges, TEMP_RANGE_C[1])
    return [(low, high, offset) for low, high, offset in zip(bounds, bounds[1:], offsets)]


def channel_code(freq_hz, searched):
    """The code of a channel from {searched frequency (Hz): code}, CHANNEL_SEARCH_HZ each once.

    Linear in frequency between the two nearest searched frequencies, rounded
    half up; a searched channel keeps its own code.
    """
    freq = float(freq_hz)
    points = sorted(searched.items())
    if len(points) != len(CHANNEL_SEARCH_HZ) or any(
            abs(f - g) > FREQ_TOL_HZ for (f, _), g in zip(points, CHANNEL_SEARCH_HZ)):
        raise MeasurementError(f"codes searched at {[f for f, _ in points]} Hz, "
                               f"{list(CHANNEL_SEARCH_HZ)} Hz expected")
    for _, code in points:
        check_code(code)
    if not math.isfinite(freq) or not BAND_HZ[0] - FREQ_TOL_HZ <= freq <= BAND_HZ[1] + FREQ_TOL_HZ:
        raise MeasurementError(f"{freq_hz} Hz is outside the band {BAND_HZ[0]:.6g} to {BAND_HZ[1]:.6g} Hz")
    for (f_low, c_low), (f_high, c_high) in zip(points, points[1:]):
        if freq <= f_high + FREQ_TOL_HZ:
            share = min(1.0, max(0.0, (freq - f_low) / (f_high - f_low)))
            return check_code(int(math.floor(c_low + share * (c_high - c_low) + 0.5)))
    raise AssertionError("unreachable: the band check holds every frequency")


def code_in_use(freq_hz, searched, temp_c):
    """The channel's code with the temperature table's offset, saturating."""
    return saturate(channel_code(freq_hz, searched), temperature_offset(temp_c))

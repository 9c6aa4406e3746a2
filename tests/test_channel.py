"""Channel codes by interpolation, the temperature table, and the saturating sum."""

import pytest

from dumshift import MeasurementError
from dumshift.channel import (CHANNEL_SEARCH_HZ, channel_code, code_in_use, saturate, temperature_bands,
                              temperature_offset)

SEARCHED = {2.400e9: 40, 2.442e9: 30, 2.4835e9: 19}


def test_searched_channels_keep_their_codes():
    for freq, code in SEARCHED.items():
        assert channel_code(freq, SEARCHED) == code


@pytest.mark.parametrize("freq, code", [
    (2.421e9, 35),      # 40 - 10 * 21/42 = 35.0
    (2.410e9, 38),      # 37.62 rounds up
    (2.405e9, 39),      # 38.81
    (2.462e9, 25),      # 30 - 11 * 20/41.5 = 24.70
    (2.4725e9, 22),     # 24.43 rounds down
])
def test_other_channels_interpolate_between_the_two_nearest(freq, code):
    assert channel_code(freq, SEARCHED) == code


def test_interpolation_rounds_half_up():
    assert channel_code(2.421e9, {2.400e9: 40, 2.442e9: 31, 2.4835e9: 19}) == 36    # 35.5
    assert channel_code(2.421e9, {2.400e9: 31, 2.442e9: 40, 2.4835e9: 50}) == 36    # rising codes too


def test_the_searched_points_in_either_order():
    assert channel_code(2.462e9, dict(reversed(list(SEARCHED.items())))) == 25


@pytest.mark.parametrize("freq", [2.3999e9, 2.4836e9, float("nan")])
def test_a_channel_outside_the_band_fails(freq):
    with pytest.raises(MeasurementError):
        channel_code(freq, SEARCHED)


@pytest.mark.parametrize("searched", [
    {2.400e9: 40, 2.442e9: 30},                          # one missing
    {2.400e9: 40, 2.440e9: 30, 2.4835e9: 19},            # another frequency
    {2.400e9: 40, 2.442e9: 64, 2.4835e9: 19},            # a code past the top
    {2.400e9: 40, 2.442e9: 30.0, 2.4835e9: 19},          # not an integer
])
def test_bad_searched_codes_fail(searched):
    with pytest.raises(MeasurementError):
        channel_code(2.421e9, searched)


def test_the_band_edges_belong_to_the_outer_bands():
    assert [temperature_offset(t) for t in (-40, -5, -4.5, 27, 34.5, 35, 59.5, 60, 104.5, 105, 125)] == \
        [-1, -1, 0, 0, 0, 1, 1, 2, 2, 3, 3]
    assert temperature_offset(27, edges=(-10.0, 70.0), offsets=(-2, 0, 2)) == 0
    assert temperature_offset(-10, edges=(-10.0, 70.0), offsets=(-2, 0, 2)) == -2
    assert temperature_bands()[0][0] == -40.0 and temperature_bands()[-1][1] == 125.0


@pytest.mark.parametrize("temp", [-40.5, 125.5, float("nan")])
def test_a_temperature_outside_the_range_fails(temp):
    with pytest.raises(MeasurementError):
        temperature_offset(temp)


def test_an_ill_formed_table_fails():
    with pytest.raises(MeasurementError):
        temperature_offset(27, edges=(70.0, -10.0), offsets=(-2, 0, 2))
    with pytest.raises(MeasurementError):
        temperature_offset(27, edges=(-10.0, 70.0), offsets=(0, 2))


@pytest.mark.parametrize("code27, offset, code", [
    (1, -2, 0), (0, -4, 0), (2, -2, 0), (3, -2, 1),     # bottom end stop: never wraps to 63
    (62, 2, 63), (63, 4, 63), (61, 2, 63), (60, 2, 62),  # top end stop: never wraps to 0
    (32, 0, 32), (32, -3, 29), (32, 3, 35),
])
def test_the_sum_saturates_at_both_end_stops(code27, offset, code):
    assert saturate(code27, offset) == code


@pytest.mark.parametrize("code27, offset", [(64, 0), (-1, 0), (True, 0), (32, 1.0)])
def test_a_bad_code_or_offset_fails(code27, offset):
    with pytest.raises(MeasurementError):
        saturate(code27, offset)


def test_code_in_use():
    assert code_in_use(2.4835e9, {2.400e9: 13, 2.442e9: 6, 2.4835e9: 0}, -40) == 0
    assert code_in_use(2.400e9, {2.400e9: 62, 2.442e9: 55, 2.4835e9: 48}, 125) == 63
    assert code_in_use(2.421e9, SEARCHED, 27) == 35
    assert len(CHANNEL_SEARCH_HZ) == 3

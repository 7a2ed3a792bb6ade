import math

import pytest

from adc import predict

SLOPE = 1e-3
START = 1.0


def flat(ramp, start=START, slope=SLOPE):
    return [(start, slope)] * (256 // predict.DURATION[ramp])


def signal_falls(start=START, slope=SLOPE):
    return {ramp: flat(ramp, start, slope) for ramp in (1, 2, 3, 4)}


def code_for(c0, crossing, ms_en=True):
    reset_threshold = START - SLOPE * c0
    signal_threshold = START - SLOPE * crossing
    return predict.ideal_code(reset_threshold, signal_threshold, [(START, SLOPE)] * 4, signal_falls(), ms_en)


# KNOWN ANSWERS

def test_crossing_in_clocks():
    assert predict.crossing(1.0, 1e-3, 0.9875) == pytest.approx(12.5)


def test_counts_round_up_to_the_next_edge():
    assert predict.count(12.5, 4) == (13, False)
    assert predict.count(12.0, 4) == (12, False)


def test_dark_column_reads_zero():
    assert code_for(5.4, 5.4) == (0, 4, False)


@pytest.mark.parametrize("crossing, ramp", [(12.5, 4), (21.5, 4), (26.5, 3), (45.5, 3), (50.5, 2), (93.5, 2),
                                            (98.5, 1), (168.5, 1)])
def test_code_is_eight_times_the_difference_on_every_ramp(crossing, ramp):
    code, chosen, overflow = code_for(5.4, crossing)
    assert chosen == ramp
    assert code == 8 * (math.ceil(crossing) - 6)
    assert not overflow


def test_single_sample_mode_stays_on_ramp_one():
    assert code_for(5.4, 26.5, ms_en=False) == (8 * (27 - 6), 1, False)


def test_slower_ramp_crosses_later():
    # A 10% slower ramp 4 moves a 20-clock crossing to 22.2 clocks, so three more counts.
    falls = signal_falls()
    falls[4] = flat(4, slope=0.9e-3)
    code, ramp, _ = predict.ideal_code(START - 5.4e-3, START - 20e-3, [(START, SLOPE)] * 4, falls)
    assert ramp == 4
    assert code == 8 * 23 - 8 * 6


def test_higher_start_crosses_later():
    falls = signal_falls()
    falls[4] = flat(4, start=START + 2e-3)
    code, _, _ = predict.ideal_code(START - 5.4e-3, START - 12.5e-3, [(START, SLOPE)] * 4, falls)
    assert code == 8 * 15 - 8 * 6


def test_column_past_the_last_ramp_overflows():
    code, ramp, overflow = code_for(5.4, 260.0)
    assert (ramp, overflow) == (1, True)
    assert code == 8 * 252 - 8 * 6


# WORST ERROR

def test_worst_error_in_both_orders():
    assert predict.worst_error_lsb([10, 40], [10, 24]) == 2.0
    assert predict.worst_error_lsb([40, 10], [24, 10]) == 2.0
    assert predict.worst_error_lsb([10, 24], [10, 40]) == 2.0


# BAD INPUT

def test_missing_start_fails():
    with pytest.raises(ValueError):
        predict.crossing(None, SLOPE, 0.99)


def test_garbled_slope_fails():
    with pytest.raises(ValueError):
        predict.crossing(START, float("nan"), 0.99)
    with pytest.raises(ValueError):
        predict.crossing(START, -SLOPE, 0.99)


def test_missing_falls_fail():
    falls = signal_falls()
    falls[4] = falls[4][:3]
    with pytest.raises(ValueError):
        predict.ideal_code(START - 5e-3, START - 10e-3, [(START, SLOPE)] * 4, falls)


def test_unequal_lists_fail():
    with pytest.raises(ValueError):
        predict.worst_error_lsb([1, 2], [1])

import math

import pytest

from model.pumrange_model import (BlockFigures, code_error, convert, convert_sequence, counts_to_trip,
                                  interpolate, RAMP_COUNTS)

STEP = 0.0125


def ideal(**changes):
    values = dict(
        ramp_at_decision=[(k - 0.5) * STEP for k in range(1, RAMP_COUNTS + 1)],
        stage_gain=8.0,
        pedestal=0.2,
        held_offset={0.0: 0.0, 1.0: 0.0},
        threshold=0.08,
        trip_offset_held={0.0: 0.0, 1.0: 0.0},
        trip_offset_amp={0.0: 0.0, 1.0: 0.0},
    )
    values.update(changes)
    return BlockFigures(**values)


# KNOWN ANSWERS
def test_gain1_code_is_rounded_input_over_step():
    assert convert(0.500, ideal()) == (1, 40)
    assert convert(0.506, ideal()) == (1, 40)
    assert convert(0.507, ideal()) == (1, 41)


def test_gain8_code_removes_pedestal():
    assert convert(0.060, ideal()) == (0, 38)
    assert convert(0.0, ideal()) == (0, 0)


def test_factor_of_two_in_gain_moves_code():
    assert convert(0.030, ideal(stage_gain=4.0))[1] == 10
    assert convert(0.030, ideal(stage_gain=8.0))[1] == 19


def test_pedestal_sign_matters():
    assert convert(0.030, ideal(pedestal=-0.2)) == (0, 0)


def test_full_scale_saturates():
    assert convert(0.8, ideal()) == (1, 63)
    assert convert(0.79, ideal(), mode="gain8") == (0, 63)


def test_threshold_picks_range_and_forced_modes_ignore_it():
    assert convert(0.079, ideal())[0] == 0
    assert convert(0.081, ideal())[0] == 1
    assert convert(0.5, ideal(), mode="gain8")[0] == 0
    assert convert(0.01, ideal(), mode="gain1")[0] == 1
    assert convert(0.01, ideal(), selector_gain1=True)[0] == 1


def test_sequence_drops_at_once_and_returns_after_four_below():
    results = convert_sequence([0.060, 0.500, 0.060, 0.060, 0.060, 0.060, 0.060], ideal())
    assert [r for r, _ in results] == [0, 1, 1, 1, 1, 1, 0]
    assert results[2] == (1, 5) and results[6] == (0, 38)


def test_sample_above_restarts_the_count():
    results = convert_sequence([0.5, 0.06, 0.06, 0.06, 0.5, 0.06, 0.06, 0.06, 0.06, 0.06], ideal())
    assert [r for r, _ in results] == [1, 1, 1, 1, 1, 1, 1, 1, 1, 0]


def test_sequence_in_forced_mode_ignores_threshold():
    assert [r for r, _ in convert_sequence([0.5, 0.06], ideal(), mode="gain8")] == [0, 0]
    assert [r for r, _ in convert_sequence([0.06, 0.06], ideal(), mode="gain1")] == [1, 1]


def test_held_offset_shifts_gain1_code():
    assert convert(0.500, ideal(held_offset={0.0: 0.007, 1.0: 0.007})) == (1, 41)
    assert convert(0.500, ideal(held_offset={0.0: -0.007, 1.0: -0.007})) == (1, 39)


def test_trip_offset_delays_trip():
    counts, tripped = counts_to_trip(0.5, {0.0: 0.010, 1.0: 0.010}, ideal())
    assert tripped and counts == 42


def test_interpolation_between_levels():
    table = {0.1: 0.002, 0.5: 0.006}
    assert math.isclose(interpolate(table, 0.3), 0.004)
    assert interpolate(table, 0.0) == 0.002
    assert interpolate(table, 0.9) == 0.006


# WORST PICK
def test_code_error_takes_worst_in_either_order():
    measured = [(1, 40), (0, 38)]
    assert code_error(measured, [(1, 41), (0, 35)]) == (0, 3)
    assert code_error(measured, [(1, 37), (0, 39)]) == (0, 3)


def test_range_errors_counted():
    assert code_error([(1, 40), (1, 38)], [(1, 40), (0, 38)]) == (1, 0)


# BAD INPUT
def test_short_ramp_fails():
    with pytest.raises(ValueError):
        convert(0.5, ideal(ramp_at_decision=[0.1, 0.2]))


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        convert(0.5, ideal(stage_gain=float("nan")))
    with pytest.raises(ValueError):
        convert(0.5, ideal(pedestal="0.2"))


def test_missing_offsets_fail():
    with pytest.raises(ValueError):
        convert(0.5, ideal(trip_offset_amp={}))
    with pytest.raises(ValueError):
        convert(0.5, ideal(held_offset={}))


def test_falling_ramp_fails():
    ramp = [(k - 0.5) * STEP for k in range(1, RAMP_COUNTS + 1)]
    ramp[10] = ramp[9]
    with pytest.raises(ValueError):
        convert(0.5, ideal(ramp_at_decision=ramp))


def test_unpaired_results_fail():
    with pytest.raises(ValueError):
        code_error([(1, 40)], [])
    with pytest.raises(ValueError):
        convert(0.5, ideal(), mode="gain4")

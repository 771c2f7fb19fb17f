import numpy as np
import pytest

from meas.counts import count_errors, cycle_counts, ratio_in_force, safe_window
from meas.wave import WaveError

PERIOD = 0.4e-9
DELAY = 0.55e-9  # divider delay, more than one input period


def divided(ratios, first=30):
    vco = np.arange(400) * PERIOD + 1e-9
    marks = first + np.concatenate(([0], np.cumsum(ratios)))
    return vco, vco[marks] + DELAY


def test_counts_match_the_ratios():
    vco, div = divided([21, 29, 23, 24, 28, 29])
    assert list(cycle_counts(vco, div)) == [21, 29, 23, 24, 28, 29]


def test_no_error_when_the_request_matches():
    vco, div = divided([21, 29, 23, 24])
    assert count_errors(vco, div, [21, 29, 23, 24]) == 0


def test_one_cycle_off_by_one_is_one_error():
    vco, div = divided([21, 29, 22, 24])
    assert count_errors(vco, div, [21, 29, 23, 24]) == 1


def test_swapped_requests_are_two_errors():
    vco, div = divided([21, 29, 23, 24])
    assert count_errors(vco, div, [29, 21, 23, 24]) == 2


def test_doubled_ratio_is_caught():
    vco, div = divided([12, 12, 12])
    assert count_errors(vco, div, [24, 24, 24]) == 3


def test_ratio_in_force_is_the_word_present_at_the_edge():
    div = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    # a change 2 after an edge serves the cycle from the next edge on
    assert list(ratio_in_force(div, [12.0, 32.0], [29, 23], 21)) == [21, 21, 29, 29]


def test_ratio_in_force_change_exactly_at_an_edge_is_late():
    div = np.array([0.0, 10.0, 20.0])
    assert list(ratio_in_force(div, [10.0], [29], 21)) == [21, 21]


def test_safe_window_takes_the_wider_run_either_order():
    delays = [0, 1, 2, 3, 4, 5, 6, 7]
    assert safe_window(delays, [0, 0, 0, 0, 1, 0, 0, 1]) == (0.0, 3.0)
    assert safe_window(delays, [1, 0, 0, 1, 0, 0, 0, 0]) == (4.0, 7.0)


def test_safe_window_sorts_the_delays():
    assert safe_window([3, 1, 2, 0], [0, 0, 1, 0]) == (0.0, 1.0)


@pytest.mark.parametrize("vco, div", [
    ([], [1.0, 2.0]),
    ([0.0, 1.0, 2.0], [1.5]),
    ([0.0, 2.0, 1.0, 3.0], [0.5, 2.5]),
    ([0.0, np.nan, 2.0, 3.0], [0.5, 2.5]),
    ([1.0, 2.0, 3.0], [0.5, 2.5]),
    ([0.0, 1.0, 2.0, 3.0], [0.5, 10.0]),
])
def test_garbled_edges_fail(vco, div):
    with pytest.raises(WaveError):
        cycle_counts(vco, div)


def test_wrong_number_of_requests_fails():
    vco, div = divided([21, 29])
    with pytest.raises(WaveError):
        count_errors(vco, div, [21])


def test_non_positive_request_fails():
    vco, div = divided([21, 29])
    with pytest.raises(WaveError):
        count_errors(vco, div, [21, 0])


def test_all_delays_failing_fails():
    with pytest.raises(WaveError):
        safe_window([0, 1], [1, 2])


def test_mismatched_window_input_fails():
    with pytest.raises(WaveError):
        safe_window([0, 1, 2], [0, 0])

import numpy as np
import pytest

from benches import lockwin
from meas.wave import WaveError

VDD = 1.8
PERIOD = lockwin.PERIOD
SETTLE = 0.1e-9  # inwin takes each cycle's result this soon after the cycle's reference edge


def waveform(inside, errors):
    """Reference edges, per-cycle errors and an inwin that takes each cycle's result SETTLE after its edge."""
    count = len(inside)
    reference = (np.arange(count + 1) + 1) * PERIOD
    time, volts = [0.0], [VDD]
    for cycle, result in enumerate(inside):
        change = reference[cycle] + SETTLE
        time += [change, change + 50e-12]
        volts += [volts[-1], VDD if result else 0.0]
    time.append(reference[-1] + PERIOD)
    volts.append(volts[-1])
    return np.array(time), np.array(volts), reference, np.array(errors + [0.0])


def block_case(first_outside):
    """A held block of 40 cycles after 5 inside cycles: its first cycle outside when asked, the rest inside."""
    before, first = 2, 3
    inside = [True] * (before + first) + [not first_outside] + [True] * (lockwin.HELD_CYCLES - 1) + [False] * 3
    errors = [0.3e-9] * (before + first) + [-1.21e-9] * lockwin.HELD_CYCLES + [0.3e-9] * 3
    return waveform(inside, errors), [(first, -1.21e-9)], before


def test_block_counts_of_a_known_waveform():
    (time, inwin, reference, errors), blocks, before = block_case(first_outside=True)
    [(nominal, mean, count, run)] = lockwin.judge_blocks(time, inwin, reference, errors, blocks, before, VDD)
    assert nominal == -1.21e-9
    assert mean == pytest.approx(-1.21e-9)
    assert count == lockwin.HELD_CYCLES - 1
    assert run == lockwin.HELD_CYCLES - 1


def test_each_cycle_is_read_before_the_next_edge_not_its_own():
    # a read at the block's own edges would take the inside cycle before the block and miss the last one
    (time, inwin, reference, errors), blocks, before = block_case(first_outside=True)
    shifted = reference - PERIOD
    [(_, _, count, run)] = lockwin.judge_blocks(time, inwin, shifted, errors, blocks, before, VDD)
    assert (count, run) != (lockwin.HELD_CYCLES - 1, lockwin.HELD_CYCLES - 1)


def test_block_all_inside():
    (time, inwin, reference, errors), blocks, before = block_case(first_outside=False)
    [(_, _, count, run)] = lockwin.judge_blocks(time, inwin, reference, errors, blocks, before, VDD)
    assert count == run == lockwin.HELD_CYCLES


def test_block_off_its_nominal_fails():
    (time, inwin, reference, errors), blocks, before = block_case(first_outside=False)
    with pytest.raises(WaveError, match="reads"):
        lockwin.judge_blocks(time, inwin, reference, errors + 30e-12, blocks, before, VDD)


def test_undecided_read_fails():
    (time, inwin, reference, errors), blocks, before = block_case(first_outside=False)
    middle = reference[before + 3 + 10] - lockwin.READ_BEFORE
    inwin = np.where(np.abs(time - middle) < 2e-9, VDD / 2, inwin)
    with pytest.raises(WaveError, match="between 30 and 70"):
        lockwin.judge_blocks(time, inwin, reference, errors, blocks, before, VDD)


def test_block_past_the_last_edge_fails():
    (time, inwin, reference, errors), blocks, before = block_case(first_outside=False)
    with pytest.raises(WaveError, match="past the last"):
        lockwin.judge_blocks(time, inwin, reference[:-5], errors, blocks, before, VDD)


@pytest.mark.parametrize("run", [lockwin.LOCK_CYCLES - 1, 0])
def test_anchor_block_short_of_the_lock_count_fails(run):
    results = [(-0.8e-9, -0.8e-9, 40, 40), (0.8e-9, 0.8e-9, 40, run), (1.21e-9, 1.21e-9, 40, 40)]
    with pytest.raises(WaveError, match="never rise"):
        lockwin.anchor_holds(results)
    lockwin.anchor_holds([(0.8e-9, 0.8e-9, 40, lockwin.LOCK_CYCLES), (1.3e-9, 1.3e-9, 0, 0)])


def test_held_sequence_places_each_block_and_sign():
    sequence, blocks = lockwin.held_sequence()
    assert len(blocks) == 2 * len(lockwin.HELD)
    for first, nominal in blocks:
        assert sequence[first:first + lockwin.HELD_CYCLES] == [nominal] * lockwin.HELD_CYCLES
        assert abs(sequence[first + lockwin.HELD_CYCLES]) == lockwin.SETTLE_ERROR
    assert [nominal for _, nominal in blocks][:2] == [-lockwin.HELD[0], lockwin.HELD[0]]

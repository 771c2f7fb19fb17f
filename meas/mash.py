import numpy as np

from meas.wave import WaveError

WIDTH = 20
MODULUS = 1 << WIDTH
SEED = 1
RESET_RATIO = 25


def ratios(n_int, n_frac, cycles, seed=SEED):
    """Divider ratios N_int + y of the pipelined MASH 1-1-1, one a divided cycle, from reset."""
    if not 8 <= int(n_int) <= 31:
        raise WaveError(f"n_int {n_int} is outside 8 to 31")
    if not 0 <= int(n_frac) < MODULUS:
        raise WaveError(f"n_frac {n_frac} is outside 0 to 2^{WIDTH} - 1")
    if cycles < 1:
        raise WaveError("at least one cycle is needed")
    sums = [seed % MODULUS, 0, 0]
    carries = [0, 0, 0]
    delayed = [[0, 0], [0, 0], [0, 0]]
    found = np.empty(int(cycles), dtype=int)
    for index in range(int(cycles)):
        y = (delayed[0][1] + delayed[1][0] - delayed[1][1]
             + carries[2] - 2 * delayed[2][0] + delayed[2][1])
        found[index] = min(max(int(n_int) + y, 8), 31)
        inputs = [int(n_frac), sums[0], sums[1]]
        for stage in range(3):
            delayed[stage] = [carries[stage], delayed[stage][0]]
            total = sums[stage] + inputs[stage]
            carries[stage], sums[stage] = total >> WIDTH, total % MODULUS
    return found


def codes(ratio):
    """Divider code (p, pext) for a ratio of 8 to 31."""
    ratio = np.asarray(ratio)
    if np.any((ratio < 8) | (ratio > 31)):
        raise WaveError("a ratio lies outside 8 to 31")
    return ratio % 16, (ratio < 16).astype(int)


def ratio_of(p, pext):
    """Ratio that the divider makes from a code (p, pext)."""
    p = np.asarray(p)
    pext = np.asarray(pext)
    if np.any((p < 0) | (p > 15)) or np.any((pext != 0) & (pext != 1)):
        raise WaveError("p must lie in 0 to 15 and pext be 0 or 1")
    return np.where(pext == 1, 8 + p % 8, 16 + p)


def fraction_code(n):
    """Integer part and 20-bit fraction nearest to a ratio N."""
    n_int = int(np.floor(n))
    return n_int, int(round((n - n_int) * MODULUS))


def phase_walk(sequence, n):
    """Displacement of each divided edge from its ideal place, in oscillator cycles."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.size == 0:
        raise WaveError("an empty ratio sequence has no phase walk")
    return np.cumsum(sequence - float(n))


def sampled_ratios(time, p_volts, pext_volts, instants, vdd, margin=0.25):
    """Ratios read from the code waveforms (p_volts lists p3 to p0) at the given instants."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(p_volts) != 4:
        raise WaveError(f"four p waveforms are needed, got {len(p_volts)}")
    if instants.size == 0:
        raise WaveError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveError("a sampling instant lies outside the waveform")
    levels = []
    for volts in list(p_volts) + [pext_volts]:
        volts = np.asarray(volts, dtype=float)
        if volts.shape != time.shape:
            raise WaveError("a code waveform and the time scale differ in length")
        sampled = np.interp(instants, time, volts)
        between = np.abs(sampled - vdd / 2) < margin * vdd
        if np.any(between):
            first = instants[np.argmax(between)]
            raise WaveError(f"a code bit is between levels at {first:.4g} s")
        levels.append((sampled > vdd / 2).astype(int))
    p = 8 * levels[0] + 4 * levels[1] + 2 * levels[2] + levels[3]
    return ratio_of(p, levels[4])


def latest_change(time, waves, level, clock_edges):
    """Longest time from a clock edge to the next crossing of level by any of the waves."""
    from meas.edges import crossings

    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if clock_edges.size == 0:
        raise WaveError("no clock edges")
    worst = None
    for volts in waves:
        for direction in ("rise", "fall"):
            found = crossings(time, volts, level, direction)
            found = found[found > clock_edges[0]]
            if found.size == 0:
                continue
            previous = clock_edges[np.searchsorted(clock_edges, found) - 1]
            delay = float(np.max(found - previous))
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise WaveError("no code bit changed after the first clock edge")
    return worst

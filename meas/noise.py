import math

import numpy as np
from scipy import signal

from meas.wave import WaveError
from model import loop_eq

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND = (10e3, 50e6)


def _spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise WaveError("a spectrum needs equal arrays of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise WaveError("a spectrum point is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise WaveError("spectrum frequencies must be positive and ascending")
    if np.any(density < 0):
        raise WaveError("a noise density is negative")
    return freq, density


# SPECTRA AND JITTER
def grid(band=BAND, points=400):
    return np.geomspace(band[0], band[1], points)


def dbc(density):
    """L(f) in dBc/Hz of a single-sided phase density (rad^2/Hz)."""
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float), 1e-300) / 2)


def density_of_dbc(level):
    return 2 * 10 ** (np.asarray(level, dtype=float) / 10)


def jitter(freq, density, carrier, band=BAND):
    """rms jitter (s) of a single-sided phase density (rad^2/Hz) integrated over band, the density
    taken linear in log f between its points."""
    freq, density = _spectrum(freq, density)
    if carrier <= 0:
        raise WaveError("the carrier must be positive")
    if band[0] < freq[0] * (1 - 1e-9) or band[1] > freq[-1] * (1 + 1e-9) or band[0] >= band[1]:
        raise WaveError(f"the spectrum {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover {band[0]:.3g} to {band[1]:.3g} Hz")
    inside = np.geomspace(band[0], band[1], 4000)
    values = np.interp(np.log(inside), np.log(freq), density)
    return math.sqrt(np.trapezoid(values, inside)) / (2 * math.pi * carrier)


def combine(rms):
    """Root sum of squares of uncorrelated rms values."""
    values = np.asarray(list(rms), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise WaveError("rms values must be finite and not negative")
    return float(math.sqrt(np.sum(values ** 2)))


def largest(figures):
    """Name and value of the largest of a {name: value} table."""
    if not figures:
        raise WaveError("no figures to compare")
    name = max(figures, key=lambda key: figures[key])
    return name, float(figures[name])


# TRANSFERS THROUGH THE LOOP
def reference_transfer(loop, freq):
    """|output phase / reference phase|^2, N at low frequency."""
    return np.abs(loop_eq.closed_loop(loop, freq)) ** 2


def pump_transfer(loop, freq):
    """|output phase / pump noise current|^2 (rad^2/A^2): the current stands for a reference phase of
    2 pi i / Icp."""
    return reference_transfer(loop, freq) * (2 * math.pi / loop.icp) ** 2


def oscillator_transfer(loop, freq):
    """|1 / (1 + T)|^2, the high pass that the loop puts on the oscillator's own phase."""
    return np.abs(1 / (1 + loop_eq.open_loop(loop, freq))) ** 2


def tuning_transfer(loop, freq, gain=None):
    """|output phase / voltage at the tuning input|^2 (rad^2/V^2) for a voltage that moves the
    frequency by gain Hz/V (Kvco unless given), with the loop closed."""
    gain = loop.kvco if gain is None else gain
    freq = np.asarray(freq, dtype=float)
    return (gain / freq) ** 2 * oscillator_transfer(loop, freq)


def filter_resistor_voltages(lpf, freq):
    """|vtune / e|^2 for a unit voltage in series with R1 and with R3, the pump open: the two
    node equations at the pump output and at vtune, solved at each frequency."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y1 = 1 / (lpf.r1 + 1 / (s * lpf.c1))
    g3 = 1 / lpf.r3
    y2, y3 = s * lpf.c2, s * lpf.c3
    determinant = (y2 + y1 + g3) * (g3 + y3) - g3 * g3
    # e1: sources y1 e1 into the pump node; e3: sources g3 e3 into vtune and takes it from the pump node
    vtune_r1 = g3 * y1 / determinant
    vtune_r3 = ((y2 + y1 + g3) * g3 - g3 * g3) / determinant
    return np.abs(vtune_r1) ** 2, np.abs(vtune_r3) ** 2


def thermal(resistance, celsius):
    return 4 * BOLTZMANN * (celsius + KELVIN) * resistance


# MODULATOR
def modulator_walk_density(ratios, n, fref, segment=1 << 14):
    """Single-sided density (rad^2/Hz) of the divider's phase walk in oscillator radians, from a
    ratio sequence, by Welch's method with a Hann window, and its frequencies."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size < 2 * segment:
        raise WaveError(f"{ratios.size} ratios are too few for segments of {segment}")
    walk = 2 * math.pi * np.cumsum(ratios - n)
    freq, density = signal.welch(walk - np.mean(walk), fs=fref, window="hann", nperseg=segment,
                                 detrend="linear", scaling="density")
    return freq[1:], density[1:]


def mash_density(freq, fref, order=3):
    """Closed form of the same density for a MASH of the given order with a white quantiser:
    (2 pi)^2 / (12 fref) * 2 * (2 sin(pi f / fref))^(2 (order - 1))."""
    freq = np.asarray(freq, dtype=float)
    return (2 * math.pi) ** 2 / (12 * fref) * 2 * (2 * np.sin(math.pi * freq / fref)) ** (2 * (order - 1))


def modulator_transfer(loop, freq):
    """|output phase / divider walk in oscillator radians|^2."""
    return reference_transfer(loop, freq) / loop.n ** 2


def interpolate_density(freq, source_freq, density):
    """A measured density at other frequencies, linear in log-log."""
    source_freq, density = _spectrum(source_freq, density)
    freq = np.asarray(freq, dtype=float)
    if freq.min() < source_freq[0] or freq.max() > source_freq[-1]:
        raise WaveError("the density does not cover the frequencies asked for")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(freq), np.log(source_freq), np.log(floor)))


# IMPULSE SENSITIVITY
def kick_shifts(kicked, reference, kicks, settle, carrier):
    """Phase shift (rad) added by each kick, from the rising crossings of a kicked run and of the same
    run without kicks. Each kick's shift is the mean phase difference over the crossings from settle
    after it to the next kick (or the record's end), less the same mean after the kick before."""
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicked.ndim != 1 or kicked.shape != reference.shape or kicked.size < 4:
        raise WaveError(f"{kicked.size} and {reference.size} crossings do not pair")
    if np.any(np.abs(kicked - reference) > 0.25 / carrier):
        raise WaveError("a kicked crossing lies over a quarter period from its reference")
    if kicks.size < 1 or np.any(np.diff(kicks) <= settle):
        raise WaveError("the kicks must ascend, further apart than the settling time")
    difference = -2 * math.pi * carrier * (kicked - reference)
    ends = np.append(kicks[1:], reference[-1] + 1e-15)
    levels = []
    for start, end in zip(kicks, ends):
        chosen = (reference >= start + settle) & (reference < end)
        if chosen.sum() < 2:
            raise WaveError(f"fewer than two crossings settle after the kick at {start * 1e9:.3f} ns")
        levels.append(float(np.mean(difference[chosen])))
    before = reference < kicks[0]
    if before.sum() < 2:
        raise WaveError("fewer than two crossings before the first kick")
    base = float(np.mean(difference[before]))
    return np.diff(np.array([base] + levels))


def kick_phases(reference, kicks):
    """Phase of the oscillation (rad, 0 at a rising crossing) at each kick, from the unkicked run."""
    reference = np.asarray(reference, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    index = np.searchsorted(reference, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= reference.size):
        raise WaveError("a kick lies outside the crossings")
    return 2 * math.pi * (kicks - reference[index]) / (reference[index + 1] - reference[index])


def fit_isf(phases, sensitivity, harmonics=6):
    """Fourier coefficients (offset, then a cosine and a sine a harmonic) of a periodic sensitivity
    sampled at the given phases, by least squares."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or phases.size < 2 * harmonics + 1:
        raise WaveError(f"{phases.size} kicks cannot fit {harmonics} harmonics")
    if not np.all(np.isfinite(sensitivity)):
        raise WaveError("a kick's sensitivity is not finite")
    return np.linalg.lstsq(_basis(phases, harmonics), sensitivity, rcond=None)[0]


def isf_at(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phases, dtype=float), harmonics) @ np.asarray(coefficients)


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.array(columns).T


def cyclostationary_density(freq, sensitivity, white, flicker=None):
    """Single-sided phase density (rad^2/Hz) of a free-running oscillator from one noise current.

    sensitivity  phase shift per unit charge (rad/C) at points evenly spread over one cycle
    white        the current's white density (A^2/Hz) at the same points
    flicker      None, or the density in excess of white at each point (rows) and frequency (columns)

    The white part gives mean(h^2 S) / (2 pi f)^2, the Hajimiri-Lee form with h = Gamma / q_max. The
    excess near DC is taken as one process whose amplitude follows the bias, so it is carried by the
    mean of h sqrt(S), squared."""
    freq = np.asarray(freq, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.shape != white.shape or sensitivity.size < 4:
        raise WaveError("the sensitivity and the noise need equal samples over the cycle")
    if np.any(white < 0) or not np.all(np.isfinite(white)):
        raise WaveError("a noise density is negative or not finite")
    rate = np.full(freq.shape, float(np.mean(sensitivity ** 2 * white)))
    if flicker is not None:
        flicker = np.asarray(flicker, dtype=float)
        if flicker.shape != (sensitivity.size, freq.size):
            raise WaveError("the flicker table does not match the cycle points and frequencies")
        rate = rate + np.mean(sensitivity[:, None] * np.sqrt(np.maximum(flicker, 0.0)), axis=0) ** 2
    return rate / (2 * math.pi * freq) ** 2


# SPURS
def tone_levels(phase, rate, tones, bins=2):
    """Sideband level (dBc) of each tone (Hz) on a sampled phase record (rad), through a Hann
    window. The power within bins of the tone's nearest bin is summed, so a tone between bins reads
    its whole main lobe, and the window's energy is divided out. A phase tone of peak amplitude A
    gives sidebands of 20 log10(A / 2) dBc."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 64 or not np.all(np.isfinite(phase)):
        raise WaveError("the phase record needs 64 finite samples or more")
    if rate <= 0:
        raise WaveError("the sample rate must be positive")
    count = phase.size
    window = signal.windows.hann(count, sym=False)
    spectrum = np.fft.rfft((phase - np.mean(phase)) * window)
    power = np.abs(spectrum) ** 2
    found = []
    for tone in np.atleast_1d(tones):
        index = int(round(tone * count / rate))
        if index - bins < 1 or index + bins >= power.size:
            raise WaveError(f"a tone at {tone:.4g} Hz lies too near DC or the Nyquist frequency of the record")
        amplitude = 2 * math.sqrt(np.sum(power[index - bins:index + bins + 1]) / (count * np.sum(window ** 2)))
        found.append(20 * math.log10(max(amplitude, 1e-15) / 2))
    return np.array(found)


def fractional_spur(phase, rate, spacing, highest=None, margin=15.0, span=24):
    """Largest tone (dBc) at the multiples of spacing up to highest (Nyquist unless given) that stands
    margin dB above the median of the bins within span of it, the tones' own main lobes left out.
    A bin of white noise passes 15 dB over its median once in about 3e9, so a few hundred multiples
    of noise alone do not make a spur.

    Returns the level, its frequency and True, or, when no multiple stands out, the highest level that
    any of them reads, its frequency and False: the spurs then lie below the noise of the record."""
    highest = rate / 2 if highest is None else highest
    phase = np.asarray(phase, dtype=float)
    count = phase.size
    resolution = rate / max(count, 1)
    if spacing < 5 * resolution:
        raise WaveError(f"the record resolves {resolution:.4g} Hz, too coarse for spurs {spacing:.4g} Hz apart")
    tones = spacing * np.arange(1, int((highest - (span + 3) * resolution) // spacing) + 1)
    if tones.size == 0:
        raise WaveError("no multiple of the spacing lies below the highest frequency")
    levels = tone_levels(phase, rate, tones)
    window = signal.windows.hann(count, sym=False)
    power = np.abs(np.fft.rfft((phase - np.mean(phase)) * window)) ** 2
    centres = np.round(tones / resolution).astype(int)
    lobes = np.zeros(power.size, dtype=bool)
    for centre in centres:
        lobes[max(centre - 2, 0):centre + 3] = True
    standing = []
    for centre in centres:
        near = np.arange(max(centre - span, 1), min(centre + span + 1, power.size))
        floor = np.median(power[near[~lobes[near]]])
        standing.append(10 * np.log10(power[centre] / floor) >= margin if floor > 0 else True)
    standing = np.array(standing)
    if standing.any():
        index = int(np.flatnonzero(standing)[np.argmax(levels[standing])])
        return float(levels[index]), float(tones[index]), True
    index = int(np.argmax(levels))
    return float(levels[index]), float(tones[index]), False


def output_phase(times, counts, n, fref):
    """Excess phase (rad) of the oscillator at each divided edge: the oscillator cycles counted from
    the first edge less n fref times the elapsed time, with the line through it removed. counts holds
    the ratio of each divided cycle between successive edges, which the edge times must bear out."""
    times = np.asarray(times, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if times.ndim != 1 or times.size < 64 or counts.shape != (times.size - 1,):
        raise WaveError(f"{times.size} edges and {counts.size} ratios do not pair")
    if not (np.all(np.isfinite(times)) and np.all(np.diff(times) > 0)):
        raise WaveError("the edge times are not finite and ascending")
    carrier = n * fref
    if np.any(np.round(np.diff(times) * carrier) != counts):
        raise WaveError("the divided periods do not match the ratios given for them")
    elapsed = times - times[0]
    phase = 2 * math.pi * (np.concatenate([[0.0], np.cumsum(counts)]) - carrier * elapsed)
    return phase - np.polyval(np.polyfit(elapsed, phase, 1), elapsed)

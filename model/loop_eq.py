import dataclasses
import itertools
import math

import numpy as np
from scipy import optimize, signal


class LoopError(ValueError):
    pass


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise LoopError(f"{name} must be positive and finite, not {value}")
    return value


@dataclasses.dataclass(frozen=True)
class Filter:
    r1: float  # ohm, in series with c1
    c1: float  # F
    c2: float  # F, shunt at the pump output
    r3: float  # ohm
    c3: float  # F, vtune across it

    def __post_init__(self):
        for field in dataclasses.fields(self):
            _positive(field.name, getattr(self, field.name))

    def scaled(self, resistance=1.0, capacitance=1.0):
        return Filter(self.r1 * resistance, self.c1 * capacitance, self.c2 * capacitance,
                      self.r3 * resistance, self.c3 * capacitance)


@dataclasses.dataclass(frozen=True)
class Loop:
    icp: float  # A
    kvco: float  # Hz/V
    n: float
    lpf: Filter

    def __post_init__(self):
        for name in ("icp", "kvco", "n"):
            _positive(name, getattr(self, name))
        if not isinstance(self.lpf, Filter):
            raise LoopError("lpf must be a Filter")


# FILTER
def impedance_polynomials(lpf):
    """Transimpedance from pump current to vtune as (numerator, denominator) in s, highest power first.

    Z(s) = (1 + s R1 C1) / (s [a0 + a1 s + a2 s^2]) with
    a0 = C1 + C2 + C3, a1 = R3 C3 (C1 + C2) + R1 C1 (C2 + C3), a2 = R1 C1 C2 R3 C3.
    """
    r1, c1, c2, r3, c3 = lpf.r1, lpf.c1, lpf.c2, lpf.r3, lpf.c3
    a0 = c1 + c2 + c3
    a1 = r3 * c3 * (c1 + c2) + r1 * c1 * (c2 + c3)
    a2 = r1 * c1 * c2 * r3 * c3
    return np.array([r1 * c1, 1.0]), np.array([a2, a1, a0, 0.0])


def impedance(lpf, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    numerator, denominator = impedance_polynomials(lpf)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


# LOOP
def open_loop_polynomials(loop):
    """T(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N."""
    numerator, denominator = impedance_polynomials(loop.lpf)
    return loop.icp * loop.kvco * numerator, loop.n * np.polymul(denominator, [1.0, 0.0])


def open_loop(loop, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    numerator, denominator = open_loop_polynomials(loop)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def closed_loop_polynomials(loop):
    """Reference phase to output phase, N T / (1 + T)."""
    numerator, denominator = open_loop_polynomials(loop)
    return loop.n * numerator, np.polyadd(denominator, numerator)


def closed_loop(loop, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    numerator, denominator = closed_loop_polynomials(loop)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def _span(loop):
    """Frequency range that holds every feature of the loop, from its time constants."""
    lpf = loop.lpf
    corners = [1 / (2 * np.pi * lpf.r1 * lpf.c1), 1 / (2 * np.pi * lpf.r3 * lpf.c3),
               loop.icp * loop.kvco * lpf.r1 / (2 * np.pi * loop.n)]
    return min(corners) / 1e3, max(corners) * 1e3


def crossover(loop):
    """Frequency where |T| falls through 1."""
    low, high = _span(loop)
    gain = lambda f: math.log(abs(open_loop(loop, f)))
    if gain(low) <= 0 or gain(high) >= 0:
        raise LoopError("no gain crossover inside the loop's span")
    return math.exp(optimize.brentq(lambda logf: gain(math.exp(logf)), math.log(low), math.log(high), xtol=1e-12))


def phase_margin(loop):
    return 180.0 + math.degrees(np.angle(open_loop(loop, crossover(loop))))


def _relative_db(loop, frequency):
    return 20 * np.log10(np.abs(closed_loop(loop, frequency)) / loop.n)


def peak(loop, points=4000):
    """Frequency and height in dB of the largest closed-loop magnitude relative to its DC value N."""
    low, high = _span(loop)
    frequency = np.geomspace(low, high, points)
    level = _relative_db(loop, frequency)
    index = int(np.argmax(level))
    if index in (0, points - 1):
        return frequency[index], max(float(level[index]), 0.0)
    result = optimize.minimize_scalar(lambda logf: -_relative_db(loop, math.exp(logf)),
                                      bounds=(math.log(frequency[index - 1]), math.log(frequency[index + 1])),
                                      method="bounded", options={"xatol": 1e-9})
    return math.exp(result.x), max(-float(result.fun), float(level[index]), 0.0)


def peaking_db(loop):
    return peak(loop)[1]


def bandwidth(loop):
    """-3 dB frequency of the closed loop, searched above its peak."""
    start, _ = peak(loop)
    _, high = _span(loop)
    excess = lambda logf: _relative_db(loop, math.exp(logf)) + 10 * math.log10(2)
    if excess(math.log(start)) <= 0 or excess(math.log(high)) >= 0:
        raise LoopError("closed loop has no -3 dB point inside the loop's span")
    return math.exp(optimize.brentq(excess, math.log(start), math.log(high), xtol=1e-12))


def error_step(loop, time):
    """Phase error after a reference phase step of 1, the step response of 1 / (1 + T)."""
    numerator, denominator = open_loop_polynomials(loop)
    system = signal.lti(denominator, np.polyadd(denominator, numerator))
    _, response = signal.step(system, T=np.asarray(time, dtype=float))
    return response


def overshoot(loop, periods=40):
    """Largest excursion of the phase error past zero after a unit reference phase step."""
    time = np.linspace(0, periods / bandwidth(loop), 20001)
    return max(0.0, -float(np.min(error_step(loop, time))))


# SECOND-ORDER LIMIT
def natural_frequency(loop):
    """omega_n and zeta of the loop with C2 and C3 taken to zero (rad/s, no unit)."""
    lpf = loop.lpf
    omega = math.sqrt((loop.icp / (2 * np.pi)) * (2 * np.pi * loop.kvco) / (loop.n * lpf.c1))
    return omega, lpf.r1 * lpf.c1 * omega / 2


# SIZING
def size(icp, kvco, n, target_bandwidth, zero_ratio=10.0, pole_ratio=4.0, r3_ratio=0.8, c3_ratio=0.2):
    """Filter whose closed-loop -3 dB bandwidth is target_bandwidth.

    The zero 1/(R1 C1) sits zero_ratio below crossover, the pole of R1 with C1 C2 in series
    pole_ratio above it, and R3 = r3_ratio R1, C3 = c3_ratio C2. With every time constant tied to
    crossover, the response scales with crossover alone, so one normalised loop fixes the sizes.
    """
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n), ("target_bandwidth", target_bandwidth),
                        ("zero_ratio", zero_ratio), ("pole_ratio", pole_ratio),
                        ("r3_ratio", r3_ratio), ("c3_ratio", c3_ratio)):
        _positive(name, value)
    if zero_ratio * pole_ratio <= 1:
        raise LoopError("the pole must sit above the zero")

    def shaped(crossing, r1):
        omega = 2 * np.pi * crossing
        c1 = zero_ratio / (omega * r1)
        series = 1 / (omega * pole_ratio * r1)  # C1 C2 / (C1 + C2)
        if series >= c1:
            raise LoopError("pole_ratio and zero_ratio leave no room for C2")
        c2 = series * c1 / (c1 - series)
        return Filter(float(r1), float(c1), float(c2), float(r3_ratio * r1), float(c3_ratio * c2))

    # impedance scales with R1 at fixed time constants, so R1 sets |T| = 1 at the crossing directly
    crossing = 1.0
    lpf = shaped(crossing, 1.0)
    gain = abs(open_loop(Loop(icp, kvco, n, lpf), crossing))
    lpf = shaped(crossing, 1.0 / gain)
    measured = bandwidth(Loop(icp, kvco, n, lpf))

    # the same shape at a scaled crossover scales the bandwidth by the same factor
    crossing = target_bandwidth / measured
    lpf = shaped(crossing, 1.0)
    gain = abs(open_loop(Loop(icp, kvco, n, lpf), crossing))
    return shaped(crossing, 1.0 / gain)


# GRID
KVCO_RANGE = (38e6, 85e6)
ICP_R1_RANGE = (0.92, 1.08)
R1_C1_RANGE = (0.74, 1.35)
N_RANGE = (24.68, 25.8)


def evaluate(icp, lpf, kvco=KVCO_RANGE, icp_r1=ICP_R1_RANGE, r1_c1=R1_C1_RANGE, n=N_RANGE, points=5):
    """Bandwidth and peaking over a grid of Kvco, Icp R1, R1 C1 and N.

    Each argument is a (low, high) pair spread over points values, or any longer sequence used as
    given. Icp R1 scales the pump current against every resistor, and R1 C1 scales every capacitor,
    so the loop's shape follows the two products exactly as it does across the res and cap corners.
    """
    axes = [_axis(name, values, points) for name, values in
            (("kvco", kvco), ("icp_r1", icp_r1), ("r1_c1", r1_c1), ("n", n))]
    rows = []
    for gain, product, time_constant, ratio in itertools.product(*axes):
        loop = Loop(icp * product, gain, ratio, lpf.scaled(capacitance=time_constant))
        rows.append({"kvco": gain, "icp_r1": product, "r1_c1": time_constant, "n": ratio,
                     "bandwidth": bandwidth(loop), "peaking_db": peaking_db(loop),
                     "phase_margin": phase_margin(loop)})
    return summary(rows)


def _axis(name, values, points):
    values = [_positive(name, value) for value in np.atleast_1d(values)]
    if len(values) == 2 and points > 2:
        return list(np.linspace(values[0], values[1], points))
    return values


def summary(rows):
    """Worst figures of a list of grid rows, with the row that gave each."""
    if not rows:
        raise LoopError("no grid rows to summarise")
    low = min(rows, key=lambda row: row["bandwidth"])
    high = max(rows, key=lambda row: row["bandwidth"])
    peaked = max(rows, key=lambda row: row["peaking_db"])
    margin = min(rows, key=lambda row: row["phase_margin"])
    return {"bw_min": low["bandwidth"], "bw_max": high["bandwidth"], "peaking_max": peaked["peaking_db"],
            "phase_margin_min": margin["phase_margin"], "at_bw_min": low, "at_bw_max": high,
            "at_peaking_max": peaked, "rows": rows}


FIRST_CUT = Filter(r1=9.2e3, c1=300e-12, c2=7.6e-12, r3=7.4e3, c3=1.5e-12)
FIRST_CUT_ICP = 200e-6


def measured(icp, kvcos, n, extra_c3=0.0):
    """Crossover, zero, bandwidth, peaking and phase margin of the kit filter at measured pump currents
    and oscillator gains; extra_c3 is the oscillator's own load on vtune, in parallel with C3."""
    lpf = dataclasses.replace(FIRST_CUT, c3=FIRST_CUT.c3 + extra_c3)
    rows = []
    for kvco in kvcos:
        loop = Loop(icp, kvco, n, lpf)
        rows.append({"kvco": kvco, "crossover": crossover(loop), "zero": 1 / (2 * np.pi * lpf.r1 * lpf.c1),
                     "bandwidth": bandwidth(loop), "peaking_db": peaking_db(loop),
                     "phase_margin": phase_margin(loop)})
    return rows


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="loop equations over the first-cut filter")
    parser.add_argument("--icp", type=float, help="measured pump current (A)")
    parser.add_argument("--kvco", type=float, nargs="+", help="measured oscillator gains at the lock points (Hz/V)")
    parser.add_argument("--n", type=float, default=25.3)
    parser.add_argument("--extra-c3", type=float, default=0.0, help="oscillator load on vtune (F)")
    args = parser.parse_args(argv)
    if args.icp is not None or args.kvco is not None:
        if args.icp is None or not args.kvco:
            parser.error("--icp and --kvco go together")
        print("| Kvco (MHz/V) | zero (kHz) | crossover (MHz) | bandwidth (MHz) | peaking (dB) | phase margin (deg) |")
        print("|---|---|---|---|---|---|")
        for row in measured(args.icp, args.kvco, args.n, args.extra_c3):
            print(f"| {row['kvco'] / 1e6:.0f} | {row['zero'] / 1e3:.1f} | {row['crossover'] / 1e6:.3f} | "
                  f"{row['bandwidth'] / 1e6:.3f} | {row['peaking_db']:.2f} | {row['phase_margin']:.1f} |")
        return

    loop = Loop(FIRST_CUT_ICP, 60e6, 25.3, FIRST_CUT)
    print(f"first cut at Kvco 60 MHz/V, N 25.3: crossover {crossover(loop) / 1e6:.3f} MHz, "
          f"phase margin {phase_margin(loop):.1f} deg, bandwidth {bandwidth(loop) / 1e6:.3f} MHz, "
          f"peaking {peaking_db(loop):.2f} dB")
    grids = {
        "full grid": {},
        "Kvco 45-80, N 25, Icp R1 nominal": dict(kvco=(45e6, 80e6), n=[25.0], icp_r1=[1.0]),
        "Kvco 38 only": dict(kvco=[38e6]),
        "Kvco 85 only": dict(kvco=[85e6]),
    }
    # a pump trim of 2 or 4 steps by band leaves Kvco Icp within a fraction of the Kvco spread
    for steps in (2, 4):
        ratio = (KVCO_RANGE[1] / KVCO_RANGE[0]) ** (1 / steps)
        grids[f"pump trim of {steps} steps"] = dict(kvco=(60e6 / math.sqrt(ratio), 60e6 * math.sqrt(ratio)))
    for name, axes in grids.items():
        result = evaluate(FIRST_CUT_ICP, FIRST_CUT, **axes)
        print(f"{name}: bandwidth {result['bw_min'] / 1e6:.3f} to {result['bw_max'] / 1e6:.3f} MHz, "
              f"peaking up to {result['peaking_max']:.2f} dB, phase margin down to {result['phase_margin_min']:.1f} deg")
    sized = size(FIRST_CUT_ICP, 60e6, 25.3, 1.0e6)
    result = evaluate(FIRST_CUT_ICP, sized)
    print(f"sized for 1 MHz: R1 {sized.r1:.4g}, C1 {sized.c1:.4g}, C2 {sized.c2:.4g}, R3 {sized.r3:.4g}, "
          f"C3 {sized.c3:.4g}; full grid {result['bw_min'] / 1e6:.3f} to {result['bw_max'] / 1e6:.3f} MHz, "
          f"{result['peaking_max']:.2f} dB")


if __name__ == "__main__":
    main()

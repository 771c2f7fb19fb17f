import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import duty, spice, wave

TANK_DC = 1.3  # VREG on the coil centre tap
TANK_OHMS = 150  # parallel loss of the tank at resonance, a side
LOAD = "250f"  # the specified 200 fF plus 50 fF of wire
# rate and swing a side, run one after the other in one transient; each change falls on a zero crossing
CASES = ((2.46e9, 0.3), (2.58e9, 0.3), (2.58e9, 0.6), (2.46e9, 0.6), (2.46e9, 0.9), (2.58e9, 0.9))
FIRST_SETTLE = 200e-9  # at ss and -40 C the duty reaches its steady value about 200 ns after the start
NEXT_SETTLE = 5e-9  # after a change of rate or swing
PERIODS = 30
STEPS = 40  # time steps an input period


class Schedule:
    """Start, measuring window and end of each case, in whole input cycles."""

    def __init__(self, cases=CASES):
        self.cases = list(cases)
        if not self.cases or any(not (rate > 0 and amplitude > 0) for rate, amplitude in self.cases):
            raise wave.WaveError(f"cases need a positive rate and swing each: {self.cases}")
        self.starts, self.windows = [], []
        time = 0.0
        for index, (rate, _) in enumerate(self.cases):
            settle = np.ceil((FIRST_SETTLE if index == 0 else NEXT_SETTLE) * rate)
            self.starts.append(time)
            begin = time + settle / rate
            time = begin + PERIODS / rate
            self.windows.append((begin, time))
        self.stop = time

    def phase(self):
        """Tank phase in cycles as an expression of time, continuous at every change of rate."""
        terms = []
        for (rate, _), start, (_, end) in zip(self.cases, self.starts, self.windows):
            terms.append(f"{rate:.6g}*(min(max(time,{start:.12g}),{end:.12g})-{start:.12g})")
        return "+".join(terms)

    def swing(self):
        terms = [f"{self.cases[0][1]}"]
        for (_, before), (_, after), start in zip(self.cases, self.cases[1:], self.starts[1:]):
            terms.append(f"{after - before:+.6g}*u(time-{start:.12g})")
        return "".join(terms)


def deck(header, netlist, schedule, vdd, wavefile):
    top = max(rate for rate, _ in schedule.cases)
    tank = f"({schedule.swing()})*sin(2*pi*({schedule.phase()}))"
    return "\n".join([
        "* output buffer from a tank-like source",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES AND BIAS",
        f"Vsupply vdd 0 {vdd}",
        "Vbuf vdd vdd_buf 0",
        "Ren vdd en 300",
        "Xbias vdd 0 en ib_cp ib_pfd ib_mmd ib_outbuf ib_vco ib_ldo ib_lockwin vref vmid bias",
        "Cvmid vmid 0 1p",
        # each stands for the consumer's own diode
        *(f"X{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1"
          for name in ("ib_cp", "ib_pfd", "ib_mmd", "ib_vco", "ib_ldo", "ib_lockwin")),
        "",
        "* TANK",
        f"Btp tp 0 v={TANK_DC}+{tank}",
        f"Btn tn 0 v={TANK_DC}-{tank}",
        f"Rtp tp inp {TANK_OHMS}",
        f"Rtn tn inn {TANK_OHMS}",
        "",
        "Xbuf vdd_buf 0 inp inn ib_outbuf out outbuf",
        f"Cload out 0 {LOAD}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save out inp tp vbuf#branch",
        f"tran {1 / top / STEPS:.4g} {schedule.stop:.6g} 0 {1 / top / STEPS:.4g}",
        "let ibuf = i(vbuf)",
        f"let iin = (v(tp) - v(inp)) / {TANK_OHMS}",
        f"wrdata {wavefile} v(out) ibuf v(inp) iin",
        ".endc",
        ".end",
        "",
    ])


def input_cap(time, columns, rate, start, stop):
    """Capacitance a side at the fundamental, over the whole periods from start to stop."""
    span = (time >= start) & (time < stop)
    phase = np.exp(-2j * np.pi * rate * time[span])
    step = np.gradient(time[span])
    volts = np.sum((wave.column(columns, "v(inp)")[span] - TANK_DC) * phase * step)
    amps = np.sum(wave.column(columns, "iin")[span] * phase * step)
    return (amps / volts).imag / (2 * np.pi * rate)


def main():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    folder = spice.workdir().resolve()
    text = netlist.read_text()
    for cell in ("outbuf", "bias"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise spice.SimError(f"{netlist} has no subcircuit {cell}")
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    if not match:
        raise spice.SimError(f"{header} lacks .param vdd")
    vdd = float(match.group(1))

    schedule = Schedule()
    wavefile = folder / "outbuf.txt"
    wavefile.unlink(missing_ok=True)
    spice.run(deck(header, netlist, schedule, vdd, wavefile.name), folder, "outbuf")
    columns = wave.read(wavefile)
    time = wave.column(columns, "time")

    duties, rises, falls, powers, caps = [], [], [], [], []
    for (rate, amplitude), (start, stop) in zip(schedule.cases, schedule.windows):
        name = f"{rate / 1e9:.2f} GHz, {amplitude:.1f} V"
        inside = (time >= start) & (time <= stop)
        out = wave.column(columns, "v(out)")[inside]
        try:
            cycles = duty.duty_cycles(time[inside], out, vdd / 2)
        except wave.WaveError as error:
            raise wave.WaveError(f"{name}: {error}") from None
        if cycles.size < PERIODS - 3:
            raise wave.WaveError(f"{name}: {cycles.size} output periods, expected {PERIODS}")
        duties.append(cycles)
        rises.append(duty.transition_times(time[inside], out, 0.1 * vdd, 0.9 * vdd, "rise"))
        falls.append(duty.transition_times(time[inside], out, 0.1 * vdd, 0.9 * vdd, "fall"))
        powers.append(np.mean(wave.column(columns, "ibuf")[inside]) * vdd)
        caps.append(input_cap(time, columns, rate, start, stop))

    every = np.concatenate(duties)
    wave.emit("duty_pct_min", 100 * every.min())
    wave.emit("duty_pct_max", 100 * every.max())
    wave.emit("rise_ps", 1e12 * max(spans.max() for spans in rises))
    wave.emit("fall_ps", 1e12 * max(spans.max() for spans in falls))
    wave.emit("power_mw", 1e3 * max(powers))
    wave.emit("input_cap_ff", 1e15 * max(caps))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError, OSError) as error:
        print(f"outbuf bench: {error}", file=sys.stderr)
        sys.exit(1)

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from meas import duty, spice, wave

AMPLITUDES = (0.3, 0.6, 0.9)  # tank swing, V peak on each side
TANK_DC = 1.3  # VREG on the coil centre tap
TANK_OHMS = 150  # parallel loss of the tank at resonance, a side
LOAD = "250f"  # the specified 200 fF plus 50 fF of wire
RATES = (2.46e9, 2.58e9)
SETTLE = 10e-9  # input coupling and the inverter bias
PERIODS = 30
STEPS = 50  # time steps an input period


def deck(header, netlist, runs, vdd):
    """One deck for every (rate, amplitude, wavefile) run, so the kit models are read once."""
    rate, amplitude, _ = runs[0]
    lines = [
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
        f"Vtp tp 0 sin({TANK_DC} {amplitude} {rate:.6g} 0 0 0)",
        f"Vtn tn 0 sin({TANK_DC} {amplitude} {rate:.6g} 0 0 180)",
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
    ]
    for rate, amplitude, wavefile in runs:
        period = 1 / rate
        stop = SETTLE + PERIODS * period
        lines += [
            f"alter @vtp[sin] = [ {TANK_DC} {amplitude} {rate:.6g} 0 0 0 ]",
            f"alter @vtn[sin] = [ {TANK_DC} {amplitude} {rate:.6g} 0 0 180 ]",
            f"tran {period / STEPS:.4g} {stop:.6g} 0 {period / STEPS:.4g}",
            "let ibuf = i(vbuf)",
            f"let iin = (v(tp) - v(inp)) / {TANK_OHMS}",
            f"wrdata {wavefile} v(out) ibuf v(inp) iin",
            "destroy all",
        ]
    lines += [
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def input_cap(time, columns, rate):
    """Capacitance a side at the fundamental, over whole periods after the settling time."""
    periods = int((time[-1] - SETTLE) * rate)
    span = (time >= SETTLE) & (time < SETTLE + periods / rate)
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

    runs = [(rate, amplitude, f"outbuf_{rate / 1e6:.0f}_{amplitude * 1e3:.0f}.txt")
            for rate in RATES for amplitude in AMPLITUDES]
    for _, _, wavefile in runs:
        (folder / wavefile).unlink(missing_ok=True)
    spice.run(deck(header, netlist, runs, vdd), folder, "outbuf")

    duties, rises, falls, powers, caps = [], [], [], [], []
    for rate, amplitude, wavefile in runs:
        name = wavefile.removesuffix(".txt")
        columns = wave.read(folder / wavefile)
        time = wave.column(columns, "time")
        inside = time >= SETTLE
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
        caps.append(input_cap(time, columns, rate))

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

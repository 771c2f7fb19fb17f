import pathlib
import resource
import sys
import time as clock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

import loopdeck
from loopdeck import FREF, TREF
from meas import phase, spice, wave

N = 25.3
START_ERROR = 2.5e-9  # divided edge lagging, outside the 1.2 ns window
# The rows allow 1 us to settle. The run gives it 0.4 us, so the last 32 cycles judge a loop that
# settled sooner than required.
SETTLE = 0.4e-6
HELD = 64  # reference cycles after the settling time
WINDOW = 1.2e-9
LAST = 32
WAVES = ["v(clk_ref)", "v(clk_div)", "v(vtune)", "v(lock)", "v(inwin)", "ivdd"]


def main():
    began = clock.time()
    header, netlist, vdd = loopdeck.corner_inputs()
    folder = spice.workdir()
    target = N * FREF
    setup = loopdeck.preset(header, netlist, folder, vdd, N, target, loopdeck.SETTLING)
    band, vtune, delay, pair = setup["band"], setup["vtune"], setup["delay"], setup["pair"]

    walk = loopdeck.expected_walk(N, 1, target)
    release = loopdeck.release_time(delay, pair, START_ERROR - float(walk[0]))
    hold = pair - 2e-9
    stop = pair + SETTLE + HELD * TREF + 2e-9
    deck = loopdeck.loop_deck(header, netlist, vdd, N, band, vtune, release, hold, loopdeck.REFERENCE_START, stop,
                              WAVES, loopdeck.SETTLING)
    spice.run(deck, folder, "loop")
    columns = wave.read(folder / "loop.txt")

    # PHASE ERROR
    reference = loopdeck.edges_of(columns, "v(clk_ref)", vdd)
    divided = loopdeck.edges_of(columns, "v(clk_div)", vdd)
    divided = divided[divided > release]
    pairs, errors = phase.phase_errors(reference[reference > hold], divided)
    if pairs.size < LAST or pairs[-1] < stop - 2 * TREF:
        raise loopdeck.LoopError(f"the divided edges stop before the end of the run ({pairs.size} pairs)")
    settled = phase.settling_time(pairs, errors, WINDOW, start=pairs[0])

    # LOCK FLAG
    time = wave.column(columns, "time")
    lock = wave.column(columns, "v(lock)") > vdd / 2
    rises = np.flatnonzero(~lock[:-1] & lock[1:])
    falls = np.flatnonzero(lock[:-1] & ~lock[1:])
    held = bool(lock[-1]) and rises.size > 0 and (falls.size == 0 or falls[-1] < rises[-1])
    lock_time = float(time[rises[-1] + 1] - pairs[0]) if rises.size else float("nan")

    wave.emit("residual_ns", phase.residual(errors, LAST) * 1e9)
    wave.emit("lock_flag", 1 if held else 0)
    wave.emit("initial_error_ns", errors[0] * 1e9)
    wave.emit("settle_ns", settled * 1e9)
    if rises.size:
        wave.emit("lock_rise_ns", lock_time * 1e9)
    wave.emit("band", band)
    wave.emit("probe_band", setup["probe_band"])
    wave.emit("probes", setup["probes"])
    wave.emit("curve_offset_mhz", setup["offset"] / 1e6)
    wave.emit("vtune_preset_v", vtune)
    wave.emit("vtune_final_v", wave.column(columns, "v(vtune)")[-1])
    wave.emit("power_mw", loopdeck.supply_power(columns, vdd, hold, stop) * 1e3)
    wave.emit("wall_time_s", clock.time() - began)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave.emit("cpu_s", spent.ru_utime + spent.ru_stime)


if __name__ == "__main__":
    main()

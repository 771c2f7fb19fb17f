import pathlib
import resource
import sys
import time as clock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

import loopdeck
from loopdeck import FREF, TREF
from meas import counts, edges, phase, spice, wave

N = 25.3
CYCLES = 10
PRESET_ERROR = 0.3e-9  # mean over the ten cycles, divided edge lagging
WAVES = ["v(clk_ref)", "v(clk_div)", "v(vtune)", "v(xtop.xloop.cpout)", "v(xtop.xloop.xlpf.nz)", "vcodiff",
         "v(xtop.p3)", "v(xtop.p2)", "v(xtop.p1)", "v(xtop.p0)", "v(xtop.pext)", "v(lock)", "ivdd"]


def main():
    began = clock.time()
    header, netlist, vdd = loopdeck.corner_inputs()
    folder = spice.workdir()
    netlist_text = netlist.read_text()
    target = N * FREF
    setup = loopdeck.preset(header, netlist, folder, vdd, N, target, loopdeck.SETTLING)
    band, vtune, delay, pair = setup["band"], setup["vtune"], setup["delay"], setup["pair"]

    # place the first divided edge so the mean error over the cycles is the preset one
    walk = loopdeck.expected_walk(N, CYCLES + 1, target)
    error = PRESET_ERROR - float(np.mean(walk[:CYCLES]))
    release = loopdeck.release_time(delay, pair, error)
    hold = pair - 2e-9
    stop = pair + CYCLES * TREF + 3e-9
    deck = loopdeck.loop_deck(header, netlist, vdd, N, band, vtune, release, hold, loopdeck.REFERENCE_START, stop, WAVES,
                              loopdeck.SETTLING)
    spice.run(deck, folder, "loop")
    columns = wave.read(folder / "loop.txt")

    # PHASE
    reference = loopdeck.edges_of(columns, "v(clk_ref)", vdd)
    divided = loopdeck.edges_of(columns, "v(clk_div)", vdd)
    divided = divided[divided > release]
    if divided.size < CYCLES + 1:
        raise loopdeck.LoopError(f"{divided.size} divided edges, fewer than {CYCLES + 1}")
    divided = divided[:CYCLES + 1]
    pairs, errors = phase.phase_errors(reference[reference > hold], divided[:CYCLES])
    if errors.size != CYCLES:
        raise loopdeck.LoopError(f"{errors.size} phase errors for {CYCLES} cycles")

    # COUNTS
    time = wave.column(columns, "time")
    vco = edges.crossings(time, wave.column(columns, "vcodiff"), 0.0, "rise", hysteresis=0.1)
    requested = loopdeck.requested_ratios(columns, divided[:-1], vdd)
    errors_count = counts.count_errors(vco, divided, requested)

    # CHARGE AND POWER
    charge = loopdeck.filter_charge(columns, netlist_text)
    start, end = hold, divided[-1] + 1e-9
    delivered = float(np.interp(end, time, charge) - np.interp(start, time, charge))
    mean_error = float(np.mean(errors))
    sign = phase.correction_sign(mean_error, delivered)
    power = loopdeck.supply_power(columns, vdd, hold, stop)

    wave.emit("residual_ns", phase.residual(errors, CYCLES) * 1e9)
    wave.emit("count_errors", errors_count)
    wave.emit("correction_sign", sign)
    wave.emit("power_mw", power * 1e3)
    wave.emit("mean_error_ns", mean_error * 1e9)
    wave.emit("charge_pc", delivered * 1e12)
    wave.emit("band", band)
    wave.emit("vtune_preset_v", vtune)
    wave.emit("probe_frequency_ghz", setup["probe_frequency"] / 1e9)
    wave.emit("curve_offset_mhz", setup["offset"] / 1e6)
    wave.emit("kvco_preset_mhz_v", setup["slope"] / 1e6)
    wave.emit("probe_band", setup["probe_band"])
    wave.emit("probes", setup["probes"])
    wave.emit("wall_time_s", clock.time() - began)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave.emit("cpu_s", spent.ru_utime + spent.ru_stime)


if __name__ == "__main__":
    main()

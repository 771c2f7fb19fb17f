import csv
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

import oscchar
from meas import spice, tuning, wave

FAR_END = {125: -40, -40: 125}
ENDS = (0.4, 1.4)  # the drift margin needs only the ends of each curve at the far end


def coil_deck(netlist):
    return "\n".join([
        "* coil impedance",
        f".include {netlist}",
        "Xcoil a b ct 0 coil",
        "Vct ct 0 0",
        "Ia 0 a dc 0 ac 1",
        "Ib b 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 2.52e9 2.52e9",
        "let zreal = real(v(a) - v(b))",
        "let zimag = imag(v(a) - v(b))",
        "print zreal zimag",
        ".endc",
        ".end",
        "",
    ])


def netlist_text(path):
    text = path.read_text()
    for name in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", text):
        included = (path.parent / name) if not os.path.isabs(name) else pathlib.Path(name)
        if included.is_file():
            text += "\n" + included.read_text()
    return text


def main():
    header = spice.environment_file("SIGNOFF_HEADER")
    netlist = spice.environment_file("SIGNOFF_NETLIST")
    folder = spice.workdir().resolve()
    cells = netlist_text(netlist)
    for cell in ("vco", "coil", "mmd", "outbuf", "bias"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", cells):
            raise spice.SimError(f"{netlist} has no subcircuit {cell}")
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    temp_match = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", header.read_text())
    if not match or not temp_match:
        raise spice.SimError(f"{header} lacks .param vdd or .temp")
    vdd = float(match.group(1))
    temp = float(temp_match.group(1))
    other = FAR_END.get(round(temp), 125 if abs(125 - temp) >= abs(temp + 40) else -40)

    run = oscchar.characterise(header, netlist, folder / "here", vdd, pushing=False)
    far = oscchar.characterise(header, netlist, folder / "there", vdd, temp=other, vtune=ENDS, pushing=False)
    here, vmid, there = run.curves(), run.vmid, far.curves()
    coil_log = spice.run(coil_deck(netlist), folder, "coil")
    real, imag = spice.require(spice.measures(coil_log), "zreal", "zimag")
    figures = tuning.bank_figures(here, vmid)
    margin = tuning.drift_margin(here, there, vmid)

    # the far end holds only the ends of the curves, so it goes to a file of its own
    for name, label, curves in (("vco_tuning.csv", temp, here), ("vco_far_end.csv", other, there)):
        with open(folder / name, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "temp", "band", "vtune", "freq_ghz"])
            for band in oscchar.BANDS:
                for vtune, freq in zip(*curves[band]):
                    writer.writerow([os.environ.get("SIGNOFF_CORNER", ""), label, band, vtune, f"{freq / 1e9:.6f}"])

    wave.emit("fmin_ghz", figures["fmin"] / 1e9)
    wave.emit("fmax_ghz", figures["fmax"] / 1e9)
    wave.emit("overlap_min_pct", figures["overlap_min_pct"])
    wave.emit("band_step_max_mhz", figures["band_step_max"] / 1e6)
    wave.emit("reach_below_min_mhz", figures["reach_below_min"] / 1e6)
    wave.emit("reach_above_min_mhz", figures["reach_above_min"] / 1e6)
    wave.emit("kvco_min_mhz_v", figures["kvco_min"] / 1e6)
    wave.emit("kvco_max_mhz_v", figures["kvco_max"] / 1e6)
    wave.emit("kvco_lock_min_mhz_v", figures["kvco_lock_min"] / 1e6)
    wave.emit("kvco_lock_max_mhz_v", figures["kvco_lock_max"] / 1e6)
    wave.emit("kvco_vmid_min_mhz_v", figures["kvco_vmid_min"] / 1e6)
    wave.emit("kvco_vmid_max_mhz_v", figures["kvco_vmid_max"] / 1e6)
    wave.emit("f_band0_ghz", figures["centres"][0] / 1e9)
    wave.emit("f_band15_ghz", figures["centres"][15] / 1e9)
    wave.emit("drift_margin_min_mhz", margin / 1e6)
    wave.emit("ivreg_ma", max(run.ivreg.values()) * 1e3)
    wave.emit("amplitude_min_v", min(run.amplitude.values()))
    wave.emit("amplitude_max_v", max(run.amplitude.values()))
    wave.emit("vmax_tank_v", run.peak)
    wave.emit("vmid_v", vmid)
    wave.emit("ib_ua", run.bias["vco"] * 1e6)
    wave.emit("load_cap_ff", run.load[0] * 1e15)
    wave.emit("load_res_kohm", 1e-3 / run.load[1])
    wave.emit("load_model_error_mhz", run.load_error / 1e6)
    wave.emit("coil_q", imag / real)
    wave.emit("coil_l_nh", imag / (2 * np.pi * 2.52e9) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, wave.WaveError, oscchar.CharError, OSError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)

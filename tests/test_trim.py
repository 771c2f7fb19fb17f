import pytest

from model import trim
from model.trim import Gain, TrimError

LINE = "localparam logic [31:0] TRIM_DEFAULT = 32'h{value};  // band b uses bits [2b+1:2b]\n"


def written(tmp_path, value, extra=""):
    path = tmp_path / "trim_default.svh"
    path.write_text("// Pump trim code of each band.\n" + extra + LINE.format(value=value))
    return path


def test_table_reads_each_band_from_its_own_bits(tmp_path):
    # band 0 code 1, band 1 code 2, band 15 code 3
    codes = trim.table(written(tmp_path, "C0000009"))
    assert codes[0] == 1
    assert codes[1] == 2
    assert codes[15] == 3
    assert codes[2:15] == [0] * 13
    assert len(codes) == 16


def test_band_order_is_not_reversed(tmp_path):
    assert trim.table(written(tmp_path, "00000003")) == [3] + [0] * 15
    assert trim.table(written(tmp_path, "30000000")) == [0] * 14 + [3, 0]


def test_pack_and_line_round_trip(tmp_path):
    codes = [band % 4 for band in range(16)]
    path = tmp_path / "trim_default.svh"
    path.write_text(trim.line(codes) + "\n")
    assert trim.table(path) == codes
    assert trim.pack([1] + [0] * 15) == 1
    assert trim.pack([0] * 15 + [2]) == 2 << 30


def test_code_for_and_bits():
    assert trim.bits(0) == (0, 0)
    assert trim.bits(1) == (0, 1)
    assert trim.bits(2) == (1, 0)
    assert trim.bits(3) == (1, 1)


def test_code_for_a_band(tmp_path):
    path = written(tmp_path, "0000000C")
    assert trim.code_for(1, path) == 3
    assert trim.code_for(0, path) == 0
    with pytest.raises(TrimError):
        trim.code_for(16, path)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(TrimError):
        trim.table(tmp_path / "absent.svh")
    with pytest.raises(TrimError):
        trim.table(written(tmp_path, "0000000"))  # seven digits
    with pytest.raises(TrimError):
        trim.table(written(tmp_path, "00000000", extra=LINE.format(value="00000001")))  # two lines
    path = tmp_path / "other.svh"
    path.write_text("localparam logic [31:0] TRIM_TABLE = 32'h00000000;\n")
    with pytest.raises(TrimError):
        trim.table(path)
    with pytest.raises(TrimError):
        trim.pack([4] + [0] * 15)
    with pytest.raises(TrimError):
        trim.pack([0] * 15)
    with pytest.raises(TrimError):
        trim.bits(4)


def gains(low, high, bands=range(16), freq=2.53e9):
    return [Gain(corner, temp, band, low, high, freq) for band in bands for corner, temp in (("tt", 27.0), ("slow", 125.0))]


def test_low_gain_band_takes_a_higher_code():
    # one band at half the gain of the others must be trimmed up, the others left alone
    rows = [row for row in gains(150e6, 160e6) if row.band != 15] + gains(75e6, 80e6, [15])
    figures = trim.evaluate(rows, trim.nominal_ratios(), icp_r1=[1.0], loads=[1.6e-12])
    codes = trim.choose(figures)
    assert codes[15] == 3
    assert codes[0] in (0, 1)
    assert codes[15] > codes[0]


def test_choice_picks_the_more_central_code_in_either_order():
    better = {0: (0.7e6, 1.0e6, 1.0), 1: (0.9e6, 1.2e6, 1.0), 2: (1.1e6, 1.7e6, 1.0), 3: (1.3e6, 1.9e6, 1.0)}
    assert trim.choose({band: better for band in range(16)}) == [1] * 16
    swapped = {0: better[1], 1: better[0], 2: better[2], 3: better[3]}
    assert trim.choose({band: swapped for band in range(16)}) == [0] * 16


def test_a_band_is_judged_only_at_the_ratios_it_serves():
    assert Gain("tt", 27.0, 0, 1e8, 2e8, 2.53e9).ratios() == pytest.approx((25.0, 25.6))
    assert Gain("tt", 27.0, 0, 1e8, 2e8, 2.47e9).ratios() == pytest.approx((24.68, 25.0))
    assert Gain("fast", -40.0, 0, 1e8, 2e8, 2.83e9).ratios() is None
    assert Gain("slow", 125.0, 15, 1e8, 2e8, 2.23e9).ratios() is None


def test_an_unused_band_keeps_code_0():
    rows = gains(150e6, 160e6, range(15)) + gains(75e6, 80e6, [15], freq=2.2e9)
    figures = trim.evaluate(rows, trim.nominal_ratios(), icp_r1=[1.0], loads=[1.6e-12])
    assert figures[15] is None
    assert trim.choose(figures)[15] == 0


def test_robust_room_decides_among_codes_that_pass_where_used():
    used = {0: (0.8e6, 1.3e6, 1.0), 1: (0.9e6, 1.5e6, 1.1), 2: (1.0e6, 1.7e6, 1.2), 3: (1.1e6, 1.9e6, 1.3)}
    every = {0: (0.5e6, 1.3e6, 1.0), 1: (0.62e6, 1.5e6, 1.1), 2: (0.7e6, 1.7e6, 1.2), 3: (0.8e6, 1.9e6, 1.3)}
    assert trim.choose({band: used for band in range(16)}) == [0] * 16
    assert trim.choose({band: used for band in range(16)}, {band: every for band in range(16)}) == [1] * 16


def test_peaking_over_the_limit_is_never_chosen():
    figures = {0: (0.8e6, 1.2e6, 1.6), 1: (0.7e6, 1.5e6, 1.2), 2: (0.5e6, 1.8e6, 1.0), 3: (0.4e6, 2.0e6, 1.0)}
    assert trim.choose({band: figures for band in range(16)}) == [1] * 16


def test_bandwidth_doubles_with_the_gain():
    # near crossover a type-II loop's bandwidth follows Icp Kvco: a factor of 2 must show
    low, _, _ = trim.worst(70e-6, [100e6], 1.0, n=[25.0], icp_r1=[1.0], loads=[1.6e-12])
    double, _, _ = trim.worst(70e-6, [200e6], 1.0, n=[25.0], icp_r1=[1.0], loads=[1.6e-12])
    assert 1.6 < double / low < 2.3


def test_missing_band_or_bad_gain_fails(tmp_path):
    with pytest.raises(TrimError):
        trim.check_gains(gains(100e6, 120e6, range(15)))
    with pytest.raises(TrimError):
        trim.check_gains(gains(120e6, 100e6))
    with pytest.raises(TrimError):
        trim.check_gains([])
    with pytest.raises(TrimError):
        trim.check_gains(gains(100e6, 120e6, freq=0.0))
    path = tmp_path / "gains.csv"
    path.write_text("corner,temp,band,kvco_low_mhz_v,kvco_high_mhz_v,freq_vmid_ghz\ntt,27,0,abc,150,2.5\n")
    with pytest.raises(TrimError):
        trim.read_gains(path)


def tuning_csv(path, slope=150e6, corner="slow_temp_125"):
    lines = ["corner,temp,band,vtune,freq_ghz"]
    for band in range(16):
        for step in range(11):
            vtune = 0.4 + 0.1 * step
            freq = 2.7e9 - 25e6 * band + slope * (vtune - 0.9) + (20e6 if band == 3 and vtune > 0.95 else 0.0)
            lines.append(f"{corner},125.0,{band},{vtune:.1f},{freq / 1e9:.6f}")
    path.write_text("\n".join(lines) + "\n")


def test_gains_from_the_vco_bench_curves(tmp_path):
    path = tmp_path / "vco_tuning.csv"
    tuning_csv(path)
    rows = trim.gains_from_curves(path, 0.9)
    assert len(rows) == 16
    assert {row.corner for row in rows} == {"slow"}
    plain = next(row for row in rows if row.band == 0)
    assert plain.low == pytest.approx(150e6, rel=1e-3)
    assert plain.high == pytest.approx(150e6, rel=1e-3)
    assert plain.freq == pytest.approx(2.7e9, rel=1e-6)
    # a 20 MHz step inside band 3's lock points is the largest gain there, the plain slope the smallest
    stepped = next(row for row in rows if row.band == 3)
    assert stepped.high == pytest.approx(350e6, rel=1e-3)
    assert stepped.low == pytest.approx(150e6, rel=1e-3)


def test_gains_round_trip_through_the_csv(tmp_path):
    path = tmp_path / "vco_tuning.csv"
    tuning_csv(path)
    rows = trim.gains_from_curves(path, 0.9)
    out = tmp_path / "gains.csv"
    trim.write_gains(out, rows, "a test")
    again = trim.read_gains(out)
    assert [(row.band, round(row.low), round(row.freq)) for row in again] == \
        [(row.band, round(row.low, -4), round(row.freq, -3)) for row in rows]


def test_garbled_curves_fail(tmp_path):
    path = tmp_path / "vco_tuning.csv"
    path.write_text("corner,temp,band,vtune,freq_ghz\ntt,27,0,0.4,abc\n")
    with pytest.raises(TrimError):
        trim.gains_from_curves(path, 0.9)

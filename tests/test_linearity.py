import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure.bench import BenchError
from measure.fourier import NotSettled, Table
from measure.linearity import (COMPRESSION_LEVELS, TWOTONE_LEVELS, compression, compression_point, intercept,
                               twotone)

GRID_HZ = 200e6
POINTS = 4096


def matched(level_dbm):
    """Amplitude on a matched 100 ohm differential load of a tone of the given available power."""
    return np.sqrt(2 * 100 * 1e-3 * 10 ** (level_dbm / 10))


def lines_table(name, waveform=None, lines=None, harmonics=13):
    """A Fourier table of one 5 ns period, from samples of a waveform or from amplitudes by frequency."""
    magnitudes = np.zeros(harmonics)
    if waveform is not None:
        spectrum = np.abs(np.fft.rfft(waveform)) / POINTS
        magnitudes[0] = spectrum[0]
        magnitudes[1:] = 2 * spectrum[1:harmonics]
    for hz, amplitude in (lines or {}).items():
        magnitudes[int(round(hz / GRID_HZ))] = amplitude
    return Table(name, GRID_HZ, magnitudes, np.zeros(harmonics), POINTS)


def run_tables(tag, output, source_lines, early=None):
    return {
        f"if_{tag}": lines_table(f"if_{tag}", output),
        f"early_{tag}": lines_table(f"early_{tag}", output if early is None else early),
        f"source_{tag}": lines_table(f"source_{tag}", lines=source_lines),
        f"power_{tag}": lines_table(f"power_{tag}", lines={0: 6e-3}),
    }


def cubic_twotone(iip3_dbm, gain_db=18.0, floor_200=0.0, upper_source=1.0, early_200=1.0):
    """Two-tone tables of y = g (x + a3 x^3), x being the two tones already at 400 and 600 MHz."""
    a3 = -4 / (3 * matched(iip3_dbm) ** 2)
    time = np.arange(POINTS) / POINTS / GRID_HZ
    tables = {}
    for level in TWOTONE_LEVELS:
        amplitude = matched(-level)
        x = amplitude * (np.cos(2 * np.pi * 400e6 * time) + np.cos(2 * np.pi * 600e6 * time))
        gain = 10 ** (gain_db / 20)
        output = gain * (x + a3 * x ** 3) + floor_200 * np.cos(2 * np.pi * 200e6 * time)
        early = gain * (x + a3 * x ** 3) + early_200 * floor_200 * np.cos(2 * np.pi * 200e6 * time)
        emf = 2 * amplitude
        tables.update(run_tables(f"m{level}", output, {2.0e9: emf, 2.2e9: upper_source * emf}, early))
    return tables


def test_cubic_intercept():
    figures = twotone(cubic_twotone(-5.0))
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert figures["iip3_upper_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert figures["pin_m40_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["if400_m40_dbv"] - figures["if200_m40_dbv"] == pytest.approx(2 * 35.0, abs=0.2)

    other = twotone(cubic_twotone(-15.0, gain_db=10.0))
    assert other["iip3_dbm"] == pytest.approx(-15.0, abs=0.1)


def test_intercept_either_order():
    inputs, fundamentals, products = [-40, -35, -30], [-28.0, -23.0, -18.2], [-88.0, -72.5, -58.1]
    forward = intercept(inputs, fundamentals, products)
    assert forward == pytest.approx((-10.125, 3.1))
    assert intercept(inputs[::-1], fundamentals[::-1], products[::-1]) == pytest.approx(forward)


def test_product_without_third_order_slope_refused():
    # a fixed line at 200 MHz swamps the product at the lowest levels
    with pytest.raises(BenchError, match="200 MHz product rises"):
        twotone(cubic_twotone(-5.0, floor_200=1e-4))


def test_unequal_tones_refused():
    with pytest.raises(BenchError, match=r"-46.0\d* dBm available, the run is tagged -40 dBm"):
        twotone(cubic_twotone(-5.0, upper_source=0.5))


def test_unsettled_product_refused():
    with pytest.raises(NotSettled, match="200 MHz"):
        twotone(cubic_twotone(-5.0, floor_200=1e-6, early_200=1.5))


def test_missing_twotone_table_refused():
    tables = cubic_twotone(-5.0)
    del tables["early_m30"]
    with pytest.raises(BenchError, match="no Fourier table for early_m30"):
        twotone(tables)


def knee_tables(knee_dbm, slope, gain_db=18.0, early_shift_db=0.0):
    """Single-tone tables whose gain in dB falls by slope dB per dB above the knee."""
    tables = {}
    for level in COMPRESSION_LEVELS:
        amplitude = matched(-level)
        gain = gain_db - slope * max(0.0, -level - knee_dbm)
        output = amplitude * 10 ** (gain / 20)
        early = output * 10 ** (early_shift_db / 20)
        tables.update(run_tables(f"m{level}", None, {2.0e9: 2 * amplitude}))
        tables[f"if_m{level}"] = lines_table(f"if_m{level}", lines={400e6: output})
        tables[f"early_m{level}"] = lines_table(f"early_m{level}", lines={400e6: early})
    return tables


def test_known_compression_point():
    # 0.25 dB per dB above -20 dBm reaches 1 dB at -16 dBm
    figures = compression(knee_tables(-20.0, 0.25))
    assert figures["gain_small_db"] == pytest.approx(18.0, abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(-16.0, abs=0.02)
    assert figures["gain_m0_db"] == pytest.approx(13.0, abs=0.01)

    assert compression(knee_tables(-9.0, 0.5, gain_db=9.0))["p1db_dbm"] == pytest.approx(-7.0, abs=0.02)


def test_compression_either_order():
    inputs, gains = [-30, -20, -15, -12], [18.0, 17.8, 17.4, 16.6]
    assert compression_point(inputs, gains) == pytest.approx((18.0, -13.5))
    assert compression_point(inputs[::-1], gains[::-1]) == pytest.approx((18.0, -13.5))


def test_no_compression_refused():
    with pytest.raises(BenchError, match="never 1 dB"):
        compression(knee_tables(-20.0, 0.04))


def test_unsettled_compression_refused():
    with pytest.raises(NotSettled, match="400 MHz"):
        compression(knee_tables(-20.0, 0.25, early_shift_db=0.3))


def test_missing_compression_table_refused():
    tables = knee_tables(-20.0, 0.25)
    del tables["source_m0"]
    with pytest.raises(BenchError, match="no Fourier table for source_m0"):
        compression(tables)


@pytest.mark.parametrize("arguments", [[], ["noise"], ["compression"]])
def test_command_fails_without_bench_or_tables(tmp_path, arguments):
    (tmp_path / "run.log").write_text("Fourier analysis for if_m30:\n  No. Harmonics: 11, THD: garbled\n")
    done = subprocess.run([sys.executable, "-m", "measure.linearity", *arguments, str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "error:" in done.stderr

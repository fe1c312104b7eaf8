import numpy as np
import pytest

from measure.raw import read_plot
from measure.spectrum import NotSettled, SpectrumError, read_lines, spur_margin_db

GRID = [200e6 * k for k in range(1, 11)]


def uneven_time(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(2e-12, 8e-12, size=int(stop / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 1e-12], stop)


def tones(time, *lines):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase))
               for amplitude, frequency, phase in lines)


def test_two_tone_case(cases):
    plot = read_plot(cases / "two_tone.ngraw", "Transient")
    lines = read_lines(plot.scale, plot["v(if)"], 400e6)

    assert (lines.start, lines.stop, lines.periods) == (0.0, 10e-9, 2)
    assert lines.phasor(0).real == pytest.approx(5e-3, rel=1e-3)
    assert lines.amplitude(400e6) == pytest.approx(10e-3, rel=1e-3)
    assert lines.amplitude(1.6e9) == pytest.approx(1e-3, rel=1e-3)
    assert np.degrees(np.angle(lines.phasor(400e6))) == pytest.approx(30.0, abs=0.1)
    assert np.degrees(np.angle(lines.phasor(1.6e9))) == pytest.approx(-50.0, abs=0.1)
    assert lines.amplitude(800e6) < 1e-6


DECK = """two sines for the spectrum reader
v1 a b dc 5m sin(5m 10m 400meg 0 0 30)
v2 b 0 dc 0 sin(0 1m 1.6g 0 0 -50)
r1 a 0 1k
.control
set num_threads=1
tran 5p 20n
write tran.raw v(a)
.endc
.end
"""


def test_ngspice_record(ngspice):
    plot = read_plot(ngspice(DECK) / "tran.raw")
    assert np.ptp(np.diff(plot.scale)) > 1e-12
    lines = read_lines(plot.scale, plot["v(a)"], 400e6)

    # ngspice sin() with phase p is cos(wt + p - 90 degrees)
    assert lines.phasor(0).real == pytest.approx(5e-3, rel=1e-3)
    assert lines.phasor(400e6) == pytest.approx(10e-3 * np.exp(1j * np.radians(30 - 90)), abs=1e-5)
    assert lines.phasor(1.6e9) == pytest.approx(1e-3 * np.exp(1j * np.radians(-50 - 90)), abs=1e-6)
    assert spur_margin_db(lines, 400e6, GRID) == pytest.approx(20.0, abs=0.02)


def test_sine_reads_minus_90_degrees():
    time = uneven_time(10e-9)
    lines = read_lines(time, 2e-3 * np.sin(2 * np.pi * 400e6 * time), 400e6)
    assert lines.phasor(400e6) == pytest.approx(-2e-3j, abs=2e-6)


def test_phase_refers_to_time_zero():
    time = uneven_time(20e-9)
    lines = read_lines(time, tones(time, (1.0, 400e6, 30.0)), 400e6, start=2.3e-9)
    assert lines.start == 2.3e-9 and lines.periods == 3
    assert np.degrees(np.angle(lines.phasor(400e6))) == pytest.approx(30.0, abs=0.1)


@pytest.mark.parametrize("at_400, at_1600, wanted, margin", [
    (10e-3, 1e-3, 400e6, 20.0),
    (1e-3, 10e-3, 400e6, -20.0),
    (10e-3, 1e-3, 1.6e9, -20.0),
    (1e-3, 10e-3, 1.6e9, 20.0),
])
def test_spur_margin_either_order(at_400, at_1600, wanted, margin):
    time = uneven_time(10e-9)
    lines = read_lines(time, tones(time, (at_400, 400e6, 10.0), (at_1600, 1.6e9, 70.0)), wanted)
    assert spur_margin_db(lines, wanted, GRID) == pytest.approx(margin, abs=0.02)


def test_spur_margin_takes_largest_other():
    time = uneven_time(10e-9)
    values = tones(time, (10e-3, 400e6, 0.0), (1e-3, 1.6e9, 0.0), (3e-3, 800e6, 0.0), (0.5e-3, 1.2e9, 0.0))
    lines = read_lines(time, values, 400e6)
    assert spur_margin_db(lines, 400e6, reversed(GRID)) == pytest.approx(20 * np.log10(10 / 3), abs=0.02)
    assert spur_margin_db(lines, 400e6, [1.2e9, 1.6e9]) == pytest.approx(20.0, abs=0.02)


def test_settling_case(cases):
    plot = read_plot(cases / "settling.ngraw")
    time, values = plot.scale, plot["v(if)"]

    with pytest.raises(NotSettled, match="moves 5.8. dB from the period at 0 ns"):
        read_lines(time, values, 400e6, start=0.0)

    lines = read_lines(time, values, 400e6)
    assert (lines.start, lines.periods) == (pytest.approx(15e-9), 5)
    assert lines.amplitude(400e6) == pytest.approx(10e-3, rel=2e-3)

    lines = read_lines(time, values, 400e6, start=20e-9)
    assert lines.periods == 4 and lines.amplitude(400e6) == pytest.approx(10e-3, rel=1e-3)


def test_never_settles():
    time = uneven_time(40e-9)
    values = (1 - np.exp(-time / 100e-9)) * tones(time, (10e-3, 400e6, 0.0))
    with pytest.raises(NotSettled, match="last two periods disagree"):
        read_lines(time, values, 400e6)


def test_too_few_periods():
    time = uneven_time(40e-9)
    values = tones(time, (10e-3, 400e6, 0.0))
    with pytest.raises(NotSettled, match="1 whole period"):
        read_lines(time[time <= 8e-9], values[time <= 8e-9], 400e6)
    with pytest.raises(NotSettled, match="1 whole period"):
        read_lines(time, values, 400e6, start=31e-9)


def test_bad_records_refused():
    time = uneven_time(10e-9)
    values = tones(time, (10e-3, 400e6, 0.0))
    with pytest.raises(SpectrumError, match="too coarse"):
        read_lines(time[::40], values[::40], 400e6)
    with pytest.raises(SpectrumError, match="not finite"):
        read_lines(time, np.where(time > 5e-9, np.nan, values), 400e6)
    with pytest.raises(SpectrumError, match="not a grid line"):
        read_lines(time, values, 500e6)
    with pytest.raises(NotSettled, match="last two periods disagree"):
        read_lines(time, np.zeros_like(time), 400e6)
    with pytest.raises(SpectrumError, match="other than the wanted"):
        spur_margin_db(read_lines(time, values, 400e6), 400e6, [400e6])

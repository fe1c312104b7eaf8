import numpy as np
import pytest

from measure.fit import FitError, fit_bandwidth_db, fit_bandwidth_linear

IF_HZ = np.array([200e6, 400e6, 600e6, 800e6])


def single_pole_db(pole_hz, dc_db=8.0):
    return dc_db - 10 * np.log10(1 + (IF_HZ / pole_hz) ** 2)


@pytest.mark.parametrize("pole_hz", [450e6, 553e6])
def test_single_pole(pole_hz):
    fit = fit_bandwidth_db(IF_HZ, single_pole_db(pole_hz))
    assert fit.bandwidth_hz == pytest.approx(pole_hz, rel=0.02)
    assert fit.dc_gain_db == pytest.approx(8.0, abs=0.01)
    assert fit.max_residual_db < 1e-9


def test_single_pole_with_gain_error():
    error = np.array([0.03, -0.03, 0.03, -0.03])
    fit = fit_bandwidth_db(IF_HZ, single_pole_db(553e6) + error)
    assert fit.bandwidth_hz == pytest.approx(553e6, rel=0.02)
    assert 0.005 < fit.max_residual_db < 0.05


def test_two_equal_poles():
    gains = np.abs(1 / (1 + 1j * IF_HZ / 900e6) ** 2)
    fit = fit_bandwidth_linear(IF_HZ, gains)
    assert fit.bandwidth_hz == pytest.approx(900e6 * np.sqrt(np.sqrt(2) - 1), rel=0.02)
    assert fit.gain_db(fit.bandwidth_hz) == pytest.approx(-3.01, abs=0.01)


def test_second_order_butterworth():
    gains_db = 6.0 - 10 * np.log10(1 + (IF_HZ / 600e6) ** 4)
    assert fit_bandwidth_db(IF_HZ, gains_db).bandwidth_hz == pytest.approx(600e6, rel=0.02)


def test_linear_and_db_agree():
    gains_db = single_pole_db(500e6)
    by_db = fit_bandwidth_db(IF_HZ, gains_db)
    by_ratio = fit_bandwidth_linear(IF_HZ, 10 ** (gains_db / 20))
    assert by_ratio.bandwidth_hz == pytest.approx(by_db.bandwidth_hz, rel=1e-12)


def test_rising_response_fails():
    with pytest.raises(FitError, match="rises above its zero-frequency gain"):
        fit_bandwidth_db(IF_HZ, [6.0, 6.5, 7.0, 7.5])


def test_flat_response_fails():
    with pytest.raises(FitError, match="never falls 3 dB"):
        fit_bandwidth_db(IF_HZ, [6.0, 6.0, 6.0, 6.0])


def test_negative_zero_frequency_term_fails():
    inverse = -0.1 + 10 * (IF_HZ / 1e9) ** 2
    with pytest.raises(FitError, match="c0 = -0.1"):
        fit_bandwidth_db(IF_HZ, -10 * np.log10(inverse))


def test_bad_input_fails():
    with pytest.raises(FitError, match="three distinct"):
        fit_bandwidth_db([200e6, 200e6, 400e6], [6.0, 6.0, 5.0])
    with pytest.raises(FitError, match="one gain per frequency"):
        fit_bandwidth_db(IF_HZ, [6.0, 5.0, 4.0])
    with pytest.raises(FitError, match="positive"):
        fit_bandwidth_linear(IF_HZ, [2.0, 1.5, 0.0, 1.0])
    with pytest.raises(FitError, match="finite"):
        fit_bandwidth_db(IF_HZ, [6.0, np.nan, 4.0, 3.0])

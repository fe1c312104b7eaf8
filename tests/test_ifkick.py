import math

import pytest

from measure import ifkick
from measure.bench import BenchError
from measure.raw import RawError

# decay from 0.1 ns to 3 ns after a kick of time constant tau: 20 log10(e) (3 - 0.1) / tau
NEPER_DB = 20 / math.log(10)


def decaying(tau_ns, ring_hz=0.0):
    phase = f" * cos({2 * math.pi * ring_hz:.6g} * (time - 5n))" if ring_hz else ""
    return f"(time > 5n ? 0.08 * exp(-(time - 5n) / {tau_ns}n){phase} : 0)"


def record(ngspice, quiet_off="0", quiet_on="0", kick_off=decaying(1.0), kick_on=decaying(0.8)):
    """The four runs of the bench, with the differential output split evenly over both pins."""
    runs = {("0", "0"): quiet_off, ("0", "200u"): f"{quiet_off} + {kick_off}",
            ("0.4472", "0"): quiet_on, ("0.4472", "200u"): f"{quiet_on} + {kick_on}"}
    folder = None
    for (level, size), expression in runs.items():
        folder = ngspice("\n".join([
            "synthetic if kick record",
            f"bp if_p 0 v = 0.6 + ({expression}) / 2",
            f"bn if_n 0 v = 0.6 - ({expression}) / 2",
            "rp if_p 0 1k",
            "rn if_n 0 1k",
            ".control",
            "tran 2p 20n 0 2p",
            f"write ifkick_{level}_{size}.raw v(if_p) v(if_n)",
            ".endc",
            ".end",
        ]) + "\n")
    return folder


def test_known_decay(ngspice):
    figures = ifkick.measure(record(ngspice))
    assert figures["kick_mv_lo_off"] == pytest.approx(80 * math.exp(-0.1), rel=2e-3)
    assert figures["decay_lo_off_db"] == pytest.approx(NEPER_DB * 2.9 / 1.0, abs=0.05)
    assert figures["decay_lo_on_db"] == pytest.approx(NEPER_DB * 2.9 / 0.8, abs=0.05)
    assert figures["decay_db"] == pytest.approx(NEPER_DB * 2.9, abs=0.05)


def test_worst_of_both_orders(ngspice):
    figures = ifkick.measure(record(ngspice, kick_off=decaying(0.8), kick_on=decaying(1.0)))
    assert figures["decay_lo_off_db"] > figures["decay_lo_on_db"]
    assert figures["decay_db"] == pytest.approx(NEPER_DB * 2.9, abs=0.05)


def test_steady_lo_ripple_is_taken_out(ngspice):
    ripple = "0.005 * sin(2 * 3.14159265 * 1.6e9 * time)"
    figures = ifkick.measure(record(ngspice, quiet_on=ripple))
    assert figures["decay_lo_on_db"] == pytest.approx(NEPER_DB * 2.9 / 0.8, abs=0.05)


def test_ringing_loop_reads_low(ngspice):
    # q of 15 at 1 GHz, which the 20 dB row must not pass
    tau = 2 * 15 / (2 * math.pi * 1e9) * 1e9
    figures = ifkick.measure(record(ngspice, kick_off=decaying(tau, 1e9)))
    assert figures["decay_db"] < 10


def test_oscillating_quiet_run_fails(ngspice):
    cycle = "0.05 * sin(2 * 3.14159265 * 0.73e9 * time)"
    with pytest.raises(BenchError, match="not flat"):
        ifkick.measure(record(ngspice, quiet_off=cycle))


def test_drifting_lo_run_fails(ngspice):
    drift = "0.05 * sin(2 * 3.14159265 * 0.73e9 * time)"
    with pytest.raises(BenchError, match="does not repeat"):
        ifkick.measure(record(ngspice, quiet_on=drift))


def test_truncated_record_fails(ngspice):
    folder = record(ngspice)
    path = folder / "ifkick_0.4472_200u.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawError, match="truncated"):
        ifkick.measure(folder)


def test_missing_record_fails(ngspice):
    folder = record(ngspice)
    (folder / "ifkick_0_0.raw").unlink()
    with pytest.raises(RawError, match="cannot open"):
        ifkick.measure(folder)

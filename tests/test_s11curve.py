import numpy as np
import pytest

from measure import s11curve
from measure.bench import BenchError

FREQUENCY_HZ = np.linspace(1.0e9, 3.0e9, 21)


def written(folder, s11, header=" frequency         s11              "):
    lines = [header] + [f" {hz:.10e} {db:.10e} " for hz, db in zip(FREQUENCY_HZ, s11)]
    (folder / s11curve.CURVE).write_text("\n".join(lines) + "\n")
    return folder


def measured(folder, monkeypatch):
    monkeypatch.setattr(s11curve, "RECORDS", folder / "records")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    return s11curve.measure(folder)


def dip(low_edge_db, high_edge_db):
    """-0.5 dB outside the band, -25 dB at 2.2 GHz, and the given values at 1.9 and 2.1 GHz."""
    s11 = np.full(len(FREQUENCY_HZ), -0.5)
    s11[(FREQUENCY_HZ > 1.85e9) & (FREQUENCY_HZ < 2.15e9)] = -15.0
    s11[np.isclose(FREQUENCY_HZ, 1.9e9)] = low_edge_db
    s11[np.isclose(FREQUENCY_HZ, 2.1e9)] = high_edge_db
    s11[np.isclose(FREQUENCY_HZ, 2.2e9)] = -25.0
    return s11


@pytest.mark.parametrize("low_edge_db, high_edge_db", [(-8.0, -11.0), (-11.0, -8.0)])
def test_known_curve(tmp_path, monkeypatch, low_edge_db, high_edge_db):
    figures = measured(written(tmp_path, dip(low_edge_db, high_edge_db)), monkeypatch)
    assert figures["s11_max_db"] == pytest.approx(-8.0)
    assert figures["s11_min_db"] == pytest.approx(-25.0)
    assert figures["s11_min_mhz"] == pytest.approx(2200.0)

    record = (tmp_path / "records" / "s11_ss_cold.csv").read_text().splitlines()
    assert record[0] == "freq_mhz,s11_db"
    assert len(record) == 1 + len(FREQUENCY_HZ)
    assert record[10] == f"1900,{low_edge_db:g}"


def test_missing_file_refused(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="missing"):
        measured(tmp_path, monkeypatch)


def test_missing_corner_refused(tmp_path, monkeypatch):
    written(tmp_path, dip(-8.0, -11.0))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        s11curve.measure(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "column titles"),
    ("1.0e9 -3.0\n2.0e9 -9.0\n", "column titles"),
    ("frequency s11\n1.0e9 -3.0\n1.9e9\n2.2e9 -9.0\n", "line 3"),
    ("frequency s11\n1.0e9 -3.0\n2.0e9 nan\n2.2e9 -9.0\n", "line 3"),
    ("frequency s11\n1.0e9 -3.0\n2.0e9 -9.0 **\n2.2e9 -9.0\n", "line 3"),
    ("frequency s11\n1.0e9 -3.0\n", "points"),
    ("frequency s11\n1.0e9 -3.0\n2.2e9 -9.0\n2.0e9 -9.0\n", "rise"),
    ("frequency s11\n1.0e9 -3.0\n1.5e9 -9.0\n2.0e9 -9.0\n", "cover"),
])
def test_garbled_file_refused(tmp_path, monkeypatch, text, message):
    (tmp_path / s11curve.CURVE).write_text(text)
    with pytest.raises(BenchError, match=message):
        measured(tmp_path, monkeypatch)
    assert not (tmp_path / "records").exists()

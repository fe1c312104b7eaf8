import pytest

from measure import bandedge, quadcurrent
from measure.bench import BenchError
from measure.fourier import NotSettled


def tones(ngspice, fundamental_hz, vectors):
    """A log of ngspice's fourier tables, one for each named vector of (mean, amplitude, frequency) lines."""
    sources, lets = [], []
    for k, (name, lines) in enumerate(vectors.items()):
        node = "0"
        for j, (mean, amplitude, hz) in enumerate(lines):
            top = f"n{k}_{j}"
            sources.append(f"v{k}_{j} {top} {node} dc {mean} sin({mean} {amplitude} {hz})")
            node = top
        sources.append(f"r{k} {node} 0 1k")
        lets.append(f"let {name} = v({node})")
    names = " ".join(vectors)
    deck = "\n".join(["tones", *sources, ".control", "set nfreqs=22", "set fourgridsize=4096",
                      "tran 5p 20n", *lets, f"fourier {fundamental_hz} {names}", ".endc", ".end"])
    return ngspice(deck)


def band(ngspice, rejection_300_db, rejection_500_db, early_drift=1.0):
    """Each wanted tone at 10 mV of differential emf gives 50 mV of if; the image a rejection below."""
    vectors = {}
    for tone, if_hz, drop_db in ((1900, 300e6, 0), (1300, 300e6, rejection_300_db),
                                 (2100, 500e6, 0), (1100, 500e6, rejection_500_db)):
        out = 50e-3 * 10 ** (-drop_db / 20)
        vectors[f"if_{tone}"] = [(0, out, if_hz)]
        vectors[f"early_{tone}"] = [(0, out * early_drift, if_hz)]
        vectors[f"source_{tone}"] = [(0, 10e-3, tone * 1e6)]
        vectors[f"power_{tone}"] = [(6e-3, 0, 100e6)]
    return tones(ngspice, 100e6, vectors)


@pytest.mark.parametrize("low, high", [(12.0, 20.0), (20.0, 12.0)])
def test_band_edges(ngspice, low, high):
    figures = bandedge.measure(band(ngspice, low, high))
    # 50 mV against 5 mV available
    assert figures["gain_if300_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["image_rejection_if300_db"] == pytest.approx(low, abs=0.02)
    assert figures["image_rejection_if500_db"] == pytest.approx(high, abs=0.02)
    assert figures["band_min_db"] == pytest.approx(12.0, abs=0.02)


def test_band_edge_unsettled(ngspice):
    with pytest.raises(NotSettled):
        bandedge.measure(band(ngspice, 15.0, 15.0, early_drift=1.05))


def test_band_edge_missing_table(ngspice):
    folder = tones(ngspice, 100e6, {"if_1900": [(0, 1e-3, 300e6)]})
    with pytest.raises(BenchError, match="no Fourier table"):
        bandedge.measure(folder)


def currents(ngspice, quad_p, quad_n, early=1.0):
    folder = tones(ngspice, 200e6, {
        "quad_p": [(quad_p, 0.1e-3, 2e9)],
        "quad_n": [(quad_n, 0.1e-3, 2e9)],
        "pair": [(0, 0.4e-3, 2e9)],
        "early_pair": [(0, 0.4e-3 * early, 2e9)],
    })
    (folder / quadcurrent.LOG).write_text((folder / "run.log").read_text())
    return folder


@pytest.mark.parametrize("quad_p, quad_n", [(0.7e-3, 0.65e-3), (0.65e-3, 0.7e-3)])
def test_quad_current_weaker_side(ngspice, quad_p, quad_n):
    figures = quadcurrent.measure(currents(ngspice, quad_p, quad_n))
    assert figures["quad_dc_ma"] == pytest.approx(0.65, rel=1e-3)
    assert figures["pair_rf_ma"] == pytest.approx(0.4, rel=1e-3)
    assert figures["quad_dc_over_rf"] == pytest.approx(1.625, rel=2e-3)


def test_quad_current_unsettled(ngspice):
    with pytest.raises(NotSettled):
        quadcurrent.measure(currents(ngspice, 0.7e-3, 0.7e-3, early=1.05))

import shutil
from pathlib import Path

import numpy as np
import pytest

from model import bench, deck, params

HENRY, OHM = 4e-9, 6.2832

# a corner's parameters as the bench finds them, against a sine lo at time zero
PAIR = {"farad": 0.18e-12, "siemens": 4.8e-3, "b0": -2.9e-3, "b1": 0.03e-12, "hz": 2.2e9, "q": 2.2}
QUAD = {"g0": 7.5e-3, "farad": 0.16e-12, "g2": -2.7e-3 + 0.5e-3j, "c2": -0.12e-12 - 0.02e-12j,
        "h": 0.3e-3 - 5.6e-3j, "node_siemens": 0.1e-3, "node_farad": 0.15e-12,
        "m": -0.14 + 0.08j, "n": 3.4e-12 + 5.7e-12j, "if_ohm": 830.0, "if_hz": 1.39e9, "if_q": 0.48}
ELEMENTS = [(1.85e-12 + k * 0.2e-12, 0.1e-3 + k * 0.06e-3, 1.41e-12 + k * 0.045e-12) for k in range(8)]


def corner():
    notches = []
    for c_end, g_end, c_tank in ELEMENTS:
        zero, q, pole = params.notch_terms(c_end, g_end, c_tank, HENRY, OHM)
        notches.append({"zero_hz": zero, "q": q, "pole_hz": pole, "shunt_farad": 0.05e-12, "tank_siemens": 0.4e-3})
    return {"lo_hz": 1.6e9, "lo_volt": 0.8944, "gm": 0.0174, "input_hz": 2.18e9, "input_q": 2.16,
            "if_limit": 0.46, "pair": PAIR, "quad": QUAD, "notches": notches, "henry": HENRY, "ohm": OHM}


def expected_gain_db(p, code, rf_hz, sidebands=4):
    """The model's small-signal gain, solved in frequency over the rf line and its sidebands at 2 lo.

    The components are those of exp(j w t) at w = w_rf + 2 k w_lo. A term 2 Re(X exp(j 2 w_lo t))
    moves a component up one sideband with X and down one with conj(X).
    """
    lo = 2 * np.pi * p["lo_hz"]
    quad, pair = p["quad"], p["pair"]
    c_end, g_end, c_tank = ELEMENTS[code]
    orders = range(-sidebands, sidebands + 1)
    w = [2 * np.pi * rf_hz + 2 * k * lo for k in orders]

    def node(omega):
        s = 1j * omega
        resonance = 2 * np.pi * pair["hz"]
        tank = 1 / (s * c_tank + 0.4e-3 + 1 / (s * HENRY + OHM))
        branch = 1 / (1 / (s * c_end + g_end) + tank)
        pair_term = (pair["b0"] + pair["b1"] * s) / (1 + s / (resonance * pair["q"]) + (s / resonance) ** 2)
        return (quad["node_siemens"] + pair["siemens"] + quad["g0"]
                + s * (quad["node_farad"] + pair["farad"] + quad["farad"] + 0.05e-12) + pair_term + branch)

    size = len(w)
    matrix = np.zeros((size, size), complex)
    drive = np.zeros(size, complex)
    for row, omega in enumerate(w):
        matrix[row, row] = node(omega)
        if row > 0:
            matrix[row, row - 1] = quad["g2"] + 1j * omega * quad["c2"]
        if row < size - 1:
            matrix[row, row + 1] = np.conj(quad["g2"]) + 1j * omega * np.conj(quad["c2"])
    centre = sidebands
    norton = p["gm"] * params.low_pass(rf_hz, 1, p["input_hz"], p["input_q"])
    omega_rf = 2 * np.pi * rf_hz
    drive[centre] = norton
    drive[centre + 1] = (quad["m"] + 1j * omega_rf * quad["n"]) * norton
    drive[centre - 1] = (np.conj(quad["m"]) + 1j * omega_rf * np.conj(quad["n"])) * norton
    x = np.linalg.solve(matrix, drive)

    current = np.conj(quad["h"]) * x[centre] + quad["h"] * x[centre - 1]
    output = params.low_pass(abs(rf_hz - p["lo_hz"]), quad["if_ohm"], quad["if_hz"], quad["if_q"]) * current
    return 20 * np.log10(abs(output))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to test the model")
    folder = tmp_path_factory.mktemp("model")
    p = corner()
    bench.write_header(p, folder / "murmix_params.svh", "test")
    return bench.Model(folder), p


@pytest.mark.parametrize("code, rf_hz", [(3, 2.0e9), (3, 1.2e9), (0, 1.2e9), (7, 1.9e9)])
def test_model_follows_its_equations(model, code, rf_hz):
    runner, p = model
    assert runner.gain_db(code, rf_hz, p["lo_hz"], rf_dbm=-50) == pytest.approx(expected_gain_db(p, code, rf_hz), abs=0.01)


def test_model_compresses_only_at_large_input(model):
    runner, p = model
    small = runner.gain_db(3, 2.0e9, p["lo_hz"], rf_dbm=-60)
    assert runner.gain_db(3, 2.0e9, p["lo_hz"], rf_dbm=-50) == pytest.approx(small, abs=0.01)
    assert runner.gain_db(3, 2.0e9, p["lo_hz"], rf_dbm=0) < small - 3


def test_model_run_without_a_line_fails(model):
    runner, _ = model
    with pytest.raises(bench.ModelError):
        runner.run(3, 2.0e9, [])


def test_low_pass_fit_recovers_its_response():
    f = np.linspace(0.1e9, 1.8e9, 40)
    gain, hz, q, worst = params.fit_low_pass(f, params.low_pass(f, 830, 1.39e9, 0.48))
    assert (gain, hz, q) == pytest.approx((830, 1.39e9, 0.48), rel=1e-6)
    assert worst < 1e-6


def test_low_pass_fit_refuses_a_high_pass():
    f = np.linspace(0.1e9, 1.8e9, 40)
    with pytest.raises(params.FitError):
        params.fit_low_pass(f, 1 / params.low_pass(f, 1, 1.0e9, 0.7))


def test_notch_fit_recovers_zero_q_and_pole():
    f = np.linspace(0.8e9, 3.0e9, 111)
    truth = np.array([2.47, 0.26, 1.55, 0.05, 0.41])
    fit = params.fit_notch(f, params.notch_impedance(truth, f, HENRY, OHM), HENRY, OHM)
    zero, q, pole = params.notch_terms(*(truth * params.NOTCH_SCALE)[[0, 1, 2]], HENRY, OHM)
    assert (fit["zero_hz"], fit["q"], fit["pole_hz"]) == pytest.approx((zero, q, pole), rel=1e-4)
    assert 1.2e9 < zero < 1.3e9


def test_notch_fit_refuses_another_network():
    f = np.linspace(0.8e9, 3.0e9, 111)
    with pytest.raises(params.FitError):
        params.fit_notch(f, 50 / (1 + 1j * f / 1e9) ** 3, HENRY, OHM)


def test_pair_fit_recovers_its_admittance():
    f = np.linspace(0.8e9, 2.9e9, 85)
    truth = np.array([0.18, 4.8, -2.9, 0.03, 2.2, 2.2])
    fit = params.fit_pair(f, params.pair_admittance(truth, f))
    assert fit["worst_db"] < 0.01
    assert (fit["hz"], fit["q"]) == pytest.approx((2.2e9, 2.2), rel=1e-3)


def test_sweep_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f" {1e9 + k * 1e8:e} {k:e} {1e9 + k * 1e8:e} {-k:e}\n" for k in range(10)))
    f, value = params.read_sweep(good)
    assert value[3] == 3 - 3j and f[1] == 1.1e9
    with pytest.raises(params.FitError):
        params.read_sweep(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace(" 3.000000e+00", " x", 1))
    with pytest.raises(params.FitError):
        params.read_sweep(garbled)
    short = tmp_path / "short.txt"
    short.write_text("".join(line.rsplit(" ", 2)[0] + "\n" for line in good.read_text().splitlines()))
    with pytest.raises(params.FitError):
        params.read_sweep(short)


def test_two_runs_separate_two_terms():
    first, second = (1 + 1j, 0.2 - 0.1j), (0.3j, 1 - 0.5j)
    a, b = 0.7 - 0.2j, -0.1 + 0.4j
    found = params.solve_pair((first, first[0] * a + first[1] * b), (second, second[0] * a + second[1] * b))
    assert found == pytest.approx([a, b])
    with pytest.raises(params.FitError):
        params.solve_pair((first, 1), (first, 2))


def test_deck_parameters_read_their_suffixes(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* title\n.param a=13.5n b=50u c=2e9 d=1.5meg\nR1 a b 1k\n")
    assert bench.deck_params(path) == pytest.approx({"a": 13.5e-9, "b": 50e-6, "c": 2e9, "d": 1.5e6})


def test_inline_drops_the_cells_and_reads_the_rest(tmp_path):
    top = tmp_path / "top.sp"
    part = tmp_path / "part.sp"
    part.write_text("R1 a 0 1k")
    top.write_text(f"* title\n.include {deck.ROOT}/spice/murmix_quad.sp\n.include part.sp\n.end")
    text = deck.inline(top, ["murmix_quad"])
    assert "R1 a 0 1k" in text and "murmix_quad.sp" not in text and ".subckt murmix_quad" not in text
    part.unlink()
    with pytest.raises(deck.DeckError):
        deck.inline(top, ["murmix_quad"])


def test_probe_needs_the_top_level_lines():
    text = f"{deck.PAIR}\n{deck.QUAD}\n"
    probed = deck.probe(text)
    assert "Vqx_p x_p qx_p 0" in probed and "Vdx_n dx_n x_n 0" in probed
    with pytest.raises(deck.DeckError):
        deck.probe(deck.QUAD)


def test_trim_lines_must_appear_once():
    assert bench.trimmed_code("code = 3.0\nnotch_mhz = 1236.9\n") == (3, 1236.9)
    with pytest.raises(bench.ModelError):
        bench.trimmed_code("code = 3.0\n")
    with pytest.raises(bench.ModelError):
        bench.trimmed_code("code = 3\nnotch_mhz = 1\ncode = 4\nnotch_mhz = 2\n")

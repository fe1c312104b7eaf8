"""Parameters of the real-number model from the block runs of one corner.

Every quantity is for one side of the differential circuit: a voltage is half the
differential one, a current is the differential-mode current of a side. Phases of the
time-varying terms are taken against the lo emf's cosine, theta.
"""

from pathlib import Path

import numpy as np

from measure.fourier import Table

CODES = range(8)
REFERENCE_HZ = 2.0e9
# a fit further than this from its run anywhere in the sweep is refused
WORST_DB = 0.5


class FitError(Exception):
    """A block run whose data the model's form does not follow."""


def read_sweep(path: Path):
    """Frequency and complex value of an ngspice wrdata file of real and imaginary parts."""
    if not path.is_file():
        raise FitError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[1] != 4 or len(data) < 8 or not np.allclose(data[:, 0], data[:, 2]):
        raise FitError(f"{path}: expected rows of frequency, real, frequency, imaginary")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def low_pass(f, gain, hz, q):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    w = 2 * np.pi * hz
    return gain * w * w / (s * s + s * w / q + w * w)


def fit_low_pass(f, h):
    """Gain, natural frequency and q of a second-order low-pass with the magnitudes given.

    1/|H|^2 is a quadratic in the square of frequency, so the fit is linear.
    """
    u = (np.asarray(f) / REFERENCE_HZ) ** 2
    weight = np.abs(h) ** 2
    rows = np.vstack([np.ones_like(u), u, u * u]).T * weight[:, None]
    (a, b, c), *_ = np.linalg.lstsq(rows, np.ones_like(u), rcond=None)
    if not (a > 0 and c > 0):
        raise FitError("the response is not that of a second-order low-pass")
    hz = REFERENCE_HZ * (a / c) ** 0.25
    inverse_q2 = b * (hz / REFERENCE_HZ) ** 2 / a + 2
    if not inverse_q2 > 0:
        raise FitError("the low-pass fit has no real q")
    gain, q = 1 / np.sqrt(a), 1 / np.sqrt(inverse_q2)
    worst = np.max(np.abs(20 * np.log10(np.abs(low_pass(f, gain, hz, q) / h))))
    if worst > WORST_DB:
        raise FitError(f"the low-pass fit misses its data by {worst:.2f} dB")
    return gain, hz, q, worst


def levenberg_marquardt(residual, start, iterations=300):
    """Least squares of a real residual vector, from a start that is near."""
    p = np.array(start, dtype=float)
    r = residual(p)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for k in range(len(p)):
            step = np.zeros_like(p)
            step[k] = 1e-6 * max(abs(p[k]), 1e-3)
            jacobian[:, k] = (residual(p + step) - r) / step[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            move = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal)), -gradient, rcond=None)[0]
            trial = p + move
            r_trial = residual(trial)
            if r_trial @ r_trial < cost:
                p, r, cost = trial, r_trial, r_trial @ r_trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return p, cost
        if np.linalg.norm(move) < 1e-10 * np.linalg.norm(p):
            break
    return p, cost


def relative(model, f, measured):
    def residual(p):
        error = (model(p, f) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])
    return residual


# notch network of a side: the end capacitor with its loss in parallel, then the tank of
# capacitance, loss and the coil, and a shunt capacitance at the source node
NOTCH_SCALE = np.array([1e-12, 1e-3, 1e-12, 1e-12, 1e-3])


def notch_impedance(p, f, henry, ohm):
    c_end, g_end, c_tank, c_shunt, g_tank = p * NOTCH_SCALE
    s = 2j * np.pi * np.asarray(f)
    tank = 1 / (s * c_tank + g_tank + 1 / (s * henry + ohm))
    branch = 1 / (s * c_end + g_end) + tank
    return 1 / (s * c_shunt + 1 / branch)


def notch_terms(c_end, g_end, c_tank, henry, ohm):
    """Zero, q and pole of the branch; murmix.sv inverts the same relations."""
    w_zero = 1 / np.sqrt(henry * (c_end + c_tank))
    w_pole = 1 / np.sqrt(henry * c_tank)
    slope = 1 / (w_zero ** 2 * c_end * (1 - (w_zero / w_pole) ** 2))
    series = g_end / (w_zero * c_end) ** 2 + ohm * ((c_end + c_tank) / c_end) ** 2
    return w_zero / (2 * np.pi), w_zero * slope / series, w_pole / (2 * np.pi)


def fit_notch(f, z, henry, ohm):
    # a start from the deepest point, which a badly slipped bank can push into the pole
    zero_hz = f[np.argmin(np.abs(z))]
    c_tank = 1 / (henry * (2 * np.pi * 2.2e9) ** 2)
    c_end = 1 / (henry * (2 * np.pi * zero_hz) ** 2) - c_tank
    start = np.array([c_end, 1e-3, c_tank, 0.05e-12, 0.3e-3]) / NOTCH_SCALE
    p, _ = levenberg_marquardt(relative(lambda p, f: notch_impedance(p, f, henry, ohm), f, z), start)
    worst = np.max(np.abs(20 * np.log10(np.abs(notch_impedance(p, f, henry, ohm) / z))))
    if worst > WORST_DB:
        raise FitError(f"the notch fit misses its run by {worst:.2f} dB")
    c_end, g_end, c_tank, c_shunt, g_tank = p * NOTCH_SCALE
    zero, q, pole = notch_terms(c_end, g_end, c_tank, henry, ohm)
    return {"zero_hz": zero, "q": q, "pole_hz": pole, "shunt_farad": c_shunt, "tank_siemens": g_tank,
            "p": p, "worst_db": worst}


# the pair's output admittance: conductance, capacitance and one resonance
PAIR_SCALE = np.array([1e-12, 1e-3, 1e-3, 1e-12, 1e9, 1])


def pair_admittance(p, f):
    farad, siemens, b0, b1, hz, q = p * PAIR_SCALE
    s = 2j * np.pi * np.asarray(f)
    w = 2 * np.pi * hz
    return s * farad + siemens + (b0 + b1 * s) / (1 + s / (w * q) + (s / w) ** 2)


def fit_pair(f, y):
    best = None
    for hz in (1.8, 2.0, 2.2, 2.4):
        for q in (1, 2, 4):
            p, cost = levenberg_marquardt(relative(pair_admittance, f, y), [0.3, 1.0, 1.0, 0.3, hz, q])
            if best is None or cost < best[1]:
                best = (p, cost)
    p = best[0]
    # the resonance's frequency and q enter only as their product and square
    p[4:] = np.abs(p[4:])
    worst = np.max(np.abs(20 * np.log10(np.abs(pair_admittance(p, f) / y))))
    if worst > WORST_DB:
        raise FitError(f"the pair's admittance fit misses its run by {worst:.2f} dB")
    farad, siemens, b0, b1, hz, q = p * PAIR_SCALE
    return {"farad": farad, "siemens": siemens, "b0": b0, "b1": b1, "hz": hz, "q": q, "p": p,
            "worst_db": worst}


def coil(henry):
    """The bench's coil: its inductance, and a series resistance for a q of 8 at 2.0 GHz."""
    return henry, 2 * 3.14159265 * 2e9 * henry / 8


def solve_pair(first, second):
    """Two complex unknowns from two runs, each giving one linear equation."""
    matrix = np.array([first[0], second[0]])
    if abs(np.linalg.det(matrix)) < 1e-12 * np.abs(matrix).max() ** 2:
        raise FitError("the two runs do not separate the conversion terms")
    return np.linalg.solve(matrix, [first[1], second[1]])


def conversion(tables: dict[str, Table], itest: float, lo_hz: float, notch: dict, henry: float, ohm: float,
               pair: dict):
    """The quad's and pair's conversion terms and the rest of the source node, from the quad runs.

    Run 1200 drives a test current at 1.2 GHz into the source nodes and an rf tone at 1.4 GHz;
    run 2000 does so at 2.0 and 2.2 GHz. A side tone at 2.4 or 2.6 GHz adds if lines.
    """
    def line(name, run, hz):
        key = f"{name}_{run}"
        if key not in tables:
            raise FitError(f"the quad run's log holds no Fourier table for {key}")
        return tables[key].phasor(hz)

    low, high, if_hz = 1.2e9, 2.0e9, 0.4e9
    w_low, w_high = 2 * np.pi * low, 2 * np.pi * high
    x = {run: (line("x", run, low), line("x", run, high)) for run in (1200, 2000)}
    iq = {run: (line("iq", run, low), line("iq", run, high)) for run in (1200, 2000)}
    io = {run: line("io", run, if_hz) for run in (1200, 2000)}
    test = itest * np.exp(-0.5j * np.pi)

    # quad input current: iq(w) = y(w) x(w) + k(w) conj(x(2 lo - w))
    at_low = solve_pair(*[((x[run][0], np.conj(x[run][1])), iq[run][0]) for run in (1200, 2000)])
    at_high = solve_pair(*[((x[run][1], np.conj(x[run][0])), iq[run][1]) for run in (1200, 2000)])
    g0 = (at_low[0].real + at_high[0].real) / 2
    farad = (w_low * at_low[0].imag + w_high * at_high[0].imag) / (w_low ** 2 + w_high ** 2)
    # k(w) = g2 + j w c2 for a conductance and a capacitance that vary at twice the lo
    c2 = (at_high[1] - at_low[1]) / (1j * (w_high - w_low))
    g2 = at_low[1] - 1j * w_low * c2

    # quad output current at the if: io = h conj(x(low)) + conj(h) x(high)
    h_low, h_high = solve_pair(*[((np.conj(x[run][0]), x[run][1]), io[run]) for run in (1200, 2000)])
    h = (h_low + np.conj(h_high)) / 2

    # the rest of the source node at 2.0 GHz, where the notch is small beside it
    idrive = line("id", 2000, high)
    rest = (test + idrive - iq[2000][1]) / x[2000][1]
    rest -= 1 / notch_impedance(notch["p"], high, henry, ohm)
    node_siemens, node_farad = rest.real, rest.imag / w_high

    # the pair's modulation at twice the lo, m - j w n on its norton current at w
    terms = []
    gm_ratio = []
    for run, rf_hz in ((1200, 1.4e9), (2000, 2.2e9)):
        image_hz = 2 * lo_hz - rf_hz
        norton = line("id", run, rf_hz) + pair_admittance(pair["p"], rf_hz) * line("x", run, rf_hz)
        translated = line("id", run, image_hz) + pair_admittance(pair["p"], image_hz) * line("x", run, image_hz)
        terms.append((rf_hz, translated / np.conj(norton)))
        gm_ratio.append(abs(norton / line("source", run, rf_hz)))
    (f1, e1), (f2, e2) = terms
    n = (e1 - e2) / (-1j * 2 * np.pi * (f1 - f2))
    m = e1 + 1j * 2 * np.pi * f1 * n

    # if stage with the lo running, from the six if lines of the two runs
    if_f, if_z = [], []
    for run, lines in ((1200, (0.2e9, 0.4e9, 0.8e9)), (2000, (0.4e9, 0.6e9, 1.0e9))):
        for hz in lines:
            if_f.append(hz)
            if_z.append(line("if", run, hz) / line("io", run, hz))
    if_gain, if_hz_fit, if_q, _ = fit_low_pass(np.array(if_f), np.array(if_z))

    return {"g0": g0, "farad": farad, "g2": g2, "c2": c2, "h": h,
            "node_siemens": node_siemens, "node_farad": node_farad,
            "m": m, "n": n, "norton_rf": dict(zip((1.4e9, 2.2e9), gm_ratio)),
            "if_ohm": if_gain, "if_hz": if_hz_fit, "if_q": if_q}

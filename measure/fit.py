from dataclasses import dataclass

import numpy as np


class FitError(Exception):
    """A gain sweep whose low-pass fit gives no -3 dB point."""


@dataclass(frozen=True)
class BandwidthFit:
    """Fit of 1/|H(f)|^2 = c0 + c1 f^2 + c2 f^4, with f in Hz and H in V/V."""

    bandwidth_hz: float
    coefficients: tuple[float, float, float]
    max_residual_db: float

    @property
    def dc_gain_db(self) -> float:
        return -10 * np.log10(self.coefficients[0])

    def gain_db(self, frequency_hz) -> np.ndarray:
        c0, c1, c2 = self.coefficients
        square = np.asarray(frequency_hz, dtype=float) ** 2
        return -10 * np.log10(c0 + c1 * square + c2 * square ** 2)


def fit_bandwidth_db(frequencies_hz, gains_db) -> BandwidthFit:
    """-3 dB bandwidth from gains in dB, against the fit's own zero-frequency gain."""
    gains_db = np.asarray(gains_db, dtype=float)
    return _fit(frequencies_hz, 10 ** (gains_db / 20))


def fit_bandwidth_linear(frequencies_hz, gains) -> BandwidthFit:
    """-3 dB bandwidth from gains as magnitude ratios (V/V)."""
    gains = np.asarray(gains, dtype=float)
    if np.any(gains <= 0):
        raise FitError(f"linear gains must be positive, got {gains.tolist()}")
    return _fit(frequencies_hz, gains)


def _fit(frequencies_hz, gains) -> BandwidthFit:
    frequencies = np.asarray(frequencies_hz, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape:
        raise FitError(f"need one gain per frequency, got {frequencies.shape} and {gains.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise FitError("frequencies and gains must be finite")
    if np.any(frequencies <= 0) or np.unique(frequencies).size < 3:
        raise FitError(f"need at least three distinct positive frequencies, got {frequencies.tolist()}")

    # work in GHz to keep the columns of the same order
    square = (frequencies / 1e9) ** 2
    inverse = 1 / gains ** 2

    # rows scaled by 1/inverse, so the residuals are relative (near dB) errors
    design = np.column_stack([np.ones_like(square), square, square ** 2]) / inverse[:, None]
    (c0, c1, c2), *_ = np.linalg.lstsq(design, np.ones_like(square), rcond=None)

    if not c0 > 0:
        raise FitError(f"fit has a zero-frequency term c0 = {c0:.4g}, which must be positive")

    # round-off leaves c1 and c2 near 1e-17 on a flat response, so clear them first
    c1, c2 = (0.0 if abs(term) < 1e-9 * c0 else term for term in (c1, c2))

    # a fit that rises first (c1 < 0) reaches -3 dB only by extrapolation far past the data
    if c1 < 0:
        raise FitError(
            f"fitted response rises above its zero-frequency gain (c1 = {c1:.4g} /GHz^2), "
            f"gains {_list_db(gains)}"
        )
    crossing = _first_crossing(c0, c1, c2)
    if crossing is None:
        raise FitError(
            f"fitted response never falls 3 dB below its zero-frequency gain "
            f"(c0 = {c0:.4g}, c1 = {c1:.4g} /GHz^2, c2 = {c2:.4g} /GHz^4), gains {_list_db(gains)}"
        )

    fitted = c0 + c1 * square + c2 * square ** 2
    residual = 10 * np.log10(fitted * gains ** 2)
    return BandwidthFit(
        bandwidth_hz=float(np.sqrt(crossing) * 1e9),
        coefficients=(float(c0), float(c1) / 1e18, float(c2) / 1e36),
        max_residual_db=float(np.max(np.abs(residual))),
    )


def _first_crossing(c0, c1, c2):
    """Smallest u > 0 with c0 + c1 u + c2 u^2 = 2 c0, or None."""
    roots = np.roots([c2, c1, -c0]) if c2 != 0 else np.roots([c1, -c0])
    real = [root.real for root in np.atleast_1d(roots) if abs(root.imag) <= 1e-12 * abs(root) and root.real > 0]
    return min(real) if real else None


def _list_db(gains) -> str:
    return ", ".join(f"{20 * np.log10(gain):.2f}" for gain in gains) + " dB"

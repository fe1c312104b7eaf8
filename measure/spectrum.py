from dataclasses import dataclass

import numpy as np

GRID_HZ = 200e6
SETTLE_DB = 0.1
POINTS_PER_PERIOD = 4096


class SpectrumError(Exception):
    """A record that cannot be read into grid lines."""


class NotSettled(SpectrumError):
    """A record whose wanted line has not settled over the read window."""


@dataclass(frozen=True)
class Lines:
    """Grid lines of a read window.

    phasors[k] is the line at k * grid_hz, so that x(t) = Re(P exp(j 2 pi f t))
    with t counted from zero of the record's time axis. A cosine of peak
    amplitude A and phase phi reads A exp(j phi), and phasors[0] is the mean.
    """

    phasors: np.ndarray
    grid_hz: float
    start: float
    stop: float
    periods: int
    period_db: np.ndarray

    @property
    def frequencies(self) -> np.ndarray:
        return np.arange(len(self.phasors)) * self.grid_hz

    def index(self, frequency_hz: float) -> int:
        k = int(round(frequency_hz / self.grid_hz))
        if abs(frequency_hz - k * self.grid_hz) > 1e-6 * self.grid_hz:
            raise SpectrumError(f"{frequency_hz / 1e6:g} MHz is not on the {self.grid_hz / 1e6:g} MHz grid")
        if not 0 <= k < len(self.phasors):
            top = (len(self.phasors) - 1) * self.grid_hz
            raise SpectrumError(f"{frequency_hz / 1e6:g} MHz is outside the lines read (0 to {top / 1e6:g} MHz)")
        return k

    def phasor(self, frequency_hz: float) -> complex:
        return complex(self.phasors[self.index(frequency_hz)])

    def amplitude(self, frequency_hz: float) -> float:
        return abs(self.phasor(frequency_hz))

    def level_db(self, frequency_hz: float) -> float:
        """Line level in dB relative to 1 (dBV peak for a voltage)."""
        return _db(self.amplitude(frequency_hz))


def read_lines(time, values, wanted_hz: float, harmonics: int = 10, start: float | None = None,
               grid_hz: float = GRID_HZ, settle_db: float = SETTLE_DB,
               points: int = POINTS_PER_PERIOD) -> Lines:
    """Read grid lines 0..harmonics over whole periods once the wanted line has settled.

    Without `start`, the window begins at the earliest period from which every
    later period lies within `settle_db` of the last at `wanted_hz`. With
    `start`, it begins there.
    Either way it runs to the last whole period, and NotSettled is raised when
    its first and last periods disagree by more than `settle_db`.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    _check_record(time, values, harmonics, grid_hz, points)
    period = 1.0 / grid_hz
    wanted = int(round(wanted_hz / grid_hz))
    if abs(wanted_hz - wanted * grid_hz) > 1e-6 * grid_hz or not 0 <= wanted <= harmonics:
        raise SpectrumError(f"wanted line {wanted_hz / 1e6:g} MHz is not a grid line from 0 to harmonic {harmonics}")

    first = time[0] if start is None else float(start)
    if first < time[0] - 1e-9 * period:
        raise SpectrumError(f"window start {first * 1e9:g} ns is before the record starts ({time[0] * 1e9:g} ns)")
    # allow for the last time point landing a hair short of the stop time
    count = int(np.floor((time[-1] - first) / period + 1e-6))
    if count < 2:
        raise NotSettled(
            f"{count} whole period(s) of {period * 1e9:g} ns from {first * 1e9:g} ns to the record end "
            f"at {time[-1] * 1e9:g} ns, two are needed"
        )

    starts = first + period * np.arange(count)
    table = np.array([_period_phasors(time, values, begin, period, harmonics, points) for begin in starts])
    levels = _db(np.abs(table[:, wanted]))

    # earliest period from which every later one lies within settle_db of the last
    if start is None:
        with np.errstate(invalid="ignore"):
            near_last = np.abs(levels - levels[-1]) <= settle_db
        if not near_last[-2]:
            raise NotSettled(
                f"the last two periods disagree by more than {settle_db:g} dB at {wanted_hz / 1e6:g} MHz "
                f"(levels {_list_db(levels)})"
            )
        settled = int(np.flatnonzero(~near_last)[-1] + 1) if not near_last.all() else 0
        settled = min(settled, count - 2)
        starts, table, levels = starts[settled:], table[settled:], levels[settled:]

    # first against last
    with np.errstate(invalid="ignore"):
        drift = abs(levels[-1] - levels[0])
    if not drift <= settle_db:
        raise NotSettled(
            f"line at {wanted_hz / 1e6:g} MHz moves {drift:.3g} dB from the period at {starts[0] * 1e9:g} ns "
            f"to the one at {starts[-1] * 1e9:g} ns, more than {settle_db:g} dB (levels {_list_db(levels)})"
        )

    return Lines(
        phasors=table.mean(axis=0),
        grid_hz=grid_hz,
        start=float(starts[0]),
        stop=float(starts[-1] + period),
        periods=len(starts),
        period_db=levels,
    )


def spur_margin_db(lines: Lines, wanted_hz: float, other_hz) -> float:
    """Wanted line in dB above the largest of the other lines named (the wanted one is skipped)."""
    wanted = lines.index(wanted_hz)
    others = sorted({lines.index(frequency) for frequency in other_hz} - {wanted})
    if not others:
        raise SpectrumError("spur margin needs at least one line other than the wanted one")
    amplitude = abs(lines.phasors[wanted])
    if amplitude == 0:
        raise SpectrumError(f"wanted line at {wanted_hz / 1e6:g} MHz is zero")
    largest = np.max(np.abs(lines.phasors[others]))
    return _db(amplitude) - _db(largest)


def _check_record(time, values, harmonics, grid_hz, points):
    if time.ndim != 1 or time.shape != values.shape:
        raise SpectrumError(f"time and values must be 1-D of one length, not {time.shape} and {values.shape}")
    if time.size < 2:
        raise SpectrumError(f"record holds {time.size} point(s)")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpectrumError("record holds a value that is not finite")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise SpectrumError(f"time runs backwards at {time[1:][steps < 0][0] * 1e9:g} ns")
    if not 1 <= harmonics < points // 4:
        raise SpectrumError(f"{harmonics} harmonics cannot be read from {points} points a period")

    # a coarse record interpolates into wrong lines without any sign, so refuse it
    coarsest = 1.0 / (grid_hz * harmonics * 8)
    if steps.max() > coarsest:
        raise SpectrumError(
            f"time step of {steps.max() * 1e12:.3g} ps is too coarse to read up to "
            f"{harmonics * grid_hz / 1e9:g} GHz, at most {coarsest * 1e12:.3g} ps is needed"
        )


def _period_phasors(time, values, start, period, harmonics, points):
    # linear interpolation reads a line low by about (2 pi f h)^2 / 12 for a time step h,
    # which stays under 0.1 % up to 2 GHz with steps of 8 ps or less
    instants = start + np.arange(points) * (period / points)
    spectrum = np.fft.rfft(np.interp(instants, time, values))[:harmonics + 1] / points
    spectrum[1:] *= 2

    # refer phases to t = 0 rather than to the period start
    k = np.arange(harmonics + 1)
    return spectrum * np.exp(-2j * np.pi * k * (start / period))


def _db(amplitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude)


def _list_db(levels) -> str:
    return ", ".join(f"{level:.2f}" for level in levels) + " dB"

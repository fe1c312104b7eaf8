import re
from dataclasses import dataclass

import numpy as np

SETTLE_DB = 0.1
MIN_GRIDSIZE = 4096
MIN_HARMONICS = 11

HEADING = re.compile(r"^Fourier analysis for (\S+):\s*$")
SETTINGS = re.compile(
    r"^\s*No\. Harmonics: (\d+), THD: \S+ %, Gridsize: (\d+), Interpolation Degree: (\d+)\s*$")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
# the normalised columns are not read, and hold nan where the fundamental is zero
ROW = re.compile(r"^\s*(\d+)\s+" + r"\s+".join([NUMBER] * 3) + r"\s+\S+\s+\S+\s*$")


class FourierError(Exception):
    """A Fourier table of ngspice that cannot be read in full."""


class NotSettled(FourierError):
    """A record whose wanted line moved between the two periods read."""


@dataclass(frozen=True)
class Table:
    """One table of ngspice's fourier command: the lines of the last period of a vector.

    magnitudes[0] is the signed mean. phases_deg are ngspice's, against a sine.
    """

    name: str
    fundamental_hz: float
    magnitudes: np.ndarray
    phases_deg: np.ndarray
    gridsize: int

    def index(self, frequency_hz: float) -> int:
        k = int(round(frequency_hz / self.fundamental_hz))
        if abs(frequency_hz - k * self.fundamental_hz) > 1e-6 * self.fundamental_hz:
            raise FourierError(f"{self.name}: {frequency_hz / 1e6:g} MHz is not a harmonic of "
                               f"{self.fundamental_hz / 1e6:g} MHz")
        if not 0 <= k < len(self.magnitudes):
            top = (len(self.magnitudes) - 1) * self.fundamental_hz
            raise FourierError(f"{self.name}: {frequency_hz / 1e6:g} MHz is outside the table "
                               f"(0 to {top / 1e6:g} MHz)")
        return k

    @property
    def mean(self) -> float:
        return float(self.magnitudes[0])

    def amplitude(self, frequency_hz: float) -> float:
        return abs(float(self.magnitudes[self.index(frequency_hz)]))

    def phase_deg(self, frequency_hz: float) -> float:
        return float(self.phases_deg[self.index(frequency_hz)])

    def phasor(self, frequency_hz: float) -> complex:
        """The line as a complex amplitude against a cosine at time zero."""
        k = self.index(frequency_hz)
        return complex(self.magnitudes[k] * np.exp(1j * np.radians(self.phases_deg[k] - 90)))

    def level_db(self, frequency_hz: float) -> float:
        amplitude = self.amplitude(frequency_hz)
        if amplitude == 0:
            raise FourierError(f"{self.name}: the line at {frequency_hz / 1e6:g} MHz is zero")
        return 20 * np.log10(amplitude)


def read_tables(text: str, source: str = "log") -> dict[str, Table]:
    """Every Fourier table in the text of an ngspice log, by vector name."""
    lines = text.splitlines()
    tables = {}
    position = 0
    while position < len(lines):
        heading = HEADING.match(lines[position])
        position += 1
        if heading is None:
            continue
        name = heading.group(1)
        where = f"{source}: Fourier table of {name}"
        if name in tables:
            raise FourierError(f"{where} appears twice")
        table, position = _read_table(lines, position, name, where)
        tables[name] = table
    return tables


def _read_table(lines, position, name, where):
    settings = SETTINGS.match(lines[position]) if position < len(lines) else None
    if settings is None:
        raise FourierError(f"{where}: no 'No. Harmonics' line after the heading")
    harmonics, gridsize = int(settings.group(1)), int(settings.group(2))
    if harmonics < MIN_HARMONICS:
        raise FourierError(f"{where}: {harmonics} harmonics, at least {MIN_HARMONICS} are needed (set nfreqs)")
    if gridsize < MIN_GRIDSIZE:
        raise FourierError(f"{where}: grid of {gridsize} points, at least {MIN_GRIDSIZE} are needed "
                           f"(set fourgridsize)")
    position += 1

    # blank line, column titles and the rule under them
    while position < len(lines) and not lines[position].strip():
        position += 1
    if position + 1 >= len(lines) or not lines[position].split()[:1] == ["Harmonic"]:
        raise FourierError(f"{where}: no column titles")
    position += 2

    rows = []
    for harmonic in range(harmonics):
        row = ROW.match(lines[position]) if position < len(lines) else None
        if row is None:
            found = repr(lines[position]) if position < len(lines) else "the end of the log"
            raise FourierError(f"{where}: row {harmonic} of {harmonics} is unreadable, found {found}")
        if int(row.group(1)) != harmonic:
            raise FourierError(f"{where}: row {harmonic} is numbered {row.group(1)}")
        rows.append([float(value) for value in row.groups()[1:]])
        position += 1

    frequencies, magnitudes, phases = (np.array(column) for column in zip(*rows))
    fundamental = frequencies[1]
    if not fundamental > 0 or not np.allclose(frequencies, fundamental * np.arange(harmonics), rtol=1e-5):
        raise FourierError(f"{where}: frequencies {frequencies.tolist()} are not the harmonics of one line")
    if not (np.all(np.isfinite(magnitudes)) and np.all(np.isfinite(phases))):
        raise FourierError(f"{where}: a magnitude or phase is not finite")
    return Table(name, float(fundamental), magnitudes, phases, gridsize), position


def check_settled(late: Table, early: Table, wanted_hz: float, settle_db: float = SETTLE_DB) -> float:
    """Level change of the wanted line from the early period to the late one, refused past settle_db."""
    drift = late.level_db(wanted_hz) - early.level_db(wanted_hz)
    if not abs(drift) <= settle_db:
        raise NotSettled(f"{late.name}: the line at {wanted_hz / 1e6:g} MHz moves {drift:+.3g} dB from "
                         f"{early.name} to the last period, more than {settle_db:g} dB")
    return drift


def spur_margin_db(table: Table, wanted_hz: float, other_hz) -> float:
    """Wanted line in dB above the largest of the other lines named (the wanted one is skipped)."""
    wanted = table.index(wanted_hz)
    others = sorted({table.index(frequency) for frequency in other_hz} - {wanted})
    if not others:
        raise FourierError("spur margin needs at least one line other than the wanted one")
    largest = max(abs(table.magnitudes[k]) for k in others)
    if largest == 0:
        raise FourierError(f"{table.name}: every other line is zero")
    return table.level_db(wanted_hz) - 20 * np.log10(largest)

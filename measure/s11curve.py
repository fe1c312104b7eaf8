import os
import re
from pathlib import Path

import numpy as np

from .bench import BenchError, main

BAND_HZ = (1.9e9, 2.1e9)
CURVE = "s11curve.txt"
RECORDS = Path(__file__).resolve().parent.parent / "build" / "records"
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_curve(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency in Hz and S11 in dB from the two columns that wrdata wrote."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "s11"]:
        raise BenchError(f"{path}: the first line is not the column titles 'frequency s11'")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != 2 or not all(NUMBER.match(word) for word in words):
            raise BenchError(f"{path}: line {number} is not two numbers: {' '.join(words)!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 3:
        raise BenchError(f"{path}: {len(rows)} points, a sweep is expected")

    frequency, s11 = np.array(rows).T
    if not np.all(np.isfinite(s11)):
        raise BenchError(f"{path}: an S11 value is not finite")
    if not np.all(np.diff(frequency) > 0):
        raise BenchError(f"{path}: the frequencies do not rise")
    if frequency[0] > BAND_HZ[0] or frequency[-1] < BAND_HZ[1]:
        raise BenchError(f"{path}: the sweep ({frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz) "
                         f"does not cover the band")
    return frequency, s11


def write_record(path: Path, frequency, s11) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["freq_mhz,s11_db"] + [f"{hz / 1e6:.6g},{db:.6g}" for hz, db in zip(frequency, s11)]
    path.write_text("\n".join(lines) + "\n")


def measure(folder):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set, so the record has no name")
    frequency, s11 = read_curve(folder / CURVE)
    write_record(RECORDS / f"s11_{corner}.csv", frequency, s11)

    band = (frequency >= BAND_HZ[0] * (1 - 1e-9)) & (frequency <= BAND_HZ[1] * (1 + 1e-9))
    lowest = int(np.argmin(s11))
    return {
        "s11_max_db": float(np.max(s11[band])),
        "s11_min_db": float(s11[lowest]),
        "s11_min_mhz": frequency[lowest] / 1e6,
    }


if __name__ == "__main__":
    main(measure)

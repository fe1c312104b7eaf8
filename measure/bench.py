import os
import sys
from pathlib import Path

import numpy as np

from .fourier import check_settled, read_tables

IF_HZ = 400e6


class BenchError(Exception):
    """A bench run whose figures cannot be trusted."""


def run_folder() -> Path:
    """The folder of the run: the first argument, else $SIGNOFF_DIR."""
    name = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not name:
        raise BenchError("no run folder: give it as the argument or in SIGNOFF_DIR")
    folder = Path(name)
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} does not exist")
    return folder


def check_log(folder: Path, name: str = "run.log") -> None:
    """Refuse a run whose bias came from ngspice's transient fallback."""
    log = folder / name
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    text = log.read_text(errors="replace")
    if "Transient op" in text:
        raise BenchError(f"{log}: the operating point converged only by ngspice's transient fallback")


class ToneRun:
    """One transient with a single rf tone, read from the Fourier tables of the run's log.

    The deck prints tables for if_TAG (differential output), source_TAG (differential
    source), power_TAG (supply and reference power) over the last period, and early_TAG
    (differential output) over an earlier period.
    """

    def __init__(self, tables: dict, tag: str, tone_hz: float, wanted_hz: float = IF_HZ):
        self.wanted_hz = wanted_hz
        self.output = table(tables, f"if_{tag}")
        self.drift_db = check_settled(self.output, table(tables, f"early_{tag}"), wanted_hz)
        # half the differential emf reaches a matched load
        self.available = table(tables, f"source_{tag}").amplitude(tone_hz) / 2
        self.power = table(tables, f"power_{tag}").mean

    @property
    def gain_db(self) -> float:
        return 20 * np.log10(self.output.amplitude(self.wanted_hz) / self.available)


def table(tables: dict, name: str):
    if name not in tables:
        raise BenchError(f"the log holds no Fourier table for {name}")
    return tables[name]


def log_tables(folder: Path, name: str = "run.log") -> dict:
    log = folder / name
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    return read_tables(log.read_text(errors="replace"), str(log))


def window(grid: np.ndarray, values: np.ndarray, span: tuple[float, float]) -> np.ndarray:
    """The samples of a record on a time grid that fall inside span."""
    inside = (grid >= span[0]) & (grid < span[1])
    if not inside.any():
        raise BenchError(f"no sample between {span[0] * 1e9:g} and {span[1] * 1e9:g} ns")
    return values[inside]


def peak(grid: np.ndarray, values: np.ndarray, span: tuple[float, float]) -> float:
    return float(np.max(np.abs(window(grid, values, span))))


def figures(values: dict) -> None:
    for name, value in values.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(measure, before=None, log: str = "run.log") -> None:
    """Run a bench's reader, after the bench's own run if it makes one, and turn any refusal into a failed run."""
    try:
        folder = run_folder()
        if before:
            before(folder)
        check_log(folder, log)
        figures(measure(folder))
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

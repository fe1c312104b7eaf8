import os
import sys
from pathlib import Path

import numpy as np

from .raw import read_plot
from .spectrum import read_lines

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


def differential(plot, positive: str, negative: str) -> np.ndarray:
    return np.real(plot[positive]) - np.real(plot[negative])


class ToneRun:
    """One transient with a single rf tone: its if lines, available voltage and supply power."""

    def __init__(self, path: Path, tone_hz: float, wanted_hz: float = IF_HZ, start: float | None = None):
        plot = read_plot(path, "tran")
        time = plot.scale.real
        self.path = path
        self.output = read_lines(time, differential(plot, "v(if_p)", "v(if_n)"), wanted_hz, start=start)
        source = read_lines(time, differential(plot, "v(sp)", "v(sn)"), tone_hz, start=self.output.start)
        # half the differential emf reaches a matched load
        self.available = source.amplitude(tone_hz) / 2
        power = np.real(plot["v(vdd)"]) * -np.real(plot["i(vdd)"])
        self.power = window_mean(time, power, self.output.start, self.output.stop)
        self.wanted_hz = wanted_hz

    @property
    def gain_db(self) -> float:
        return 20 * np.log10(self.output.amplitude(self.wanted_hz) / self.available)


def window_mean(time, values, start: float, stop: float, points: int = 20000) -> float:
    """Mean over a window, from the record resampled onto a uniform grid."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise BenchError(f"window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the record")
    instants = np.linspace(start, stop, points, endpoint=False)
    return float(np.mean(np.interp(instants, time, values)))


def figures(values: dict) -> None:
    for name, value in values.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(measure) -> None:
    """Run a bench's reader and turn any refusal into a failed run."""
    try:
        folder = run_folder()
        check_log(folder)
        figures(measure(folder))
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

import os
import re

import numpy as np

from .bench import BenchError, ToneRun, log_tables, main
from .raw import read_plot

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100.0
STAGE = re.compile(r"^onoise(\.m\.xdut\.x(quad|ifout)\..*msky130_fd_pr__[np]fet_01v8|_r\.xdut\.x(quad|ifout)\..*\.(rbody|rhead))$")


def density(plot, name) -> float:
    return float(np.real(plot[name])[0])


def measure(folder):
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not np.isfinite(kelvin):
        raise BenchError("SIGNOFF_TEMP is not set, so the source noise is unknown")

    front = read_plot(folder / "front.raw")
    source = density(front, "onoise_rrf_p") ** 2 + density(front, "onoise_rrf_n") ** 2
    front_factor = density(front, "onoise_spectrum") ** 2 / source

    stage = read_plot(folder / "ifstage.raw")
    names = [name for name in stage.variables if STAGE.match(name.lower())]
    if not names:
        raise BenchError("ifstage.raw holds no quad or if-stage noise contribution")
    stage_noise = sum(density(stage, name) ** 2 for name in names)

    gain = 10 ** (ToneRun(log_tables(folder), "2000", 2.0e9).gain_db / 20)
    stage_factor = stage_noise / (gain ** 2 * BOLTZMANN * kelvin * SOURCE_OHM)

    ssb = 2 * front_factor + stage_factor
    return {
        "front_nf_db": 10 * np.log10(front_factor),
        "stage_share": stage_factor / ssb,
        "ssb_nf_db": 10 * np.log10(ssb),
    }


if __name__ == "__main__":
    main(measure)

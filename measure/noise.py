import os
import re

import numpy as np

from .bench import BenchError, ToneRun, log_tables, main
from .raw import read_plot

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100.0
STANDARD_KELVIN = 290.0
PHASES = 16
BALANCE = (4, 12)
STAGE = re.compile(r"^onoise(\.m\.xdut\.x(quad|ifout)\..*msky130_fd_pr__[np]fet_01v8|_r\.xdut\.x(quad|ifout)\..*\.(rbody|rhead))$")
HOLD = re.compile(r"^(gate_peak|bias_ohm) = (\S+)$", re.MULTILINE)
SWITCH = re.compile(r"^onoise\.m\.xdut\.xquad\..*msky130_fd_pr__nfet_01v8$")


def density(plot, name) -> float:
    return float(np.real(plot[name])[0])


def front_factor(plot) -> float:
    """Noise at the source nodes over the rf source's own part."""
    source = density(plot, "onoise_rrf_p") ** 2 + density(plot, "onoise_rrf_n") ** 2
    if source <= 0:
        raise BenchError(f"{plot.path}: the rf source adds no noise")
    return density(plot, "onoise_spectrum") ** 2 / source


def stage_parts(plot) -> tuple[float, float, float]:
    """The quad's and if stage's noise at the output, and of it the switches' and their flicker part."""
    names = [name for name in plot.variables if STAGE.match(name.lower())]
    if not names:
        raise BenchError(f"{plot.path} holds no quad or if-stage noise contribution")
    switches = [name for name in names if SWITCH.match(name.lower())]
    if not switches:
        raise BenchError(f"{plot.path} holds no switch noise contribution")
    stage = sum(density(plot, name) ** 2 for name in names)
    switch = sum(density(plot, name) ** 2 for name in switches)
    flicker = sum(density(plot, name + ".1overf") ** 2 for name in switches)
    return stage, switch, flicker


def hold(folder) -> dict:
    """The lo peak at the gates and the bias resistors that the phases were held through."""
    found = dict(HOLD.findall((folder / "run.log").read_text(errors="replace")))
    values = {}
    for name in ("gate_peak", "bias_ohm"):
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise BenchError(f"the log gives no {name}, so the phases' hold is unknown") from None
        if not values[name] > 0:
            raise BenchError(f"{name} = {values[name]} in the log")
    return values


def measure(folder):
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not np.isfinite(kelvin):
        raise BenchError("SIGNOFF_TEMP is not set, so the source noise is unknown")

    tables = log_tables(folder)
    wanted = ToneRun(tables, "2000", 2.0e9)
    image = ToneRun(tables, "1200", 1.2e9)
    image_ratio = 10 ** ((image.gain_db - wanted.gain_db) / 10)
    # ngspice runs the source at the corner's temperature. a noise figure takes it at 290 K, so
    # the stage is referred to a 290 K source and the front's excess is scaled by the ratio.
    reference = 10 ** (wanted.gain_db / 10) * BOLTZMANN * STANDARD_KELVIN * SOURCE_OHM
    heat = kelvin / STANDARD_KELVIN
    front = 1 + (front_factor(read_plot(folder / "front_2000.raw")) - 1) * heat
    front_image = 1 + (front_factor(read_plot(folder / "front_1200.raw")) - 1) * heat

    held = hold(folder)
    phases = []
    for phase in range(PHASES):
        path = folder / f"stage_{phase}.raw"
        if not path.is_file():
            raise BenchError(f"{path} is missing, so the lo cycle is not covered")
        phases.append(stage_parts(read_plot(path)))
    stage, switch, flicker = (np.mean(column) / reference for column in zip(*phases))
    balance = np.mean([phases[phase][0] for phase in BALANCE]) / reference

    ssb = front + front_image * image_ratio + stage
    bound = 2 * front + balance
    return {
        "gain_db": wanted.gain_db,
        "image_rejection_db": wanted.gain_db - image.gain_db,
        "front_nf_db": 10 * np.log10(front),
        "image_front_nf_db": 10 * np.log10(front_image),
        "image_share": front_image * image_ratio / ssb,
        "stage_share": stage / ssb,
        "switch_share": switch / ssb,
        "switch_flicker_share": flicker / ssb,
        "stage_balance_over_mean": balance / stage,
        "gate_peak_v": held["gate_peak"],
        "ssb_nf_db": 10 * np.log10(ssb),
        "ssb_nf_bound_db": 10 * np.log10(bound),
    }


if __name__ == "__main__":
    main(measure)

import numpy as np

from .bench import BenchError, main
from .raw import read_plot

KICK_S = 5e-9
EARLY_S = (KICK_S + 0.1e-9, KICK_S + 2.1e-9)
LATE_S = (18e-9, 20e-9)
LO_LEVELS = ("0", "0.4472")
SIZE = "200u"


def differential(path):
    plot = read_plot(path, "tran")
    time = plot.scale.real
    grid = np.arange(0, time[-1], 1e-12)
    return grid, np.interp(grid, time, np.real(plot["v(if_p)"]) - np.real(plot["v(if_n)"]))


def peak(grid, values, window):
    inside = (grid >= window[0]) & (grid < window[1])
    if not inside.any():
        raise BenchError(f"no sample between {window[0] * 1e9:g} and {window[1] * 1e9:g} ns")
    return float(np.max(np.abs(values[inside])))


def measure(folder):
    figures = {}
    for level in LO_LEVELS:
        name = "lo_on" if float(level) else "lo_off"
        grid, quiet = differential(folder / f"ifkick_{level}_0.raw")
        kicked_grid, kicked = differential(folder / f"ifkick_{level}_{SIZE}.raw")
        if len(kicked_grid) != len(grid):
            raise BenchError("the two runs end at different times")
        # the kick's own response, with the lo's steady ripple taken out
        response = kicked - quiet
        early, late = peak(grid, response, EARLY_S), peak(grid, response, LATE_S)
        if early <= 0:
            raise BenchError("the kick did not reach the if output")
        figures[f"kick_mv_{name}"] = early * 1e3
        figures[f"decay_{name}_db"] = 20 * np.log10(early / max(late, 1e-12))
    figures["decay_db"] = min(figures[f"decay_{name}_db"] for name in ("lo_off", "lo_on"))
    return figures


if __name__ == "__main__":
    main(measure)

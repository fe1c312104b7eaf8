import numpy as np

from .bench import BenchError, main, peak
from .raw import read_plot

KICK_S = 5e-9
EARLY_S = (KICK_S + 0.5e-9, KICK_S + 2.5e-9)
LATE_S = (18e-9, 20e-9)
LO_LEVELS = ("0", "0.4472")


def common_mode(path):
    plot = read_plot(path, "tran")
    time = plot.scale.real
    grid = np.arange(0, time[-1], 1e-12)
    sources = (np.real(plot["v(ls_p)"]) + np.real(plot["v(ls_n)"])) / 2
    drains = (np.real(plot["v(xdut.x_p)"]) + np.real(plot["v(xdut.x_n)"])) / 2
    return grid, np.interp(grid, time, sources), np.interp(grid, time, drains)


def measure(folder):
    figures = {}
    for level in LO_LEVELS:
        grid, quiet_sources, quiet_drains = common_mode(folder / f"kick_{level}_0.raw")
        kicked_grid, kicked_sources, kicked_drains = common_mode(folder / f"kick_{level}_0.1.raw")
        if len(kicked_grid) != len(grid):
            raise BenchError("the two runs end at different times")
        # the kick's own response, with the lo's steady ripple taken out
        for node, kicked, quiet in (("source", kicked_sources, quiet_sources), ("drain", kicked_drains, quiet_drains)):
            response = kicked - quiet
            early, late = peak(grid, response, EARLY_S), peak(grid, response, LATE_S)
            if early <= 0:
                raise BenchError(f"the kick did not reach the {node} nodes")
            name = "lo_on" if float(level) else "lo_off"
            figures[f"{node}_decay_{name}_db"] = 20 * np.log10(early / max(late, 1e-12))
    figures["decay_db"] = min(figures.values())
    return figures


if __name__ == "__main__":
    main(measure)

import numpy as np

from .bench import BenchError, main, peak, window
from .raw import read_plot

KICK_S = 5e-9
EARLY_S = (KICK_S + 0.1e-9, KICK_S + 2.1e-9)
# a well-damped loop is far down 3 ns after the kick, where a ringing one is not
LATE_S = (KICK_S + 3e-9, KICK_S + 5e-9)
# the quiet lo-on run must repeat over two 5 ns periods of the 200 MHz grid
REPEAT_S = ((10e-9, 15e-9), (15e-9, 20e-9))
QUIET_V = 1e-3
LO_LEVELS = ("0", "0.4472")
SIZE = "200u"


def differential(path):
    plot = read_plot(path, "tran")
    time = plot.scale.real
    grid = np.arange(0, time[-1], 1e-12)
    return grid, np.interp(grid, time, np.real(plot["v(if_p)"]) - np.real(plot["v(if_n)"]))


def check_quiet(grid, quiet, lo_on: bool) -> None:
    """Refuse a run without the kick that is not at rest, since the difference would hide it."""
    if lo_on:
        first, second = (window(grid, quiet, span) for span in REPEAT_S)
        count = min(len(first), len(second))
        moved = float(np.max(np.abs(first[:count] - second[:count])))
        what = "does not repeat from one 5 ns period to the next"
    else:
        steady = window(grid, quiet, (KICK_S, grid[-1] + 1e-15))
        moved = float(np.max(steady) - np.min(steady))
        what = "is not flat"
    if moved > QUIET_V:
        raise BenchError(f"the run without the kick {what} ({moved * 1e3:.3g} mV)")


def measure(folder):
    figures = {}
    for level in LO_LEVELS:
        name = "lo_on" if float(level) else "lo_off"
        grid, quiet = differential(folder / f"ifkick_{level}_0.raw")
        kicked_grid, kicked = differential(folder / f"ifkick_{level}_{SIZE}.raw")
        if len(kicked_grid) != len(grid):
            raise BenchError("the two runs end at different times")
        check_quiet(grid, quiet, float(level) > 0)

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

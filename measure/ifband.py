from .bench import ToneRun, log_tables, main
from .fit import fit_bandwidth_db

LO_MHZ = (1800, 1600, 1400, 1200)
RF_HZ = 2.0e9


def measure(folder):
    tables = log_tables(folder)
    figures, frequencies, gains = {}, [], []
    for lo in LO_MHZ:
        run = ToneRun(tables, str(lo), RF_HZ, wanted_hz=RF_HZ - lo * 1e6)
        frequencies.append(run.wanted_hz)
        gains.append(run.gain_db)
        figures[f"gain_if{run.wanted_hz / 1e6:.0f}_db"] = run.gain_db
    fit = fit_bandwidth_db(frequencies, gains)
    figures["fit_residual_db"] = fit.max_residual_db
    figures["bandwidth_mhz"] = fit.bandwidth_hz / 1e6
    return figures


if __name__ == "__main__":
    main(measure)

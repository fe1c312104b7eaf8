from .bench import ToneRun, main
from .fit import fit_bandwidth_db

LO_HZ = (1.8e9, 1.6e9, 1.4e9, 1.2e9)
RF_HZ = 2.0e9


def measure(folder):
    figures, frequencies, gains = {}, [], []
    for lo in LO_HZ:
        run = ToneRun(folder / f"lo{lo / 1e6:.0f}.raw", RF_HZ, wanted_hz=RF_HZ - lo)
        frequencies.append(RF_HZ - lo)
        gains.append(run.gain_db)
        figures[f"gain_if{(RF_HZ - lo) / 1e6:.0f}_db"] = run.gain_db
    fit = fit_bandwidth_db(frequencies, gains)
    figures["fit_residual_db"] = fit.max_residual_db
    figures["bandwidth_mhz"] = fit.bandwidth_hz / 1e6
    return figures


if __name__ == "__main__":
    main(measure)

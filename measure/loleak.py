import numpy as np

from .bench import IF_HZ, ToneRun, log_tables, main

LO_HZ = 1.6e9


def measure(folder):
    run = ToneRun(log_tables(folder), "2000", 2.0e9)
    lines = run.output
    return {
        "lo_below_if_db": 20 * np.log10(lines.amplitude(IF_HZ) / lines.amplitude(LO_HZ)),
        "offset_mv": abs(lines.mean) * 1e3,
        "gain_db": run.gain_db,
    }


if __name__ == "__main__":
    main(measure)

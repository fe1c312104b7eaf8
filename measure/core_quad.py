import numpy as np

from .bench import IF_HZ, log_tables, main, table
from .fourier import check_settled

RF_HZ = 2.0e9


def measure(folder):
    tables = log_tables(folder)
    output = table(tables, "if_quad")
    drift = check_settled(output, table(tables, "early_quad"), IF_HZ)
    rf = table(tables, "rf_quad").amplitude(RF_HZ)
    return {
        "commutation_db": 20 * np.log10(output.amplitude(IF_HZ) / rf),
        "drift_db": drift,
    }


if __name__ == "__main__":
    main(measure)

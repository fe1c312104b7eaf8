"""Third-order intercept and 1 dB compression of the whole circuit, from level sweeps.

The input level of a tone is its available power from the 100 ohm differential source,
read from the source table of each run. The intercept of the lower product is
IIP3 = P_in + (P_IF,400 - P_IF,200) / 2 with P_in the available power per tone and both
output lines in dB. iip3_dbm is its mean over the two lowest levels, where the 200 MHz
product must rise 3 dB per dB of input within SLOPE_TOLERANCE.

The upper product is printed beside it (600 MHz line against the 800 MHz product, in the
same way) with its slope and drift, but not checked, because an even-order product
(2 x 2.0 GHz against 2 x LO) also lands on 800 MHz.
"""
import sys

import numpy as np

from .bench import IF_HZ, BenchError, ToneRun, log_tables, main, table
from .fourier import check_settled

LOWER_HZ = 2.0e9
UPPER_HZ = 2.2e9
UPPER_IF_HZ = 600e6
LOWER_PRODUCT_HZ = 200e6
UPPER_PRODUCT_HZ = 800e6

# dB below 0 dBm, as the decks tag their runs (m40 is -40 dBm)
TWOTONE_LEVELS = (40, 35, 30, 25)
COMPRESSION_LEVELS = (30, 20, 15, 12, 9, 6, 3, 0)

SOURCE_OHM = 100
LEVEL_TOLERANCE_DB = 0.1
SLOPE_TOLERANCE = 0.3
COMPRESSION_DB = 1.0


def available_dbm(amplitude: float) -> float:
    """Available power of a line whose amplitude on a matched load is given."""
    return 10 * np.log10(amplitude ** 2 / (2 * SOURCE_OHM) / 1e-3)


def checked_level(amplitude: float, level: int, name: str) -> float:
    power = available_dbm(amplitude)
    if not abs(power + level) <= LEVEL_TOLERANCE_DB:
        raise BenchError(f"{name}: {power:.3f} dBm available, the run is tagged -{level} dBm")
    return power


def intercept(inputs_dbm, fundamentals_db, products_db):
    """IIP3 over the two lowest levels, and the product's slope in dB per dB there."""
    order = np.argsort(inputs_dbm)
    if len(order) < 2:
        raise BenchError("the intercept needs at least two levels")
    low = order[:2]
    inputs = np.asarray(inputs_dbm, dtype=float)[low]
    fundamentals = np.asarray(fundamentals_db, dtype=float)[low]
    products = np.asarray(products_db, dtype=float)[low]
    if not inputs[1] - inputs[0] > 1:
        raise BenchError(f"the two lowest levels {inputs[0]:.2f} and {inputs[1]:.2f} dBm are too close for a slope")

    slope = (products[1] - products[0]) / (inputs[1] - inputs[0])
    return float(np.mean(inputs + (fundamentals - products) / 2)), float(slope)


def compression_point(inputs_dbm, gains_db):
    """Small-signal gain at the lowest level and the input where the gain is 1 dB below it."""
    order = np.argsort(inputs_dbm)
    inputs = np.asarray(inputs_dbm, dtype=float)[order]
    gains = np.asarray(gains_db, dtype=float)[order]
    if len(inputs) < 2:
        raise BenchError("compression needs at least two levels")

    small = gains[0]
    target = small - COMPRESSION_DB
    for k in range(1, len(inputs)):
        if gains[k] <= target:
            # linear in dB between the two levels around the point
            step = (target - gains[k - 1]) / (gains[k] - gains[k - 1])
            return float(small), float(inputs[k - 1] + step * (inputs[k] - inputs[k - 1]))
    raise BenchError(f"the gain falls at most {small - gains.min():.2f} dB up to {inputs[-1]:.1f} dBm, "
                     f"never {COMPRESSION_DB:g} dB")


def twotone(tables: dict) -> dict:
    figures = {}
    inputs, wanted, upper_wanted, lower_products, upper_products = [], [], [], [], []
    drift = upper_drift = 0.0
    for level in TWOTONE_LEVELS:
        tag = f"m{level}"
        run = ToneRun(tables, tag, LOWER_HZ)
        early = table(tables, f"early_{tag}")
        for line in (UPPER_IF_HZ, LOWER_PRODUCT_HZ):
            drift = max(drift, abs(check_settled(run.output, early, line)))
        drift = max(drift, abs(run.drift_db))
        upper_drift = max(upper_drift, abs(run.output.level_db(UPPER_PRODUCT_HZ) - early.level_db(UPPER_PRODUCT_HZ)))

        source = table(tables, f"source_{tag}")
        power = checked_level(run.available, level, source.name)
        checked_level(source.amplitude(UPPER_HZ) / 2, level, source.name)

        lines = {hz: run.output.level_db(hz) for hz in (LOWER_PRODUCT_HZ, IF_HZ, UPPER_IF_HZ, UPPER_PRODUCT_HZ)}
        inputs.append(power)
        wanted.append(lines[IF_HZ])
        upper_wanted.append(lines[UPPER_IF_HZ])
        lower_products.append(lines[LOWER_PRODUCT_HZ])
        upper_products.append(lines[UPPER_PRODUCT_HZ])

        figures[f"pin_{tag}_dbm"] = power
        for hz, value in lines.items():
            figures[f"if{hz / 1e6:.0f}_{tag}_dbv"] = value
        figures[f"iip3_{tag}_dbm"] = power + (lines[IF_HZ] - lines[LOWER_PRODUCT_HZ]) / 2
        figures[f"iip3_upper_{tag}_dbm"] = power + (lines[UPPER_IF_HZ] - lines[UPPER_PRODUCT_HZ]) / 2

    figures["iip3_dbm"], slope = intercept(inputs, wanted, lower_products)
    if not abs(slope - 3) <= SLOPE_TOLERANCE:
        raise BenchError(f"the 200 MHz product rises {slope:.2f} dB per dB at the two lowest levels, "
                         f"not 3 within {SLOPE_TOLERANCE:g}")
    figures["im3_slope"] = slope
    figures["iip3_upper_dbm"], figures["im3_upper_slope"] = intercept(inputs, upper_wanted, upper_products)
    figures["drift_db"] = drift
    figures["drift_upper_db"] = upper_drift
    return figures


def compression(tables: dict) -> dict:
    figures = {}
    inputs, gains = [], []
    drift = 0.0
    for level in COMPRESSION_LEVELS:
        tag = f"m{level}"
        run = ToneRun(tables, tag, LOWER_HZ)
        power = checked_level(run.available, level, f"source_{tag}")
        inputs.append(power)
        gains.append(run.gain_db)
        drift = max(drift, abs(run.drift_db))
        figures[f"gain_{tag}_db"] = run.gain_db

    figures["gain_small_db"], figures["p1db_dbm"] = compression_point(inputs, gains)
    figures["drift_db"] = drift
    return figures


READERS = {"twotone": twotone, "compression": compression}

if __name__ == "__main__":
    kind = sys.argv.pop(1) if len(sys.argv) > 1 else None
    if kind not in READERS:
        print(f"error: name the bench first, one of {', '.join(READERS)}", file=sys.stderr)
        sys.exit(1)
    main(lambda folder: READERS[kind](log_tables(folder)))

import numpy as np

from .bench import IF_HZ, BenchError, log_tables, main, table
from .fourier import check_settled

TONE_HZ = 1.2e9
SOURCE_DBM = -25.0
GRID_LINES_HZ = [200e6 * k for k in range(1, 11)]


def measure(folder):
    tables = log_tables(folder)
    tone = table(tables, "if_tone")
    sine = table(tables, "if_sine")
    source = table(tables, "if_source")
    leak = table(tables, "if_leak")
    still = {level: table(tables, f"if_still_{level}") for level in ("low", "high")}
    drift = max(abs(check_settled(tone, table(tables, "early_tone"), IF_HZ)),
                abs(check_settled(sine, table(tables, "early_sine"), IF_HZ)),
                abs(check_settled(source, table(tables, "early_source"), IF_HZ)))

    # the source run must carry -25 dBm, half its differential emf into a matched load
    available = table(tables, "source_source").amplitude(TONE_HZ) / 2
    available_dbm = 10 * np.log10(available ** 2 / (2 * 100) / 1e-3)
    if abs(available_dbm - SOURCE_DBM) > 0.05:
        raise BenchError(f"the source run carries {available_dbm:.2f} dBm, not {SOURCE_DBM:g} dBm")

    # the other runs must leave the rf source silent
    for run in ("tone", "leak"):
        if table(tables, f"source_{run}").amplitude(TONE_HZ) > 1e-6:
            raise BenchError(f"the rf source is not silent in the {run} run")

    # the square wave's harmonics also land off the if line (800 MHz from the second, 2.0 GHz from the third).
    # the detector reads the 800 MHz line as image residual, so it is also given on its own
    spurs = {frequency: tone.amplitude(frequency) for frequency in GRID_LINES_HZ if frequency != IF_HZ}
    spur_hz = max(spurs, key=spurs.get)

    # the sine carries the plates' own fundamental, so what is left of the square wave's line is its harmonics
    harmonics = tone.phasor(IF_HZ) - sine.phasor(IF_HZ)
    return {
        "tone_if_mv": tone.amplitude(IF_HZ) * 1e3,
        "source_if_mv": source.amplitude(IF_HZ) * 1e3,
        "inject_dbm": SOURCE_DBM + 20 * np.log10(tone.amplitude(IF_HZ) / source.amplitude(IF_HZ)),
        "sine_if_mv": sine.amplitude(IF_HZ) * 1e3,
        "harmonic_share": abs(harmonics) / tone.amplitude(IF_HZ),
        "square_over_sine_db": 20 * np.log10(tone.amplitude(IF_HZ) / sine.amplitude(IF_HZ)),
        "second_if_mv": tone.amplitude(2 * IF_HZ) * 1e3,
        "second_share": tone.amplitude(2 * IF_HZ) / tone.amplitude(IF_HZ),
        "tone_spur_mhz": spur_hz / 1e6,
        "tone_spur_below_line_db": 20 * np.log10(tone.amplitude(IF_HZ) / spurs[spur_hz]),
        "leak_if_uv": leak.amplitude(IF_HZ) * 1e6,
        "leak_below_tone_db": 20 * np.log10(tone.amplitude(IF_HZ) / leak.amplitude(IF_HZ)),
        "still_low_if_uv": still["low"].amplitude(IF_HZ) * 1e6,
        "still_low_below_tone_db": 20 * np.log10(tone.amplitude(IF_HZ) / still["low"].amplitude(IF_HZ)),
        "still_high_if_uv": still["high"].amplitude(IF_HZ) * 1e6,
        "still_high_below_tone_db": 20 * np.log10(tone.amplitude(IF_HZ) / still["high"].amplitude(IF_HZ)),
        "supply_on_ua": table(tables, "supply_tone").mean * 1e6,
        "supply_off_still_na": table(tables, "supply_source").mean * 1e9,
        "supply_off_running_na": table(tables, "supply_leak").mean * 1e9,
        "drift_db": drift,
    }


if __name__ == "__main__":
    main(measure)

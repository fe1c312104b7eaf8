from .bench import IF_HZ, ToneRun, log_tables, main
from .fourier import spur_margin_db

GRID_LINES_HZ = [200e6 * k for k in range(1, 11)]


def measure(folder):
    tables = log_tables(folder)
    wanted = ToneRun(tables, "2000", 2.0e9)
    image = ToneRun(tables, "1200", 1.2e9)
    return {
        "gain_db": wanted.gain_db,
        "image_rejection_db": wanted.gain_db - image.gain_db,
        "spur_margin_db": spur_margin_db(wanted.output, IF_HZ, GRID_LINES_HZ),
        "power_mw": wanted.power * 1e3,
        "drift_db": max(abs(wanted.drift_db), abs(image.drift_db)),
    }


if __name__ == "__main__":
    main(measure)

from .bench import IF_HZ, ToneRun, main
from .spectrum import spur_margin_db

GRID_LINES_HZ = [200e6 * k for k in range(1, 11)]


def measure(folder):
    wanted = ToneRun(folder / "rf.raw", 2.0e9)
    image = ToneRun(folder / "image.raw", 1.2e9)
    return {
        "gain_db": wanted.gain_db,
        "image_rejection_db": wanted.gain_db - image.gain_db,
        "spur_margin_db": spur_margin_db(wanted.output, IF_HZ, GRID_LINES_HZ),
        "power_mw": wanted.power * 1e3,
        "read_from_ns": max(wanted.output.start, image.output.start) * 1e9,
    }


if __name__ == "__main__":
    main(measure)

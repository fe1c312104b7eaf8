import re

from .bench import BenchError, ToneRun, log_tables, main

CODES = range(8)
TRIMMED = re.compile(r"^code = (\d+)", re.MULTILINE)
# image at -25 dBm available, 5 dB above the bench's tones
RESIDUAL_SOURCE_V = 25.1e-3


def residual_mv(image: ToneRun) -> float:
    """Differential if peak that the image tone gives at RESIDUAL_SOURCE_V available, scaled from the run."""
    return 1e3 * RESIDUAL_SOURCE_V * image.output.amplitude(image.wanted_hz) / image.available


def measure(folder):
    tables = log_tables(folder)
    found = TRIMMED.findall((folder / "run.log").read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"the log names the trimmed code {len(found)} times, once is expected")
    trimmed = int(found[0])

    figures = {}
    rejection = {}
    residual = {}
    for code in CODES:
        wanted = ToneRun(tables, f"{code}_2000", 2.0e9)
        image = ToneRun(tables, f"{code}_1200", 1.2e9)
        rejection[code] = wanted.gain_db - image.gain_db
        residual[code] = residual_mv(image)
        figures[f"image_rejection_code{code}_db"] = rejection[code]
        figures[f"gain_code{code}_db"] = wanted.gain_db
    best = max(CODES, key=rejection.get)
    worst = min(CODES, key=rejection.get)
    figures["best_code"] = best
    figures["trimmed_code"] = trimmed
    figures["trim_loss_db"] = rejection[best] - rejection[trimmed]
    figures["residual_best_mv"] = residual[best]
    figures["residual_worst_mv"] = residual[worst]
    return figures


if __name__ == "__main__":
    main(measure)

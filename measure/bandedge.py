from .bench import ToneRun, log_tables, main

EDGES_MHZ = {300: (1900, 1300), 500: (2100, 1100)}


def measure(folder):
    tables = log_tables(folder)
    figures = {}
    for if_mhz, (wanted_mhz, image_mhz) in EDGES_MHZ.items():
        wanted = ToneRun(tables, str(wanted_mhz), wanted_mhz * 1e6, wanted_hz=if_mhz * 1e6)
        image = ToneRun(tables, str(image_mhz), image_mhz * 1e6, wanted_hz=if_mhz * 1e6)
        figures[f"gain_if{if_mhz}_db"] = wanted.gain_db
        figures[f"image_rejection_if{if_mhz}_db"] = wanted.gain_db - image.gain_db
    figures["band_min_db"] = min(figures[f"image_rejection_if{if_mhz}_db"] for if_mhz in EDGES_MHZ)
    return figures


if __name__ == "__main__":
    main(measure)

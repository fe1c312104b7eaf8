import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = "tt,ss_cold,ss_hot,ff_cold"
CODES = range(8)


class RecordError(Exception):
    pass


def read_record(path: Path, columns: list[str]) -> list[list[float]]:
    """Rows of a CSV record whose header is exactly the given columns."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != columns:
        raise RecordError(f"{path}: the header is not {','.join(columns)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            if len(row) != len(columns):
                raise ValueError
            values.append([float(value) for value in row])
        except ValueError:
            raise RecordError(f"{path}: line {number} is not {len(columns)} numbers: {','.join(row)!r}")
    if not values:
        raise RecordError(f"{path} holds no rows")
    return values


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, axes, path, **legend):
    axes.legend(fontsize=8, **legend)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def s11_plot(records, corners, out):
    fig, axes = figure("Murmix S11, extracted core, trimmed code", "Frequency (GHz)", "S11 (dB)")
    for corner in corners:
        rows = read_record(records / f"s11_{corner}.csv", ["freq_mhz", "s11_db"])
        axes.plot([mhz / 1e3 for mhz, _ in rows], [db for _, db in rows], label=corner)
    axes.axvspan(1.9, 2.1, color="grey", alpha=0.2, label="band 1.9 to 2.1 GHz")
    axes.axhline(-7, color="red", linestyle="--", label="limit -7 dB")
    save(fig, axes, out / "murmix_s11.png")


def image_rejection_plot(records, out):
    trim = read_record(records / "model_tt_trim.csv", ["code", "notch_mhz"])
    if len(trim) != 1:
        raise RecordError(f"{records / 'model_tt_trim.csv'} holds {len(trim)} rows, one is expected")
    trimmed, notch_mhz = trim[0]

    path = records / "model_tt_image_rejection.csv"
    rows = read_record(path, ["if_mhz", "code", "image_rejection_db"])
    found = sorted({code for _, code, _ in rows})
    if found != list(CODES) or trimmed not in CODES:
        raise RecordError(f"{path}: codes {found} with trimmed code {trimmed}, codes 0 to 7 are expected")

    fig, axes = figure("Murmix image rejection, model, tt, LO 1.6 GHz", "IF frequency (MHz), RF = LO + IF, image = LO - IF", "Image rejection (dB)")
    for code in CODES:
        curve = sorted((mhz, db) for mhz, each, db in rows if each == code)
        if code == trimmed:
            style = {"linewidth": 2.8, "color": "black",
                     "label": f"code {code}, trimmed (notch {notch_mhz:.0f} MHz)"}
        else:
            style = {"linewidth": 1.0, "label": f"code {code}"}
        axes.plot([mhz for mhz, _ in curve], [db for _, db in curve], **style)
    axes.axhline(10, color="red", linestyle="--", label="limit 10 dB")
    axes.set_xlim(300, 500)
    save(fig, axes, out / "murmix_image_rejection.png", ncol=3, loc="lower center")


def gain_plot(records, corners, out):
    fig, axes = figure("Murmix conversion gain, model, trimmed code, LO 1.6 GHz", "IF frequency (MHz), RF = LO + IF", "Conversion gain (dB)")
    for corner in corners:
        rows = sorted(read_record(records / f"model_{corner}_gain.csv", ["if_mhz", "gain_db"]))
        axes.plot([mhz for mhz, _ in rows], [db for _, db in rows], label=corner)
    axes.set_xlim(100, 1000)
    save(fig, axes, out / "murmix_gain.png")


def main():
    parser = argparse.ArgumentParser(description="curve plots of the datasheet from the CSV records")
    parser.add_argument("--records", type=Path, default=Path("build/records"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--corners", default=CORNERS, help=f"comma-separated (default {CORNERS})")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")

    # every plot is tried, so that one missing record does not hide another
    plots = [
        lambda: s11_plot(arguments.records, corners, arguments.out),
        lambda: image_rejection_plot(arguments.records, arguments.out),
        lambda: gain_plot(arguments.records, corners, arguments.out),
    ]
    failed = False
    for plot in plots:
        try:
            plot()
        except RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

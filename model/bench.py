import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.bench import BenchError, ToneRun
from measure.fourier import check_settled, read_tables
from measure.linearity import COMPRESSION_LEVELS, TWOTONE_LEVELS, compression_point, intercept

from . import deck, params

ROOT = deck.ROOT
MODEL = ROOT / "model"
CELLS = deck.CELLS
SETTLE_NS = 20
WINDOW_NS = 5


class ModelError(Exception):
    """A model run that cannot be trusted."""


def deck_params(path: Path) -> dict[str, float]:
    """The numeric .param values of a deck, with SPICE's scale suffixes."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    values = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, number, suffix in re.findall(r"(\w+)=([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\b", line, re.I):
            values[name] = float(number) * scale.get(suffix.lower(), 1)
    return values


def linearity() -> dict[str, float]:
    """The whole circuit's two-tone record at tt: intercept, input level and the two if lines there."""
    path = MODEL / "linearity.txt"
    text = path.read_text() if path.is_file() else ""
    values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    names = ("iip3_dbm", "pin_m40_dbm", "if400_m40_dbv", "if600_m40_dbv")
    if any(name not in values for name in names):
        raise ModelError(f"{path} does not hold {', '.join(names)}")
    return {name: float(values[name]) for name in names}


def block_runs(folder: Path, header: Path, netlist: Path) -> dict[str, str]:
    logs = {}
    for name, edit in (("ac", None), ("notch", None), ("quad", deck.probe)):
        logs[name] = deck.run(deck.build(MODEL / f"{name}.sp", folder, CELLS, header, netlist, edit))
    return logs


def trimmed_code(log: str) -> tuple[int, float]:
    code = re.findall(r"^code\s*=\s*(\S+)", log, re.M)
    notch = re.findall(r"^notch_mhz\s*=\s*(\S+)", log, re.M)
    if len(code) != 1 or len(notch) != 1:
        raise ModelError("the quad run's log does not hold the trim's code and notch once")
    return int(round(float(code[0]))), float(notch[0])


def fit(folder: Path, logs: dict[str, str]) -> dict:
    fixture = deck_params(ROOT / "benches" / "rig.sp")
    coils = deck_params(ROOT / "benches" / "parts.sp")
    quad_deck = deck_params(MODEL / "quad.sp")
    henry, ohm = params.coil(coils["lnotch"])
    # one side of the differential circuit holds half the notch coil
    henry, ohm = henry / 2, ohm / 2

    f, gm = params.read_sweep(folder / "gm.txt")
    band = (f >= 1.0e9) & (f <= 2.4e9)
    gm_siemens, input_hz, input_q, _ = params.fit_low_pass(f[band], gm[band])
    pair = params.fit_pair(*params.read_sweep(folder / "ypair.txt"))
    notches = [params.fit_notch(*params.read_sweep(folder / f"notch{code}.txt"), henry, ohm)
               for code in params.CODES]

    tables = read_tables(logs["quad"], "quad run")
    for run, hz in ((1200, 1.2e9), (2000, 2.0e9)):
        check_settled(tables[f"x_{run}"], tables[f"early_{run}"], hz)
        check_settled(tables[f"if_{run}"], tables[f"earlyif_{run}"], 0.4e9)
    code, notch_mhz = trimmed_code(logs["quad"])
    quad = params.conversion(tables, quad_deck["itest"], fixture["flo"], notches[code], henry, ohm, pair)

    # the pair's transconductance with the lo running, against its ac run at balance
    ratio = np.mean([quad["norton_rf"][hz] / abs(params.low_pass(hz, gm_siemens, input_hz, input_q))
                     for hz in quad["norton_rf"]])
    # the whole circuit's third-order products follow its if lines, so the model limits at the if.
    # a tanh of limit v has a cubic term -x^3 / (3 v^2), which puts the 200 MHz product of lines
    # a400 and a600 at a400^2 a600 / (4 v^2)
    record = linearity()
    lines = 10 ** ((record["if400_m40_dbv"] + record["if600_m40_dbv"]) / 20)
    if_limit = np.sqrt(lines / 4 * 10 ** ((record["iip3_dbm"] - record["pin_m40_dbm"]) / 10))

    return {"code": code, "notch_mhz": notch_mhz, "lo_hz": fixture["flo"], "lo_volt": 2 * fixture["alo"],
            "gm": gm_siemens * ratio, "input_hz": input_hz, "input_q": input_q, "if_limit": if_limit, "pair": pair, "notches": notches,
            "henry": henry, "ohm": ohm, "quad": quad}


def write_header(p: dict, path: Path, corner: str) -> None:
    """murmix_params.svh; the time-varying terms turn from the bench's time origin to the lo's phase.

    The bench's lo is a sine, so e^(j w t) is j e^(j theta) and e^(j 2 w t) is -e^(j 2 theta).
    """
    quad, pair = p["quad"], p["pair"]
    once = {
        "LO_HZ": p["lo_hz"], "LO_VOLT": p["lo_volt"],
        "INPUT_HZ": p["input_hz"], "INPUT_Q": p["input_q"], "GM_SIEMENS": p["gm"],
        "PAIR_M_RE": -quad["m"].real, "PAIR_M_IM": -quad["m"].imag,
        "PAIR_N_RE": -quad["n"].real, "PAIR_N_IM": -quad["n"].imag,
        "PAIR_SIEMENS": pair["siemens"], "PAIR_FARAD": pair["farad"], "PAIR_HZ": pair["hz"], "PAIR_Q": pair["q"],
        "PAIR_B0_SIEMENS": pair["b0"], "PAIR_B1_FARAD": pair["b1"],
        "NODE_SIEMENS": quad["node_siemens"], "NODE_FARAD": quad["node_farad"],
        "QUAD_G0_SIEMENS": quad["g0"], "QUAD_FARAD": quad["farad"],
        "QUAD_G2_RE": -quad["g2"].real, "QUAD_G2_IM": -quad["g2"].imag,
        "QUAD_C2_RE": -quad["c2"].real, "QUAD_C2_IM": -quad["c2"].imag,
        "QUAD_H_RE": (1j * quad["h"]).real, "QUAD_H_IM": (1j * quad["h"]).imag,
        "NOTCH_HENRY": p["henry"], "NOTCH_OHM": p["ohm"],
        "IF_HZ": quad["if_hz"], "IF_Q": quad["if_q"], "IF_OHM": quad["if_ohm"], "IF_LIMIT_VOLT": p["if_limit"],
    }
    lines = [f"// written by the model bench (python3 -m model.bench) from the block runs at {corner}"]
    lines += [f"localparam real {name} = {value:.9e};" for name, value in once.items()]
    for name, key in (("notch_zero_hz", "zero_hz"), ("notch_q", "q"), ("notch_pole_hz", "pole_hz"),
                      ("notch_tank_siemens", "tank_siemens"), ("notch_shunt_farad", "shunt_farad")):
        lines.append(f"function automatic real {name}(input logic [2:0] code);")
        lines.append("  case (code)")
        for code, notch in enumerate(p["notches"]):
            lines.append(f"    3'd{code}: return {notch[key]:.9e};")
        lines.append("  endcase")
        lines.append("endfunction")
    path.write_text("\n".join(lines) + "\n")


class Model:
    """The model compiled with one corner's parameters, run once a tone."""

    def __init__(self, folder: Path):
        self.folder = folder.resolve()
        self.program = self.folder / "murmix.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-I", str(self.folder), "-o", str(self.program),
                               str(MODEL / "murmix.sv"), str(MODEL / "tb_murmix.sv")],
                              capture_output=True, text=True, cwd=self.folder)
        if done.returncode != 0 or not self.program.is_file():
            raise ModelError(f"iverilog failed: {done.stderr.strip()}")

    def run(self, code: int, rf_hz: float, lines_hz, rf_dbm: float = -30, tone_hz: float = 0,
            window_ns: float = WINDOW_NS) -> tuple[list[float], float]:
        """The if lines asked for, and the source emf of a side."""
        arguments = [f"+code={code}", f"+rf_hz={rf_hz:.12g}", f"+rf_dbm={rf_dbm:.12g}", f"+tone_hz={tone_hz:.12g}",
                     f"+settle_ns={SETTLE_NS}", f"+window_ns={window_ns:.12g}"]
        arguments += [f"+line{k}_hz={hz:.12g}" for k, hz in enumerate(lines_hz)]
        done = subprocess.run(["vvp", "-n", str(self.program), *arguments], capture_output=True, text=True,
                              cwd=self.folder, timeout=600)
        found = dict(re.findall(r"^(line\d|emf) = (\S+)$", done.stdout, re.M))
        if done.returncode != 0 or "FATAL" in done.stdout or len(found) != len(lines_hz) + 1:
            raise ModelError(f"model run {' '.join(arguments)} failed: {(done.stdout + done.stderr).strip()[-400:]}")
        return [float(found[f"line{k}"]) for k in range(len(lines_hz))], float(found["emf"])

    def gain_db(self, code: int, rf_hz: float, lo_hz: float, **options) -> float:
        if_hz = abs(rf_hz - lo_hz)
        (line,), emf = self.run(code, rf_hz, [if_hz], **options)
        return 20 * np.log10(line / emf)


def transistor_gain(folder: Path, header: Path, netlist: Path) -> float:
    """The whole circuit's conversion at the corner, from its own run of the conversion deck."""
    log = deck.run(deck.build(ROOT / "benches" / "conversion.sp", folder, CELLS, header, netlist))
    tables = read_tables(log, "conversion run")
    return ToneRun(tables, "2000", 2.0e9).gain_db


def records(model: Model, p: dict, corner: str) -> dict:
    """The long records of the corner, written as CSV files under build/records."""
    out = ROOT / "build" / "records"
    out.mkdir(parents=True, exist_ok=True)
    lo_hz, trimmed = p["lo_hz"], p["code"]
    values = {}

    # image rejection across the if band at every code, on a 50 MHz grid
    rows = ["if_mhz,code,image_rejection_db"]
    worst = np.inf
    for if_hz in np.arange(300e6, 500e6 + 1, 50e6):
        for code in params.CODES:
            wanted = model.gain_db(code, lo_hz + if_hz, lo_hz, window_ns=20)
            image = model.gain_db(code, lo_hz - if_hz, lo_hz, window_ns=20)
            rows.append(f"{if_hz / 1e6:.0f},{code},{wanted - image:.4f}")
            if round(if_hz) == 400e6:
                values[f"image_rejection_code{code}_db"] = wanted - image
            if code == trimmed:
                worst = min(worst, wanted - image)
    (out / f"model_{corner}_image_rejection.csv").write_text("\n".join(rows) + "\n")
    values["band_image_rejection_db"] = worst

    # conversion gain against if at the trimmed code, lo fixed
    rows = ["if_mhz,gain_db"]
    for if_hz in np.arange(100e6, 1000e6 + 1, 100e6):
        gain = model.gain_db(trimmed, lo_hz + if_hz, lo_hz, window_ns=10)
        rows.append(f"{if_hz / 1e6:.0f},{gain:.4f}")
        values[f"gain_if{if_hz / 1e6:.0f}_db"] = gain
    (out / f"model_{corner}_gain.csv").write_text("\n".join(rows) + "\n")
    (out / f"model_{corner}_trim.csv").write_text(f"code,notch_mhz\n{trimmed},{p['notch_mhz']:.2f}\n")

    # the transistor benches' two-tone and compression runs, through the model
    inputs, fundamentals, products = [], [], []
    for level in TWOTONE_LEVELS[:2]:
        (fundamental, product), emf = model.run(trimmed, 2.0e9, [400e6, 200e6], rf_dbm=-level, tone_hz=2.2e9)
        inputs.append(-level)
        fundamentals.append(20 * np.log10(fundamental))
        products.append(20 * np.log10(product))
        values[f"if400_m{level}_dbv"], values[f"if200_m{level}_dbv"] = fundamentals[-1], products[-1]
    values["iip3_dbm"], values["im3_slope"] = intercept(inputs, fundamentals, products)
    gains = [model.gain_db(trimmed, 2.0e9, lo_hz, rf_dbm=-level) for level in COMPRESSION_LEVELS]
    values |= {f"gain_m{level}_db": gain for level, gain in zip(COMPRESSION_LEVELS, gains)}
    values["gain_small_db"], values["p1db_dbm"] = compression_point([-level for level in COMPRESSION_LEVELS], gains)
    return values


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    p = fit(folder, block_runs(folder, header, netlist))
    write_header(p, folder / "murmix_params.svh", corner)
    model = Model(folder)
    lo_hz, code = p["lo_hz"], p["code"]

    values = {f"notch_code{code}_mhz": notch["zero_hz"] / 1e6 for code, notch in enumerate(p["notches"])}
    values |= {f"notch_code{code}_q": notch["q"] for code, notch in enumerate(p["notches"])}
    values |= {"code": code, "notch_mhz": p["notch_mhz"]}
    gain = model.gain_db(code, 2.0e9, lo_hz)
    values |= {"model_gain_db": gain, "model_image_rejection_db": gain - model.gain_db(code, 1.2e9, lo_hz)}
    if "--records" in sys.argv:
        values |= records(model, p, corner)
    else:
        transistors = transistor_gain(folder, header, netlist)
        values |= {"transistor_gain_db": transistors, "gain_error_db": abs(gain - transistors)}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, BenchError, params.FitError, deck.DeckError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

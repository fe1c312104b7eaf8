import os
import re
import subprocess
from pathlib import Path

from measure.bench import check_log

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["murmix_gm", "murmix_quad", "murmix_notch", "murmix_bleed", "murmix_ifout", "murmix_bias", "murmix_inject",
         "murmix_detect", "murmix_decide"]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                   r"no such command|undefined parameter|unable to open|too (few|many) parameters",
                   re.I | re.M)

# ammeters at the pins of the pair and the quad, and the model's test currents at the quad's sources
PAIR = "Xgm rf_p rf_n ls_p ls_n lf_p lf_n x_p x_n vb_gm vbn vss murmix_gm"
PROBED_PAIR = """Xgm rf_p rf_n ls_p ls_n lf_p lf_n dx_p dx_n vb_gm vbn vss murmix_gm
Vdx_p dx_p x_p 0
Vdx_n dx_n x_n 0"""
QUAD = "Xquad x_p x_n lo_p lo_n vb_lo o_p o_n vss murmix_quad"
PROBED_QUAD = """Xquad qx_p qx_n lo_p lo_n vb_lo qo_p qo_n vss murmix_quad
Vqx_p x_p qx_p 0
Vqx_n x_n qx_n 0
Vqo_p o_p qo_p 0
Vqo_n o_n qo_n 0"""
TEST_CURRENTS = """Itx_p vss x_p dc 0 sin(0 {itest} {ftest})
Itx_n vss x_n dc 0 sin(0 {-itest} {ftest})
Ity_p vss x_p dc 0 sin(0 {itest} {fside})
Ity_n vss x_n dc 0 sin(0 {-itest} {fside})"""


class DeckError(Exception):
    """A block run that cannot be built or whose log cannot be trusted."""


def cell_files(cells):
    return {(ROOT / "spice" / f"{cell}.sp").resolve() for cell in cells}


def inline(path: Path, cells, seen=()) -> str:
    """The deck with every .include read in place, and the cells' own files left out."""
    path = path.resolve()
    dropped = cell_files(cells)
    if path in seen:
        raise DeckError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match[1]).resolve()
        if target in dropped:
            continue
        if not target.is_file():
            raise DeckError(f"{path}: included file {target} is missing")
        lines.append(inline(target, cells, seen + (path,)))
    return "\n".join(lines)


def probe(text: str, test_currents: bool = True) -> str:
    quad = PROBED_QUAD + ("\n" + TEST_CURRENTS if test_currents else "")
    for line, probed in ((PAIR, PROBED_PAIR), (QUAD, quad)):
        if text.count(line) != 1:
            raise DeckError(f"the top level does not hold the line '{line}' exactly once")
        text = text.replace(line, probed)
    return text


def build(source: Path, folder: Path, cells, header: Path, netlist: Path, edit=None) -> Path:
    """Write the run deck of a block run: the corner's models, the cells' netlists, then the deck."""
    body = inline(source, cells)
    if edit:
        body = edit(body)
    title, _, rest = body.partition("\n")
    rest = re.sub(r"(?im)^\s*\.end\s*\Z", "", rest.rstrip())
    # the corner's parameters come last, so that the deck's own defaults give way to them
    corner = [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]
    deck = folder / f"{source.stem}.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}", rest, *corner, ".end"]) + "\n")
    return deck


def run(deck: Path, minutes: float = 20) -> str:
    """Run ngspice in the deck's folder; any error line or a transient operating point voids the run."""
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                              stderr=subprocess.STDOUT, timeout=minutes * 60,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise DeckError(f"{log}: ngspice exited with {done.returncode}")
    first = next((line for line in text.splitlines() if ERROR.search(line)), None)
    if first is not None:
        raise DeckError(f"{log}: {first.strip()}")
    check_log(log.parent, log.name)
    return text

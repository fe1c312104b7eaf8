import os
import re
import resource
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import deck

from .bench import BenchError, ToneRun, main
from .fourier import read_tables

BENCHES = deck.ROOT / "benches"
CELLS = deck.CELLS
VALUE = r"\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$"
LOG = "searchtrim.log"


def value(text: str, name: str, source: str) -> float:
    found = re.findall(rf"^{re.escape(name)}{VALUE}", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{source} holds {len(found)} values of {name}, not one")
    return float(found[0])


def gray_order(start: int) -> list[int]:
    """The codes that the sequencer visits: the pins' code, then one bank bit changed at each step."""
    return [start ^ index ^ (index >> 1) for index in range(8)]


def readings(text: str, start: int) -> dict[int, float]:
    """The detector's reading at each code, in the order of the visits, checked against the gray order."""
    codes = [int(round(value(text, f"visit{k}_code", "search log"))) for k in range(8)]
    if codes != gray_order(start):
        raise BenchError(f"the search visited {codes}, not the gray order {gray_order(start)} from code {start}")
    return {code: value(text, f"visit{k}_det_mv", "search log") for k, code in enumerate(codes)}


def with_code(code: int, text: str, *swaps: tuple[str, str]) -> str:
    """The deck text with its includes swapped and the pins' code set ahead of the final .end."""
    for old, new in swaps:
        if text.count(old) != 1:
            raise BenchError(f"the deck does not hold '{old}' exactly once")
        text = text.replace(old, new)
    return with_param("code", code, text)


def with_param(name: str, value, text: str) -> str:
    """The deck text with one parameter set ahead of the final .end, where it overrides the deck's own."""
    body = re.sub(r"(?im)^\s*\.end\s*\Z", "", text.rstrip()).rstrip()
    return f"{body}\n.param {name}={value}\n.end\n"


def place_sequencer(folder: Path) -> None:
    """The compiled sequencer copied beside a deck, since ngspice lowercases the path that names it."""
    compiled = deck.ROOT / "build" / "rtl" / "murmix_search"
    if not compiled.is_file():
        raise BenchError(f"{compiled} is missing: run make rtl")
    shutil.copy(compiled, folder / "murmix_search")


def image_rejection_db(log: Path) -> float:
    tables = read_tables(log.read_text(errors="replace"), str(log))
    return ToneRun(tables, "2000", 2.0e9).gain_db - ToneRun(tables, "1200", 1.2e9).gain_db


def conversion(folder: Path, name: str, code: int, header: Path, netlist: Path) -> None:
    """The conversion bench at one code, in a folder of its own."""
    run = folder / name
    run.mkdir(exist_ok=True)
    edit = lambda text: with_code(code, text)
    deck.run(deck.build(BENCHES / "searchconversion.sp", run, CELLS, header, netlist, edit))


def simulate(folder: Path) -> None:
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # the short ac trim
    trim_log = deck.run(deck.build(BENCHES / "searchtrim.sp", folder, CELLS, header, netlist))
    trim = int(round(value(trim_log, "code", "trim log")))
    start = trim ^ 4

    # the search from the trimmed code with bit 2 inverted on the pins
    place_sequencer(folder)
    search = deck.build(BENCHES / "search.sp", folder, CELLS, header, netlist,
                        lambda text: with_code(start, text))

    # the conversion at the trimmed code needs only the trim, so its ngspice process runs beside
    # the search's for its first minutes, which takes it off the end of the bench
    with ThreadPoolExecutor(1) as pool:
        trimmed = pool.submit(conversion, folder, "trimmed", trim, header, netlist)
        # a guard against a hung run, not a time budget: on some 8-core machines the transient alone
        # takes 35 minutes of CPU at tt, and more beside the rest of signoff
        search_log = deck.run(search, minutes=90)
        (folder / "search.txt").write_text(search_log)
        found = int(round(value(search_log, "code", "search log")))
        if found != trim:
            conversion(folder, "found", found, header, netlist)
        trimmed.result()
    if found == trim:
        (folder / "found").mkdir(exist_ok=True)
        shutil.copy(folder / "trimmed" / "searchconversion.log", folder / "found" / "searchconversion.log")
    (folder / "codes.txt").write_text(f"trim {trim}\nstart {start}\n")


def measure(folder: Path) -> dict:
    codes = dict(line.split() for line in (folder / "codes.txt").read_text().splitlines())
    trim, start = int(codes["trim"]), int(codes["start"])
    text = (folder / "search.txt").read_text()
    found = int(round(value(text, "code", "search log")))
    if value(text, "tone_after", "search log") > 0.1:
        raise BenchError("the tone is still enabled after done")
    det = readings(text, start)
    rejection = image_rejection_db(folder / "found" / "searchconversion.log")
    trimmed = image_rejection_db(folder / "trimmed" / "searchconversion.log")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {
        "code": found,
        "trim_code": trim,
        "start_code": start,
        "code_step": abs(found - trim),
        "image_rejection_db": rejection,
        "trim_image_rejection_db": trimmed,
        "against_trim_db": rejection - trimmed,
        "done_ns": value(text, "done_ns", "search log"),
        # rising clock edges from the first after reset release (30 ns) to the one that raises done
        "done_clocks": round((value(text, "done_ns", "search log") + 25.0 - 10.0) / 20.0),
    }
    result["det_baseline_mv"] = value(text, "baseline_det_mv", "search log")
    result.update({f"det_code{code}_mv": det[code] for code in range(8)})
    result["cpu_s"] = used.ru_utime + used.ru_stime
    return result


if __name__ == "__main__":
    main(measure, before=simulate, log=LOG)

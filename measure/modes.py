import os
from pathlib import Path

from model import deck

from .bench import BenchError, check_log, main
from .search import place_sequencer, value, with_param

BENCH = deck.ROOT / "benches" / "modes.sp"
CELLS = deck.CELLS

# the figures that each case's deck prints: 1 no tone, 2 reset at the event, 3 search falling at the
# event, 4 the tone running with search low, then search raised
PRINTED = {
    1: ["code", "done_ns", "done", "tone_after"],
    2: ["code_before", "code_after", "tone_en_after", "det_en_after", "back_ns"],
    3: ["code_before", "code_after", "tone_en_after", "det_en_after", "back_ns"],
    4: ["search_code", "idle_if400_mv", "search_if400_mv", "idle_below_search_db"],
}


def with_case(case: int, text: str) -> str:
    """The deck text with its case set ahead of the final .end."""
    body = text.rstrip()
    if not body.lower().endswith(".end"):
        raise BenchError("the mode deck does not end in .end")
    return with_param("case", case, body)


def simulate(folder: Path) -> None:
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    # one ngspice process a case, since icarus runs once in a process, each with the compiled
    # sequencer beside its deck
    for case in PRINTED:
        run = folder / f"case{case}"
        run.mkdir(exist_ok=True)
        place_sequencer(run)
        deck.run(deck.build(BENCH, run, CELLS, header, netlist, lambda text, case=case: with_case(case, text)),
                 minutes=30)
    (folder / "modes.log").write_text("".join((folder / f"case{case}" / "modes.log").read_text() for case in PRINTED))


def measure(folder: Path) -> dict:
    result = {}
    for case, names in PRINTED.items():
        log = folder / f"case{case}" / "modes.log"
        check_log(log.parent, log.name)
        text = log.read_text(errors="replace")
        for name in names:
            result[f"case{case}_{name}"] = value(text, name, str(log))
    return result


if __name__ == "__main__":
    main(measure, before=simulate, log="modes.log")

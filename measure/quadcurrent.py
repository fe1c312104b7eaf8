import os
from pathlib import Path

from model import deck

from .bench import log_tables, main, table
from .fourier import check_settled

RF_HZ = 2.0e9
DECK = deck.ROOT / "benches" / "quadcurrent.sp"
LOG = "quadcurrent.log"


def measure(folder):
    tables = log_tables(folder, LOG)
    pair = table(tables, "pair")
    check_settled(pair, table(tables, "early_pair"), RF_HZ)
    rf = pair.amplitude(RF_HZ)
    quad = min(table(tables, "quad_p").mean, table(tables, "quad_n").mean)
    return {"pair_rf_ma": 1e3 * rf, "quad_dc_ma": 1e3 * quad, "quad_dc_over_rf": quad / rf}


def simulate(folder: Path) -> None:
    """The bench deck with ammeters at the pins of the pair and the quad, on the run's netlists."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    ammeters = lambda text: deck.probe(text, test_currents=False)
    deck.run(deck.build(DECK, folder, deck.CELLS, header, netlist, ammeters))


if __name__ == "__main__":
    main(measure, before=simulate, log=LOG)

import math

import pytest

from measure import codesweep
from measure.bench import BenchError

WANTED_EMF = 20e-3
IMAGE_EMF = 16e-3
# if peaks in mV of the wanted and the image run at each code. code 2 has the best rejection
# and code 5 the worst, while code 3 has the smallest image gain and code 7 the largest
LINES_MV = [(100, 8), (100, 4), (120, 2), (60, 1.6), (100, 16), (40, 16), (100, 10), (80, 24)]


def sweep_log(ngspice, lines_mv, trimmed, skip=()):
    """Fourier tables of the code sweep with the given if peaks, and the trim's code as printed."""
    deck = ["code sweep tones",
            f"vs2000 s2000 0 dc 0 sin(0 {WANTED_EMF} 2g)", "rs2000 s2000 0 1k",
            f"vs1200 s1200 0 dc 0 sin(0 {IMAGE_EMF} 1.2g)", "rs1200 s1200 0 1k",
            "vp p 0 dc 6m", "rp p 0 1k"]
    lets = []
    for code, peaks in enumerate(lines_mv):
        for tag, peak in zip(("2000", "1200"), peaks):
            node = f"i{code}_{tag}"
            deck += [f"v{node} {node} 0 dc 0 sin(0 {peak}m 400meg 0 0 20)", f"r{node} {node} 0 1k"]
            if (code, tag) in skip:
                continue
            lets += [f"let if_{code}_{tag} = v({node})", f"let early_{code}_{tag} = v({node})",
                     f"let source_{code}_{tag} = v(s{tag})", f"let power_{code}_{tag} = v(p)"]
    names = " ".join(line.split()[1] for line in lets)
    deck += [".control", "set nfreqs=11", "set fourgridsize=4096", "tran 5p 20n 0 5p", *lets,
             f"fourier 200e6 {names}", f"let code = {trimmed}", "print code", ".endc", ".end"]
    return ngspice("\n".join(deck) + "\n")


def rejection_db(peaks):
    wanted, image = peaks
    return 20 * math.log10((wanted / (WANTED_EMF / 2)) / (image / (IMAGE_EMF / 2)))


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_residual_at_best_and_worst_code(ngspice, order):
    lines = LINES_MV if order == "forward" else LINES_MV[::-1]
    best, worst = (2, 5) if order == "forward" else (5, 2)
    figures = codesweep.measure(sweep_log(ngspice, lines, trimmed=best))

    assert figures["best_code"] == best
    assert figures["trimmed_code"] == best
    assert figures["trim_loss_db"] == 0
    assert figures[f"image_rejection_code{best}_db"] == pytest.approx(20 * math.log10(48), abs=0.01)
    assert figures[f"image_rejection_code{worst}_db"] == pytest.approx(20 * math.log10(2), abs=0.01)

    # image gain 2 mV over 8 mV available at the best code, 16 mV over 8 mV at the worst
    assert figures["residual_best_mv"] == pytest.approx(25.1 * 0.25, rel=2e-3)
    assert figures["residual_worst_mv"] == pytest.approx(25.1 * 2.0, rel=2e-3)


def test_sweep_values_pick_apart():
    rejections = [rejection_db(peaks) for peaks in LINES_MV]
    image_gains = [image / (IMAGE_EMF / 2 * 1e3) for _, image in LINES_MV]
    assert max(range(8), key=rejections.__getitem__) == 2
    assert min(range(8), key=rejections.__getitem__) == 5
    assert min(range(8), key=image_gains.__getitem__) == 3
    assert max(range(8), key=image_gains.__getitem__) == 7


def test_trim_loss(ngspice):
    figures = codesweep.measure(sweep_log(ngspice, LINES_MV, trimmed=3))
    assert figures["trim_loss_db"] == pytest.approx(rejection_db(LINES_MV[2]) - rejection_db(LINES_MV[3]), abs=0.01)


def test_missing_image_table_fails(ngspice):
    folder = sweep_log(ngspice, LINES_MV, trimmed=2, skip={(6, "1200")})
    with pytest.raises(BenchError, match="no Fourier table for if_6_1200"):
        codesweep.measure(folder)


def test_missing_trimmed_code_fails(ngspice):
    folder = sweep_log(ngspice, LINES_MV, trimmed=2)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("code = ", "code: "))
    with pytest.raises(BenchError, match="trimmed code 0 times"):
        codesweep.measure(folder)

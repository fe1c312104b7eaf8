import pytest

from measure.bench import BenchError
from measure.search import gray_order, readings, value, with_code


def search_log(codes, readings_mv):
    lines = ["code = 4.000000e+00", "done_ns = 9.46e+02"]
    for visit, (code, reading) in enumerate(zip(codes, readings_mv)):
        lines += [f"visit{visit}_code = {code:.6e}", f"visit{visit}_det_mv = {reading:.6e}"]
    return "\n".join(lines) + "\n"


def test_gray_order_from_seven():
    assert gray_order(7) == [7, 6, 4, 5, 1, 0, 2, 3]


@pytest.mark.parametrize("start", range(8))
def test_gray_order_steps_one_bit(start):
    order = gray_order(start)
    assert sorted(order) == list(range(8))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


def test_readings_by_code():
    mv = [410.0, 380.0, 300.0, 350.0, 250.0, 270.0, 330.0, 395.0]
    found = readings(search_log(gray_order(7), mv), 7)
    assert found[7] == 410.0 and found[3] == 395.0 and found[1] == 250.0
    assert len(found) == 8


def test_readings_refuse_another_order():
    order = gray_order(7)
    order[2], order[3] = order[3], order[2]
    with pytest.raises(BenchError, match="gray order"):
        readings(search_log(order, [300.0] * 8), 7)


def test_readings_refuse_a_missing_visit():
    text = search_log(gray_order(3), [300.0] * 8).replace("visit5_det_mv", "visit5_other")
    with pytest.raises(BenchError, match="visit5_det_mv"):
        readings(text, 3)


def test_value_refuses_a_repeat_and_garble():
    with pytest.raises(BenchError, match="2 values"):
        value("code = 1\ncode = 2\n", "code", "log")
    with pytest.raises(BenchError, match="0 values"):
        value("code = one\n", "code", "log")


def test_with_code_sets_the_pins_before_end():
    text = with_code(5, "title\nVa a 0 1\n.end\n")
    assert text == "title\nVa a 0 1\n.param code=5\n.end\n"
    assert "/project/build" in with_code(5, "title\nA1 x y m\n.model m d(path=\"$ROOT/build\")\n.end\n", ("$ROOT", "/project"))
    with pytest.raises(BenchError, match="exactly once"):
        with_code(5, "title\n.end\n", ("$ROOT", "/project"))


def fake_benches(monkeypatch, tmp_path, trim, found):
    """simulate() with ngspice replaced: each deck's log names the deck and the code it was given."""
    import measure.search as search

    compiled = tmp_path / "root" / "build" / "rtl" / "murmix_search"
    compiled.parent.mkdir(parents=True)
    compiled.write_text("compiled")
    monkeypatch.setattr(search.deck, "ROOT", tmp_path / "root")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    runs = []

    def build(source, folder, cells, header, netlist, edit=None):
        text = edit(f"{source.stem}\n.end\n") if edit else f"{source.stem}\n.end\n"
        deck = folder / f"{source.stem}.sp"
        deck.write_text(text)
        return deck

    def run(deck, minutes=20):
        text = deck.read_text()
        runs.append((deck.parent.name, deck.stem, text))
        if deck.stem == "searchtrim":
            log = f"code = {trim}\n"
        elif deck.stem == "search":
            log = f"code = {found}\n"
        else:
            log = f"conversion {text.split('code=')[1].split()[0]}\n"
        deck.with_suffix(".log").write_text(log)
        return log

    monkeypatch.setattr(search.deck, "build", build)
    monkeypatch.setattr(search.deck, "run", run)
    folder = tmp_path / "run"
    folder.mkdir()
    search.simulate(folder)
    return folder, runs


def test_simulate_reuses_the_trimmed_conversion(monkeypatch, tmp_path):
    folder, runs = fake_benches(monkeypatch, tmp_path, trim=3, found=3)
    conversions = [run for run in runs if run[1] == "searchconversion"]
    assert [run[0] for run in conversions] == ["trimmed"]
    assert (folder / "found" / "searchconversion.log").read_text() == "conversion 3\n"
    assert (folder / "codes.txt").read_text() == "trim 3\nstart 7\n"
    assert (folder / "murmix_search").read_text() == "compiled"
    assert ".param code=7" in (folder / "search.sp").read_text()


def test_simulate_runs_both_codes_when_they_differ(monkeypatch, tmp_path):
    folder, runs = fake_benches(monkeypatch, tmp_path, trim=5, found=4)
    assert sorted(run[0] for run in runs if run[1] == "searchconversion") == ["found", "trimmed"]
    assert (folder / "found" / "searchconversion.log").read_text() == "conversion 4\n"
    assert (folder / "trimmed" / "searchconversion.log").read_text() == "conversion 5\n"
    assert (folder / "codes.txt").read_text() == "trim 5\nstart 1\n"

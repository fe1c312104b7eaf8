import numpy as np
import pytest

from measure.bench import BenchError, ToneRun, log_tables, table
from measure.fourier import FourierError, NotSettled, check_settled, read_tables, spur_margin_db

GRID = [200e6 * k for k in range(1, 11)]
SETTINGS = "set nfreqs=11\nset fourgridsize=4096\n"


def loaded(ngspice, cases, name, lines):
    """ngspice's fourier lines run on a record of tests/cases, loaded as a raw file."""
    deck = f"load {name}\nv1 1 0 1\nr1 1 0 1\n.control\n{SETTINGS}op\nload {cases / name}\n{lines}\n.endc\n.end\n"
    return (ngspice(deck) / "run.log").read_text()


def two_sines(ngspice, at_400, at_1600):
    deck = f"""two sines
v1 a b dc 5m sin(5m {at_400} 400meg 0 0 30)
v2 b 0 dc 0 sin(0 {at_1600} 1.6g 0 0 -50)
r1 a 0 1k
.control
{SETTINGS}tran 5p 20n
let d = v(a)
let e = -v(a)
fourier 200e6 d e
.endc
.end
"""
    return read_tables((ngspice(deck) / "run.log").read_text())


def test_two_tone_case(ngspice, cases):
    table = read_tables(loaded(ngspice, cases, "two_tone.ngraw", "fourier 200e6 v(if)"))["v(if)"]

    # the record is 5 mV + 10 mV cos(400 MHz + 30 deg) + 1 mV cos(1.6 GHz - 50 deg),
    # and ngspice gives phases against a sine
    assert table.fundamental_hz == 200e6
    assert table.mean == pytest.approx(5e-3, rel=1e-3)
    assert table.amplitude(400e6) == pytest.approx(10e-3, rel=1e-3)
    assert table.amplitude(1.6e9) == pytest.approx(1e-3, rel=1e-3)
    assert table.phase_deg(400e6) == pytest.approx(120.0, abs=0.2)
    assert table.phase_deg(1.6e9) == pytest.approx(40.0, abs=0.2)
    assert table.amplitude(800e6) < 1e-6


def test_sign_of_a_difference(ngspice):
    tables = two_sines(ngspice, "10m", "1m")
    plus, minus = tables["d"], tables["e"]
    assert plus.mean == pytest.approx(5e-3, rel=1e-3) and minus.mean == pytest.approx(-5e-3, rel=1e-3)
    assert plus.amplitude(400e6) == pytest.approx(minus.amplitude(400e6), rel=1e-9)
    turn = (plus.phase_deg(400e6) - minus.phase_deg(400e6)) % 360
    assert turn == pytest.approx(180.0, abs=0.1)


@pytest.mark.parametrize("at_400, at_1600, wanted, margin", [
    ("10m", "1m", 400e6, 20.0),
    ("1m", "10m", 400e6, -20.0),
    ("10m", "1m", 1.6e9, -20.0),
    ("1m", "10m", 1.6e9, 20.0),
])
def test_spur_margin_either_order(ngspice, at_400, at_1600, wanted, margin):
    table = two_sines(ngspice, at_400, at_1600)["d"]
    assert spur_margin_db(table, wanted, GRID) == pytest.approx(margin, abs=0.02)
    assert spur_margin_db(table, wanted, reversed(GRID)) == spur_margin_db(table, wanted, GRID)


TONE_DECK = """bench-shaped record: 28.28 mV of source emf at 2.0 GHz, 40 mV of if at 400 MHz
vsp sp 0 dc 0 sin(0 14.142m 2g)
vsn sn 0 dc 0 sin(0 -14.142m 2g)
vip if_p 0 dc 0.9 sin(0.9 20m 400meg 0 0 10)
vin if_n 0 dc 0.9 sin(0.9 -20m 400meg 0 0 10)
vdd vdd 0 1.8
rdd vdd 0 360
.control
{settings}tran 5p 60n 0 5p
let if_2000 = v(if_p) - v(if_n)
let source_2000 = v(sp) - v(sn)
let power_2000 = -v(vdd) * i(vdd)
fourier 200e6 if_2000 source_2000 power_2000
let cut-tstart = 44n
let cut-tstop = 50n
cutout
let early_2000 = v(if_p) - v(if_n)
fourier 200e6 early_2000
.endc
.end
"""


def test_tone_run_known_gain(ngspice):
    run = ToneRun(log_tables(ngspice(TONE_DECK.format(settings=SETTINGS))), "2000", 2.0e9)

    # 40 mV over half of 28.28 mV is 9.03 dB, and 1.8 V into 360 ohm is 9 mW
    assert run.gain_db == pytest.approx(20 * np.log10(40e-3 / 14.142e-3), abs=0.01)
    assert run.power == pytest.approx(9e-3, rel=1e-3)
    assert abs(run.drift_db) < 1e-3


def test_settling_case(ngspice, cases):
    lines = """fourier 200e6 v(if)
let cut-tstart = {start}
let cut-tstop = {stop}
cutout
let early = v(if)
fourier 200e6 early"""
    early = read_tables(loaded(ngspice, cases, "settling.ngraw", lines.format(start="0", stop="5.02n")))
    with pytest.raises(NotSettled, match=r"moves \+5\.78 dB from early"):
        check_settled(early["v(if)"], early["early"], 400e6)

    late = read_tables(loaded(ngspice, cases, "settling.ngraw", lines.format(start="14n", stop="20n")))
    assert abs(check_settled(late["v(if)"], late["early"], 400e6)) < 0.1
    assert late["v(if)"].amplitude(400e6) == pytest.approx(10e-3, rel=1e-3)


@pytest.fixture
def table_text(ngspice, cases):
    return loaded(ngspice, cases, "two_tone.ngraw", "fourier 200e6 v(if)")


def test_truncated_table_fails(table_text):
    lines = table_text.splitlines()
    last = max(index for index, line in enumerate(lines) if line.lstrip().startswith("10 "))
    with pytest.raises(FourierError, match="row 10 of 11 is unreadable, found the end of the log"):
        read_tables("\n".join(lines[:last]), "cut.log")
    with pytest.raises(FourierError, match="row 10 of 11 is unreadable, found ''"):
        read_tables("\n".join(lines[:last] + [""] + lines[last + 1:]), "cut.log")


def test_garbled_table_fails(table_text):
    garbled = table_text.replace("0.00999", "0.0O999", 1)
    assert garbled != table_text
    with pytest.raises(FourierError, match="row 2 of 11 is unreadable, found .*0.0O999"):
        read_tables(garbled, "garbled.log")

    renumbered = "\n".join(line.replace(" 3 ", " 4 ", 1) if line.lstrip().startswith("3 ") else line
                           for line in table_text.splitlines())
    with pytest.raises(FourierError, match="row 3 is numbered 4"):
        read_tables(renumbered, "renumbered.log")

    with pytest.raises(FourierError, match="no 'No. Harmonics' line"):
        read_tables(table_text.replace("No. Harmonics", "No Harmonics"), "settings.log")


def test_coarse_table_fails(ngspice, cases):
    text = loaded(ngspice, cases, "two_tone.ngraw", "set fourgridsize=200\nfourier 200e6 v(if)")
    with pytest.raises(FourierError, match="grid of 200 points"):
        read_tables(text)


def test_missing_table_fails(table_text, tmp_path):
    (tmp_path / "run.log").write_text(table_text)
    tables = log_tables(tmp_path)
    assert table(tables, "v(if)").amplitude(400e6) > 0
    with pytest.raises(BenchError, match="no Fourier table for if_2000"):
        table(tables, "if_2000")
    with pytest.raises(BenchError, match="missing"):
        log_tables(tmp_path / "none")


def test_twice_named_table_fails(table_text):
    with pytest.raises(FourierError, match="appears twice"):
        read_tables(table_text + table_text)

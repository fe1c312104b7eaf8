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

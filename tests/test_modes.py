import pytest

from measure.bench import BenchError
from measure.modes import PRINTED, measure, with_case


def write_logs(folder, values):
    for case, names in PRINTED.items():
        run = folder / f"case{case}"
        run.mkdir()
        lines = [f"{name} = {values[case][name]:.6e}" for name in names]
        (run / "modes.log").write_text("\n".join(["Circuit: murmix", *lines]) + "\n")


def known():
    return {
        1: {"code": 7, "done_ns": 1745.0, "done": 1, "tone_after": 0},
        2: {"code_before": 3, "code_after": 7, "tone_en_after": 0, "det_en_after": 0, "back_ns": 1.06},
        3: {"code_before": 5, "code_after": 7, "tone_en_after": 0.01, "det_en_after": 0, "back_ns": 2.5},
        4: {"search_code": 7, "idle_if400_mv": 2.1e-4, "search_if400_mv": 18.44, "idle_below_search_db": 98.8},
    }


def test_figures_keep_their_case(tmp_path):
    write_logs(tmp_path, known())
    result = measure(tmp_path)
    assert result["case1_code"] == 7 and result["case1_done_ns"] == 1745.0
    assert result["case2_code_before"] == 3 and result["case3_code_before"] == 5
    assert result["case2_back_ns"] == 1.06 and result["case3_back_ns"] == 2.5
    assert result["case4_search_if400_mv"] == 18.44
    assert len(result) == sum(len(names) for names in PRINTED.values())


def test_a_missing_figure_fails(tmp_path):
    write_logs(tmp_path, known())
    log = tmp_path / "case3" / "modes.log"
    log.write_text(log.read_text().replace("back_ns", "back"))
    with pytest.raises(BenchError, match="back_ns"):
        measure(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    write_logs(tmp_path, known())
    log = tmp_path / "case1" / "modes.log"
    log.write_text(log.read_text().replace("code = 7.000000e+00", "code = seven"))
    with pytest.raises(BenchError, match="0 values of code"):
        measure(tmp_path)


def test_a_missing_case_fails(tmp_path):
    write_logs(tmp_path, known())
    (tmp_path / "case4" / "modes.log").unlink()
    with pytest.raises(BenchError, match="missing"):
        measure(tmp_path)


def test_a_transient_fallback_fails(tmp_path):
    write_logs(tmp_path, known())
    log = tmp_path / "case2" / "modes.log"
    log.write_text("Transient op\n" + log.read_text())
    with pytest.raises(BenchError, match="transient fallback"):
        measure(tmp_path)


def test_with_case_sets_the_case_before_end():
    assert with_case(3, "title\nVa a 0 1\n.end\n") == "title\nVa a 0 1\n.param case=3\n.end\n"
    with pytest.raises(BenchError, match=".end"):
        with_case(3, "title\nVa a 0 1\n")

import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from measure.bench import BenchError, check_log

KIT_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def test_transient_fallback_refused(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(BenchError, match="transient fallback"):
        check_log(tmp_path)


def test_missing_log_refused(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        check_log(tmp_path)


def inlined(path):
    """A bench with its includes read in, since ngspice drops $ variables from an included control block."""
    lines = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(inlined(path.parent / words[1]))
        else:
            lines.append(line)
    return "\n".join(lines)


def trim_run(folder, patch=None):
    """The s11 deck at tt on a copy of the project, as ngspice prints it."""
    for part in ("spice", "benches"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    title, body = inlined(folder / "benches" / "s11.sp").split("\n", 1)
    (folder / "benches" / "run.sp").write_text(f"{title}\n.lib {kit}/{KIT_MODELS} tt\n{body}")
    (folder / "benches" / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder / "benches", capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def test_trim_picks_a_code(tmp_path):
    text = trim_run(tmp_path)
    assert "Error" not in text
    assert "code = " in text and "s11_max_db" in text


def test_open_code_pin_refused(tmp_path):
    text = trim_run(tmp_path, ROOT / "tests" / "cases" / "code1_open.patch")
    assert "Error: notch code 2 does not lower the zero" in text

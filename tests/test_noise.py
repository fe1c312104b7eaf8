import math

import numpy as np
import pytest

from measure import noise
from measure.bench import BenchError, figures
from measure.raw import RawError

CELSIUS = 85.0
KELVIN = CELSIUS + 273.15
WANTED_GAIN = 10.0
IMAGE_GAIN = 5.0
# stage noise is set in units of the source's noise at the if through the wanted gain
UNIT = WANTED_GAIN ** 2 * noise.BOLTZMANN * KELVIN * noise.SOURCE_OHM

# switch noise over the lo cycle: 2 on average, 3 and 5 at the two balance phases
SWITCH = [1, 1, 2, 2, 3, 2, 2, 1, 1, 1, 2, 3, 5, 3, 2, 1]
SWITCH_SPLIT = {"xm1": 0.4, "xm2": 0.3, "xm3": 0.2, "xm4": 0.1}
FLICKER = 0.25
# the if stage and the quad's bias resistors add 1 at every phase
STEADY = {
    "onoise.m.xdut.xifout.xm1.msky130_fd_pr__nfet_01v8": 0.3,
    "onoise.m.xdut.xifout.xm3.msky130_fd_pr__pfet_01v8": 0.2,
    "onoise_r.xdut.xifout.xrl_p.rbody": 0.3,
    "onoise_r.xdut.xquad.xrb_p.rhead": 0.2,
}
# parts that the reader must leave out: other blocks, and sub-parts of counted ones
IGNORED = {
    "onoise.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8": 7.0,
    "onoise_r.xdut.xbias.xrb.rbody": 3.0,
    "onoise.m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8.id": 0.6,
    "onoise_r.xdut.xifout.xrl_p.rbody_thermal": 0.3,
    "inoise_spectrum": 50.0,
}


def raw_file(path, frequency_hz, densities):
    """One noise plot of one point in ngspice's binary raw format."""
    names = ["frequency", *densities]
    lines = [
        "Title: * noise reader record",
        "Date: none",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        "No. Points: 1",
        "Variables:",
        *(f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
          for index, name in enumerate(names)),
        "Binary:",
    ]
    values = np.array([frequency_hz, *densities.values()], dtype="<f8")
    path.write_bytes("".join(line + "\n" for line in lines).encode("ascii") + values.tobytes())


def front(path, frequency_hz, source_p, source_n, factor):
    raw_file(path, frequency_hz, {
        "inoise_spectrum": 1e-9,
        "onoise_rrf_n": source_n,
        "onoise_rrf_n_thermal": source_n,
        "onoise_rrf_p": source_p,
        "onoise_rrf_p_thermal": source_p,
        "onoise_spectrum": math.sqrt(factor * (source_p ** 2 + source_n ** 2)),
    })


def stage(path, switch, changes=None):
    powers = {}
    for device, part in SWITCH_SPLIT.items():
        name = f"onoise.m.xdut.xquad.{device}.msky130_fd_pr__nfet_01v8"
        powers[name] = part * switch
        powers[name + ".1overf"] = FLICKER * part * switch
    powers.update(STEADY)
    powers.update(IGNORED)
    powers["onoise_spectrum"] = sum(powers.values())
    powers.update(changes or {})
    raw_file(path, 400e6, {name: math.sqrt(power * UNIT) for name, power in powers.items()})


def tone_log(ngspice):
    """Fourier tables of both tones: 100 mV of if from 20 mV of emf at 2.0 GHz, 40 mV from 16 mV at 1.2 GHz."""
    runs = {"2000": (2e9, 20e-3, 100e-3), "1200": (1.2e9, 16e-3, 40e-3)}
    lines = ["noise reader tones"]
    lets = []
    for tag, (tone_hz, emf, output) in runs.items():
        lines += [
            f"vs{tag} s{tag} 0 dc 0 sin(0 {emf} {tone_hz})",
            f"vi{tag} i{tag} 0 dc 0 sin(0 {output} 400meg 0 0 30)",
            f"vp{tag} p{tag} 0 dc 6m",
            f"rs{tag} s{tag} 0 1k",
            f"ri{tag} i{tag} 0 1k",
            f"rp{tag} p{tag} 0 1k",
        ]
        lets += [f"let if_{tag} = v(i{tag})", f"let early_{tag} = v(i{tag})",
                 f"let source_{tag} = v(s{tag})", f"let power_{tag} = v(p{tag})"]
    names = " ".join(f"{kind}_{tag}" for tag in runs for kind in ("if", "early", "source", "power"))
    lines += [".control", "set nfreqs=11", "set fourgridsize=4096", "tran 5p 20n 0 5p", *lets,
              f"fourier 200e6 {names}", ".endc", ".end"]
    return ngspice("\n".join(lines) + "\n")


@pytest.fixture
def record(ngspice, monkeypatch):
    folder = tone_log(ngspice)
    front(folder / "front_2000.raw", 2.0e9, 1e-9, 2e-9, 3.0)
    front(folder / "front_1200.raw", 1.2e9, 2e-9, 1e-9, 8.0)
    for phase, switch in enumerate(SWITCH):
        stage(folder / f"stage_{phase}.raw", switch)
    # the bench's echo of the lo peak and bias resistance that set the phases' hold
    with open(folder / "run.log", "a") as log:
        log.write("gate_peak = 0.427\nbias_ohm = 11375\n")
    monkeypatch.setenv("SIGNOFF_TEMP", str(CELSIUS))
    return folder


def test_known_record(record):
    result = noise.measure(record)

    # front 3, image front 8 at a quarter of the wanted power gain, stage 1 + 2 on average,
    # all at 85 C. with the source at 290 K every part but the source's own is scaled by heat.
    image_ratio = (IMAGE_GAIN / WANTED_GAIN) ** 2
    assert image_ratio == 0.25
    heat = KELVIN / 290.0
    front = 1 + 2.0 * heat
    image = (1 + 7.0 * heat) * 0.25
    stage = 3.0 * heat
    ssb = front + image + stage
    # front doubled, and the stage at the two balance phases: 1 + (3 + 5) / 2
    bound = 2 * front + 5.0 * heat

    assert result["gain_db"] == pytest.approx(20.0, abs=0.005)
    assert result["image_rejection_db"] == pytest.approx(20 * math.log10(2.0), abs=0.005)
    assert result["front_nf_db"] == pytest.approx(10 * math.log10(front), abs=1e-9)
    assert result["image_front_nf_db"] == pytest.approx(10 * math.log10(1 + 7.0 * heat), abs=1e-9)
    assert result["ssb_nf_db"] == pytest.approx(10 * math.log10(ssb), abs=0.005)
    assert result["ssb_nf_db"] == pytest.approx(9.816, abs=0.005)
    assert result["ssb_nf_bound_db"] == pytest.approx(10 * math.log10(bound), abs=0.005)
    assert result["ssb_nf_bound_db"] == pytest.approx(11.178, abs=0.005)
    assert result["image_share"] == pytest.approx(image / ssb, rel=2e-3)
    assert result["stage_share"] == pytest.approx(stage / ssb, rel=2e-3)
    assert result["switch_share"] == pytest.approx(2.0 * heat / ssb, rel=2e-3)
    assert result["switch_flicker_share"] == pytest.approx(FLICKER * 2.0 * heat / ssb, rel=2e-3)
    assert result["stage_balance_over_mean"] == pytest.approx(5.0 / 3.0, rel=1e-9)
    assert result["gate_peak_v"] == pytest.approx(0.427)


def test_balance_phases_differ_from_the_mean():
    assert sum(SWITCH) / len(SWITCH) == 2
    assert SWITCH[4] != SWITCH[12]
    assert (SWITCH[4] + SWITCH[12]) / 2 == 4
    assert len(SWITCH) == noise.PHASES and noise.BALANCE == (4, 12)


@pytest.mark.parametrize("phase", [0, 7, 15])
def test_missing_phase_fails(record, phase):
    (record / f"stage_{phase}.raw").unlink()
    with pytest.raises(BenchError, match=f"stage_{phase}.raw is missing"):
        noise.measure(record)


@pytest.mark.parametrize("name", ["front_2000.raw", "front_1200.raw"])
def test_missing_front_fails(record, name):
    (record / name).unlink()
    with pytest.raises(RawError, match=f"{name}: cannot open"):
        noise.measure(record)


def test_truncated_raw_fails(record):
    path = record / "stage_9.raw"
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(RawError, match="stage_9.raw: plot 1: truncated"):
        noise.measure(record)


@pytest.mark.parametrize("name, old, new, reason", [
    ("front_1200.raw", b"No. Points: 1", b"No. Points: l", "is not a count"),
    ("front_2000.raw", b"\t2\tonoise_rrf_n\t", b"\t5\tonoise_rrf_n\t", "variables table lists 2 of 7"),
    ("stage_4.raw", b"Flags: real", b"Flags: reel", "name neither real nor complex"),
])
def test_garbled_raw_fails(record, name, old, new, reason):
    path = record / name
    data = path.read_bytes()
    assert data.count(old) == 1
    path.write_bytes(data.replace(old, new))
    with pytest.raises(RawError, match=reason):
        noise.measure(record)


def test_non_finite_density_fails(record):
    stage(record / "stage_2.raw", SWITCH[2], {"onoise_r.xdut.xifout.xrl_p.rbody": math.nan})
    with pytest.raises(BenchError, match="not finite"):
        figures(noise.measure(record))


def test_stage_without_switches_fails(record):
    raw_file(record / "stage_5.raw", 400e6, {name: 1e-9 for name in STEADY})
    with pytest.raises(BenchError, match="stage_5.raw holds no switch noise"):
        noise.measure(record)


def test_unknown_temperature_fails(record, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(BenchError, match="SIGNOFF_TEMP"):
        noise.measure(record)


@pytest.mark.parametrize("line, reason", [
    ("gate_peak = 0.427\n", "no gate_peak"),
    ("bias_ohm = 11375\n", "no bias_ohm"),
])
def test_missing_hold_fails(record, line, reason):
    log = record / "run.log"
    log.write_text(log.read_text().replace(line, ""))
    with pytest.raises(BenchError, match=reason):
        noise.measure(record)


def test_unset_hold_fails(record):
    log = record / "run.log"
    log.write_text(log.read_text().replace("bias_ohm = 11375", "bias_ohm = 0"))
    with pytest.raises(BenchError, match="bias_ohm = 0.0"):
        noise.measure(record)

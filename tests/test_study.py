import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study"
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import run  # noqa: E402
import vrfp_loop  # noqa: E402
from run import SpiceError  # noqa: E402

SLEEPBIAS = ROOT / "benches" / "sleepbias.sp"


# FIGURES FROM NGSPICE OUTPUT
def test_clean_output_parses():
    found = run.parse_figures((CASES / "buf_levels_tt.txt").read_text())
    assert found == {"swing_x1_v": 0.300587, "swing_x2_v": 0.305014, "itail_x1_ua": 20.4491, "itail_x2_ua": 41.1018}


def test_measure_lines_keep_their_value():
    found = run.parse_figures((CASES / "measures.txt").read_text())
    assert found == {"rise_ns": 2.361323e-09, "peak_v": 9.957562e-01, "half_s": 2.235434e-09, "x": 3.0}


@pytest.mark.parametrize("case, line", [("figure_nan.txt", "itail_x2_ua = nan"),
                                        ("figure_two_points.txt", "swing_x2_v = 0.305.014"),
                                        ("figure_twice.txt", "swing_x1_v printed again")])
def test_garbled_output_fails(case, line):
    path = CASES / case
    with pytest.raises(SpiceError) as error:
        run.parse_figures(path.read_text(), path)
    assert line in str(error.value) and case in str(error.value) and "\n" not in str(error.value)


def test_same_figure_twice_with_one_value_parses():
    assert run.parse_figures("wake_ns = 33.8\nwake_ns = 33.8\n") == {"wake_ns": 33.8}


def test_ngspice_refuses_a_garbled_figure(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "* garbled figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"x = 1.2.3\"\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="x = 1.2.3"):
        run.ngspice(deck, tmp_path)


# BENCH PARAMETERS
def param_lines(deck):
    return [line for line in deck.splitlines() if line.startswith(".param")]


def test_parameter_that_hits_is_set():
    lines = param_lines(run.bench_deck(SLEEPBIAS, [], "tt", {"tlong": "20u", "tmax": "1n"}))
    assert any(" tlong=20u " in line + " " for line in lines) and ".param tmax=1n" in lines
    assert not any("tlong=200u" in line for line in lines)


def test_unknown_parameter_fails():
    with pytest.raises(SpiceError, match="sleepbias.sp has no parameter nokit_param$"):
        run.bench_deck(SLEEPBIAS, [], "tt", {"nokit_param": "1"})


def test_parameter_defined_twice_fails(tmp_path):
    deck = tmp_path / "twice.sp"
    deck.write_text("twice\n.param tmax=10n\n.param tmax=1n\n.end\n")
    with pytest.raises(SpiceError, match="tmax on 2 .param lines"):
        run.bench_deck(deck, [], "tt", {"tmax": "2n"})


def test_control_lines_go_before_endc(tmp_path):
    lines = run.bench_deck(SLEEPBIAS, [], "tt", control=["echo probe"]).splitlines()
    assert lines[lines.index("echo probe") + 1] == ".endc"
    deck = tmp_path / "open.sp"
    deck.write_text("open control\n.control\nop\n.end\n")
    with pytest.raises(SpiceError, match="open.sp has 0 .endc lines"):
        run.bench_deck(deck, [], "tt", control=["echo probe"])


# VRFP RINGING
FINAL = 0.31
BUMP_NS = 10.0


def waveform(tmp_path, bumps, extra=None):
    """VRFP at FINAL plus gaussian bumps, (centre ns, height mV), sampled every 0.5 ns over 800 ns."""
    time = numpy.arange(0.0, 800.5, 0.5)
    vrfp = numpy.full_like(time, FINAL)
    for centre, height in bumps:
        vrfp += height * 1e-3 * numpy.exp(-(((time - centre) / BUMP_NS) ** 2))
    if extra is not None:
        vrfp += extra(time)
    path = tmp_path / "vrfp.txt"
    numpy.savetxt(path, numpy.column_stack([time * 1e-9, vrfp]))
    return path


def test_ringing_with_undershoot_first(tmp_path):
    kick = lambda time: 20e-3 * numpy.exp(-((time - 100.0) ** 2))  # noqa: E731, before the kick ends
    found = vrfp_loop.ringing(waveform(tmp_path, [(200, -1.0), (300, 2.0), (400, -3.0), (500, 0.5)], kick))
    assert found["crossings"] == 3
    assert found["undershoot_mv"] == pytest.approx(3.0, abs=0.01)
    assert found["overshoot_mv"] == pytest.approx(2.0, abs=0.01)


def test_ringing_with_overshoot_first(tmp_path):
    found = vrfp_loop.ringing(waveform(tmp_path, [(200, 3.0), (300, -0.5), (400, 1.0), (500, -2.0)]))
    assert found["crossings"] == 3
    assert found["overshoot_mv"] == pytest.approx(3.0, abs=0.01)
    assert found["undershoot_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["vrfp"] == pytest.approx(FINAL)


def test_ringing_inside_the_band_at_the_end_passes(tmp_path):
    found = vrfp_loop.ringing(waveform(tmp_path, [(200, 1.0), (760, 0.9 * vrfp_loop.BAND * 1e3)]))
    assert found["crossings"] == 0 and found["overshoot_mv"] == pytest.approx(1.0, abs=0.01)


def test_ringing_just_past_the_band_at_the_end_fails(tmp_path):
    with pytest.raises(SpiceError, match="not settled"):
        vrfp_loop.ringing(waveform(tmp_path, [(200, 1.0), (760, 1.1 * vrfp_loop.BAND * 1e3)]))


def test_ringing_that_never_settles_fails(tmp_path):
    path = waveform(tmp_path, [], lambda time: 1e-3 * numpy.sin(2 * numpy.pi * time / 50.0))
    with pytest.raises(SpiceError, match="vrfp.txt: VRFP has not settled"):
        vrfp_loop.ringing(path)


@pytest.mark.parametrize("text", [None, "", "1e-9 0.31\n2e-9 abc\n", "1e-9\n2e-9\n", "1e-9 0.31\n2e-9 nan\n",
                                  "2e-9 0.31\n1e-9 0.31\n"])
def test_missing_or_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "vrfp.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError) as error:
        vrfp_loop.ringing(path)
    assert str(path) in str(error.value) and "\n" not in str(error.value)

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study" / "mismatch"
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import mismatch  # noqa: E402
import stage  # noqa: E402
from mcml import spice  # noqa: E402
from run import SpiceError  # noqa: E402

VDD = 1.08
STEP = 1e-4
EDGES = mismatch.window(stage.trial({}))
HIGH, LOW = EDGES


def levels(voh=0.01, vol=0.28, **changes):
    """Output voltages of one sample with every high output voh and every low output vol below VDD."""
    found = {}
    for name, _, high, low in mismatch.STATES:
        found[high] = VDD - changes.get(f"{name}_voh", voh)
        found[low] = VDD - changes.get(f"{name}_vol", vol)
    return found


# WINDOW EDGES
# A level holds only by more than the solver's tolerance, RELTOL * VDD (1.08 mV at ss), past an edge.
BAND = stage.RELTOL * VDD


@pytest.mark.parametrize("voh, vol, holds", [
    (HIGH - BAND - STEP, 0.28, True), (HIGH - BAND + STEP, 0.28, False), (HIGH + STEP, 0.28, False),
    (0.01, LOW + BAND + STEP, True), (0.01, LOW + BAND - STEP, False), (0.01, LOW - STEP, False)])
def test_window_edges(voh, vol, holds):
    verdict = mismatch.judge({1: levels(and2_a1b1_voh=voh, and2_a1b1_vol=vol)}, VDD, [1], EDGES)
    assert verdict.samples[0].holds is holds
    assert verdict.holding == ([1] if holds else [])


def test_level_inside_the_tolerance_is_named():
    verdict = mismatch.judge({1: levels(and2_a1b1_vol=LOW + BAND - STEP)}, VDD, [1], EDGES)
    assert verdict.samples[0].failures[0].endswith("(within the solver's tolerance)")


def test_edge_of_the_buffer_counts_too():
    verdict = mismatch.judge({1: levels(buf_a0_vol=LOW - STEP)}, VDD, [1], EDGES)
    assert verdict.holding == [] and "buf_a0 VOL" in verdict.samples[0].failures[0]


# LEAST AND GREATEST
@pytest.mark.parametrize("order", [(0.25, 0.30), (0.30, 0.25)])
def test_least_and_greatest_pick(order):
    results = {seed: levels(and2_a0b1_vol=vol) for seed, vol in zip((1, 2), order)}
    verdict = mismatch.judge(results, VDD, [1, 2], EDGES)
    least, greatest = verdict.extreme("vol", min), verdict.extreme("vol", max)
    assert least[0] == pytest.approx(0.25) and least[1:] == (order.index(0.25) + 1, "and2_a0b1")
    assert greatest[0] == pytest.approx(0.30) and greatest[1:] == (order.index(0.30) + 1, "and2_a0b1")


# MISSING AND GARBLED
def test_missing_sample_fails():
    verdict = mismatch.judge({1: levels()}, VDD, [1, 2], EDGES)
    assert verdict.holding == [1] and verdict.samples[1].failures == ["no run"]


@pytest.mark.parametrize("value", [None, float("nan")])
def test_missing_figure_fails(value):
    found = levels()
    if value is None:
        del found["buf_a0_x"]
    else:
        found["buf_a0_x"] = value
    verdict = mismatch.judge({1: found}, VDD, [1], EDGES)
    assert verdict.holding == [] and verdict.samples[0].failures == ["no figure buf_a0_x"]


def test_garbled_output_fails():
    path = CASES / "garbled.txt"
    found = mismatch.figures(path.read_text(), path)
    verdict = mismatch.judge({1: found}, VDD, [1], EDGES)
    assert verdict.holding == []
    (failure,) = verdict.samples[0].failures
    assert "garbled.txt" in failure and "0.795.174" in failure and "\n" not in failure


def test_no_complete_sample_has_no_extreme():
    with pytest.raises(SpiceError, match="no complete sample"):
        mismatch.judge({1: "ngspice failed"}, VDD, [1], EDGES).extreme("vol", min)


# MISMATCH ON SOME DEVICES
def test_quiet_devices_get_a_twin():
    text = (CASES / "small.spice").read_text()
    assert mismatch.isolate(text, {"XMIN"}) == (CASES / "small_quiet.spice").read_text().rstrip("\n")


def test_unknown_device_name_fails():
    with pytest.raises(SpiceError, match="no MOS device named XMNONE"):
        mismatch.cell_texts(stage.trial({}), {"XMNONE": (1.0, 0.5)})


# NGSPICE DRAWS
DIODES = """.subckt diodes
i1 0 A 20u
i2 0 B 20u
i3 0 C 20u
XM1 A A 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 B B 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 C C 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends diodes"""


def drawn(tmp_path, name, seed, subckt=DIODES):
    header, _ = stage.header("ss", mismatch=True, seed=seed)
    prints = [f'let draw = @n.xd.xm{k}.nsg13_lv_nmos[delvto]\necho "delvto{k} = $&draw"' for k in (1, 2, 3)]
    deck = "\n".join(["* draws", header, subckt, "xd diodes", ".control", "set num_threads=1", "op", *prints,
                      ".endc", ".end"]) + "\n"
    return spice.parse_figures(spice.run(deck, tmp_path / name, 60), name)


def test_seed_repeats_and_another_differs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    first, again, second = (drawn(tmp_path, name, seed) for name, seed in (("a", 1), ("b", 1), ("c", 2)))
    assert first == again
    assert all(first[name] != second[name] for name in first)


def test_twin_keeps_the_draws(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    full = drawn(tmp_path, "full", 1)
    shifted = drawn(tmp_path, "shifted", 1, stage.without_mismatch(DIODES, {"XM2", "XM3"}))
    kept = drawn(tmp_path, "kept", 1, mismatch.isolate(DIODES, {"XM2", "XM3"}))
    assert shifted["delvto1"] == 0 and shifted["delvto2"] == full["delvto1"]
    assert kept == {"delvto1": 0, "delvto2": full["delvto2"], "delvto3": full["delvto3"]}

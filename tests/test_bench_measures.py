from pathlib import Path

import pytest

from mcml import template
from mcml.schematics.netlist import Netlist
from test_benches import agrees, bench_body, cells, figure, simulate  # noqa: F401

T = template.load()
STEP_NS = 1.0                   # step limit of the wake-up runs below


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


# BUFFER SWING, THE LESSER OF TWO STATES
# Stand-in buffers: with A above A_N, X_N sits one swing under VDD; with A below, X does. A current source
# from VDD to VSS stands for the tail current.
BUFFER = """.subckt {cell} A A_N X X_N VRFP VRFN VDD VSS
bx X VSS v = v(VDD) - {second} * u(v(A_N) - v(A))
bxn X_N VSS v = v(VDD) - {first} * u(v(A) - v(A_N))
itail VDD VSS {tail}u
.ends {cell}
"""
STANDIN = {"mcml_buf_1": {"tail": 21.0, "lesser": 0.26, "greater": 0.34},
           "mcml_buf_2": {"tail": 43.0, "lesser": 0.29, "greater": 0.37}}


@pytest.mark.parametrize("lesser", ["first", "second"])
def test_buffer_swing_is_the_lesser_state(tmp_path, cells, lesser):
    text = ""
    for cell, values in STANDIN.items():
        states = {"first": values["lesser"], "second": values["greater"]}
        if lesser == "second":
            states = {"first": values["greater"], "second": values["lesser"]}
        text += BUFFER.format(cell=cell, tail=values["tail"], **states)
    bias = next(path for path in cells if Path(path).name == "mcml_sleepbias.spice")
    found = simulate(bench_body("buf_levels.sp"), tmp_path, [bias, write(tmp_path, "standin.spice", text)])
    for drive, cell in (("x1", "mcml_buf_1"), ("x2", "mcml_buf_2")):
        assert figure(found, f"swing_{drive}_v") == pytest.approx(STANDIN[cell]["lesser"], abs=1e-5), found
        assert figure(found, f"itail_{drive}_ua") == pytest.approx(STANDIN[cell]["tail"], abs=1e-3), found


# WAKE-UP, THE LAST TIME OUT OF BAND
# Stand-in bias cell: each line holds its level while active, drops to 0 in sleep and after SLEEP falls
# follows the given points, as (ns after SLEEP falls, share of its level). None holds the level throughout.
WAKE_PARAMS = {"tsleep": 5e-6, "tlong": 1e-6, "tsettle": 2e-6, "tmax": STEP_NS * 1e-9}
LEVELS = {"VRFN": 0.46, "VRFP": 0.31}
SETTLES_AT_30 = [(29, 0.9), (30, 1.0)]
SETTLES_AT_60 = [(19, 0.9), (20, 1.0), (45, 1.0), (46, 0.95), (59, 0.95), (60, 1.0)]
NEVER_SETTLES = [(10, 0.9)]
GATE = """.subckt mcml_buf_1 A A_N X X_N VRFP VRFN VDD VSS
rx X VDD 10k
rxn X_N VDD 10k
.ends mcml_buf_1
"""


def line(net, points):
    level = LEVELS[net]
    if points is None:
        return f"v{net} {net} VSS {level}"
    tsleep = WAKE_PARAMS["tsleep"]
    twake = tsleep + WAKE_PARAMS["tlong"]
    corners = [(0, level), (tsleep, level), (tsleep + 1e-9, 0), (twake, 0)]
    corners += [(twake + ns * 1e-9, share * level) for ns, share in points]
    return f"v{net} {net} VSS pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in corners) + ")"


def wake_run(folder, vrfn, vrfp):
    bias = ".subckt mcml_sleepbias IREF SLEEP VRFP VRFN VDD VSS\nrref IREF VSS 20k\n"
    bias += line("VRFN", vrfn) + "\n" + line("VRFP", vrfp) + "\n.ends mcml_sleepbias\n"
    standin = write(folder, "standin.spice", bias + GATE)
    params = {name: f"{value:g}" for name, value in WAKE_PARAMS.items()}
    return simulate(bench_body("sleepbias.sp", **params), folder, [standin])


def settled(found, name, at_ns):
    """The last sample out of band lies on the final 1 ns ramp into the band, so within one step before it."""
    return at_ns - STEP_NS <= figure(found, name) <= at_ns


def test_wake_takes_each_line_with_vrfn_later(tmp_path):
    found = wake_run(tmp_path, SETTLES_AT_60, SETTLES_AT_30)
    assert settled(found, "wake_ns", 60) and settled(found, "vrfp_wake_ns", 30), found


def test_wake_takes_each_line_with_vrfp_later(tmp_path):
    found = wake_run(tmp_path, SETTLES_AT_30, SETTLES_AT_60)
    assert settled(found, "wake_ns", 30) and settled(found, "vrfp_wake_ns", 60), found


def test_wake_that_never_settles_prints_no_figure(tmp_path):
    found = wake_run(tmp_path, SETTLES_AT_30, NEVER_SETTLES)
    assert "vrfp_wake_ns" not in found, found
    assert "VRFP did not settle to 1 % after SLEEP fell" in (tmp_path / "run.log").read_text()
    assert settled(found, "wake_ns", 30), found


def test_wake_of_a_line_that_never_leaves_the_band_is_zero(tmp_path):
    found = wake_run(tmp_path, None, SETTLES_AT_30)
    assert figure(found, "wake_ns") == 0 and settled(found, "vrfp_wake_ns", 30), found


# REPORTED SWING AND TAIL CURRENT AGAINST HAND VALUES
RESISTOR = """vr R0 0 {volts}
{legs}
.control
set num_threads=1
op
let r_ohm = {volts} / -i(vr)
echo "r_ohm = $&r_ohm"
.endc
.end
"""


def reference_ohms(folder, cells):
    """The replica's reference resistor alone, its legs in series, at the design swing."""
    net = Netlist(T)
    legs = T.device("ref_res").legs
    for k in range(legs):
        net.resistor(f"REF{k + 1}", "ref_res", f"R{k}", f"R{k + 1}" if k + 1 < legs else "0", "0")
    body = RESISTOR.format(volts=T.data["operating"]["swing"], legs="\n".join(net.lines))
    return figure(simulate(body, folder, cells), "r_ohm")


@pytest.fixture(scope="module")
def levels(tmp_path_factory, cells):
    return simulate(bench_body("buf_levels.sp"), tmp_path_factory.mktemp("buf_levels"), cells)


def test_reported_swing_matches_iref_times_reference(tmp_path, cells, levels):
    """IREF * R cannot see the share of the tail current that the window's worst input levels leave on the
    high side, how far a gate's tail current departs from the replica's, or the OTA's offset. With the
    inputs at the window's edges the reported swings sit 19 % (x1) and 18 % (x2) under it at typ."""
    expected = T.data["operating"]["iref"] * reference_ohms(tmp_path, cells)
    for name in ("swing_x1_v", "swing_x2_v"):
        assert agrees(figure(levels, name), expected), (name, figure(levels, name), expected)


@pytest.mark.parametrize("drive", [1, 2])
def test_reported_tail_current_matches_mirror_ratio(levels, drive):
    diode, tail = T.device("tail"), T.device("tail", drive)
    expected = T.data["operating"]["iref"] * 1e6 * (tail.w / tail.l) / (diode.w / diode.l)
    measured = figure(levels, f"itail_x{drive}_ua")
    assert agrees(measured, expected), (measured, expected)

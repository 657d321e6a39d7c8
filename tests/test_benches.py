import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mcml import schematics, template

ROOT = Path(__file__).resolve().parent.parent
T = template.load()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
TYPICAL = ("tt", 25, T.data["operating"]["vdd_typ"])
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


# HELPERS
def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def figure(found, name):
    if name not in found:
        raise ValueError(f"the run printed no {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise ValueError(f"{name} = {found[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[name]!r} is not finite")
    return value


def hand_rd(beta, vt, vsg, swing):
    """Square-law triode resistance of a load across the design swing, VDS / ID = 1 / (beta * (vov - swing / 2))."""
    margin = vsg - vt - swing / 2
    if beta <= 0 or swing <= 0 or margin <= 0:
        raise ValueError(f"the load is not in triode for beta={beta}, vt={vt}, vsg={vsg}, swing={swing}")
    return 1 / (beta * margin)


def agrees(measured, expected, tolerance=0.25):
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected == 0:
        raise ValueError(f"cannot compare {measured} with {expected}")
    return abs(measured - expected) <= tolerance * abs(expected)


def simulate(body, folder, cells, corner=TYPICAL):
    """Runs a deck body (no title, models or cells) at one corner, one thread, in its own folder."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"the kit is missing: no {SPICEINIT}"
    process, temp, vdd = corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    header = [f"* test run at {process}", f".lib cornerMOSlv.lib mos_{process}", ".lib cornerRES.lib res_typ",
              f".temp {temp}", f".param vdd={vdd}"] + [f".include {Path(path).resolve()}" for path in cells]
    (folder / "deck.sp").write_text("\n".join(header) + "\n" + body)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'run.log'}"
    return figures(result.stdout)


def bench_body(name, **params):
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    for key, value in params.items():
        pattern = re.compile(rf"(?<=\s){key}=\S+")
        hits = [k for k, line in enumerate(lines) if line.startswith(".param") and pattern.search(line)]
        assert hits, f"{name} has no parameter {key}"
        lines = [pattern.sub(f"{key}={value}", line) if k in hits else line for k, line in enumerate(lines)]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return schematics.write(tmp_path_factory.mktemp("cells"))


# HELPER CASES
def test_agrees_just_inside_and_past_the_bound():
    assert agrees(1.249, 1.0) and agrees(0.751, 1.0)
    assert not agrees(1.251, 1.0) and not agrees(0.749, 1.0)


def test_agrees_catches_a_factor_of_two_either_way():
    assert not agrees(0.30, 0.15) and not agrees(0.15, 0.30)


def test_agrees_refuses_what_it_cannot_compare():
    for measured, expected in ((1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))):
        with pytest.raises(ValueError):
            agrees(measured, expected)


def test_hand_rd_square_law():
    assert hand_rd(200e-6, 0.4, 0.9, 0.3) == pytest.approx(1 / (200e-6 * 0.35))
    assert hand_rd(200e-6, 0.4, 0.9, 0.999) > 0
    for args in ((200e-6, 0.4, 0.9, 1.001), (0.0, 0.4, 0.9, 0.3), (200e-6, 0.9, 0.9, 0.3), (200e-6, 0.4, 0.9, 0.0)):
        with pytest.raises(ValueError):
            hand_rd(*args)


def test_missing_or_garbled_figure_fails():
    found = figures("swing_v = 0.3\nib_ua = nan\nvt_v = abc\n")
    assert figure(found, "swing_v") == 0.3
    for name in ("beta_ua_v2", "ib_ua", "vt_v"):
        with pytest.raises(ValueError):
            figure(found, name)


def test_unknown_bench_parameter_fails():
    with pytest.raises(AssertionError):
        bench_body("sleepbias.sp", nokit_param=1)


# BUFFER SWING AGAINST IB * RD
def test_buffer_swing_matches_hand_calculation(tmp_path, cells):
    found = simulate(bench_body("buf_swing.sp"), tmp_path, cells)
    rd = hand_rd(figure(found, "beta_ua_v2") * 1e-6, figure(found, "vt_v"), figure(found, "vsg_v"),
                 T.data["operating"]["swing"])
    expected = figure(found, "ib_ua") * 1e-6 * rd
    assert agrees(figure(found, "swing_v"), expected), (figure(found, "swing_v"), expected)


# SLEEP RATIO AGAINST A DC OPERATING POINT
DC_CONTROL = """.csparam vdd={vdd}
.control
set num_threads=1
op
let i_on = -i(vvdd)
set active = "$&i_on"
alter vsleep dc = $&vdd
alter ven dc = 0
alter vcore dc = 0
op
let sleep_pct = 100 * -i(vvdd) / $active
echo "sleep_pct = $&sleep_pct"
.endc
.end
"""


def dc_body():
    circuit = bench_body("sleepbias.sp").split(".control")[0]
    for source, value in (("vsleep SLEEP", "0"), ("ven IREF_EN", "{vdd}"), ("vcore REF_ON", "1")):
        circuit, count = re.subn(rf"^{source} 0 .*$", f"{source} 0 {value}", circuit, flags=re.M)
        assert count == 1, f"the bias bench has no source {source}"
    return circuit + DC_CONTROL


def test_sleep_ratio_matches_dc_operating_point(tmp_path, cells):
    bench = simulate(bench_body("sleepbias.sp", tlong="50u"), tmp_path / "tran", cells)
    dc = simulate(dc_body(), tmp_path / "dc", cells)
    measured, expected = figure(bench, "sleep_pct"), figure(dc, "sleep_pct")
    assert agrees(measured, expected), (measured, expected)
    assert figure(bench, "wake_ns") > 0


# WAKE-UP AT THE FAST CORNER
# The pass PMOS with its body at VDD woke the tail line in microseconds at -40 C against tens of ns at typ.
# With its body on VRFN the fast corner must stay within a few times the typical wake-up.
FAST = ("ff", -40, T.data["operating"]["vdd_fast"])
WAKE_RATIO = 3.0


def wake(folder, cells, corner):
    return figure(simulate(bench_body("sleepbias.sp", tlong="20u"), folder, cells, corner), "wake_ns")


def body_at_vdd(cells, folder):
    """A copy of the schematics with the pass PMOS body moved from VRFN to VDD."""
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for path in cells:
        text = Path(path).read_text()
        if "mcml_sleepbias" in text:
            text, count = re.subn(r"^(XMPASS VRFN SLEEP IREF) VRFN ", r"\1 VDD ", text, flags=re.M)
            assert count == 1, "the bias cell has no pass PMOS line to move"
        copy = folder / Path(path).name
        copy.write_text(text)
        copies.append(copy)
    return copies


def test_fast_wake_stays_near_typical(tmp_path, cells):
    typical, fast = wake(tmp_path / "typ", cells, TYPICAL), wake(tmp_path / "fast", cells, FAST)
    assert 0 < fast <= WAKE_RATIO * typical, (fast, typical)


def test_fast_wake_guard_catches_body_at_vdd(tmp_path, cells):
    typical = wake(tmp_path / "typ", cells, TYPICAL)
    broken = body_at_vdd(cells, tmp_path / "broken")
    found = simulate(bench_body("sleepbias.sp", tlong="20u"), tmp_path / "fast", broken, FAST)
    assert "wake_ns" not in found or figure(found, "wake_ns") > WAKE_RATIO * typical, found

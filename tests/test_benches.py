import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from mcml import schematics, spice, template
from mcml.schematics.netlist import Netlist

ROOT = Path(__file__).resolve().parent.parent
T = template.load()
TYPICAL = ("tt", 25, T.data["operating"]["vdd_typ"])
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases" / "benches"
WAKE_FIGURES = {"VRFN": "wake_ns", "VRFP": "vrfp_wake_ns"}
NOT_SETTLED = "VRFN did not settle to 1 % after SLEEP fell"


# HELPERS
def figures(text):
    return spice.parse_figures(text)


def figure(found, name):
    if name not in found:
        raise ValueError(f"the run printed no {name}")
    return found[name]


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
    process, temp, vdd = corner
    header = [f"* test run at {process}", f".lib cornerMOSlv.lib mos_{process}", ".lib cornerRES.lib res_typ",
              f".temp {temp}", f".param vdd={vdd}"] + [f".include {Path(path).resolve()}" for path in cells]
    return figures(spice.run("\n".join(header) + "\n" + body, folder))


def bench_body(name, **params):
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return "\n".join(spice.set_params(lines, params, name)) + "\n"


def seconds(value):
    """A SPICE time such as 1n or 0.1u, in seconds."""
    match = re.fullmatch(r"(\d+\.?\d*(?:e-?\d+)?)([fpnum]?)", str(value).strip().lower())
    if not match:
        raise ValueError(f"{value!r} is not a SPICE time")
    return float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}.get(match.group(2), 1)


def wake_agrees(measured, expected, step_ns):
    """Within 25 %, and within one bench step plus 5 %. The bench takes the last sample outside the band,
    up to a step early; the tighter bound also tells the two lines apart, which settle a few ns apart."""
    return agrees(measured, expected) and abs(measured - expected) <= step_ns + 0.05 * abs(expected)


def with_sources(circuit, values):
    """The bench circuit with each named source line (name and plus node) set to a new value."""
    for source, value in values.items():
        circuit, count = re.subn(rf"^{source} 0 .*$", f"{source} 0 {value}", circuit, flags=re.M)
        assert count == 1, f"the bias bench has no source {source}"
    return circuit


def wake_params():
    """Bench parameters of signoff's wake-up rows, which both rows must share."""
    specs = tomllib.loads((ROOT / "signoff" / "mcml.toml").read_text()).get("spec", [])
    found = {spec["figure"]: spec.get("at") for spec in specs if spec.get("figure", "").startswith("sleepbias.")}
    rows = [found.get(f"sleepbias.{name}") for name in WAKE_FIGURES.values()]
    assert all(rows), f"signoff/mcml.toml sets no bench parameters for {', '.join(WAKE_FIGURES.values())}"
    assert rows[0] == rows[1], f"signoff/mcml.toml runs the two wake-up rows differently: {rows}"
    return rows[0]


WAVE_COLUMNS = ("v(vrfn)", "v(vrfp)")


def settle_time(times, values, level, start, name, band=0.01):
    """Time from start to the last instant a line is outside band * level of its level, between samples
    by linear interpolation; 0 for a line that stays in the band throughout, as the bench counts it."""
    if not math.isfinite(level) or level == 0:
        raise ValueError(f"{name} has no active level to settle to: {level}")
    limit = band * abs(level)
    samples = [(time, abs(value - level) - limit) for time, value in zip(times, values) if time >= start]
    if len(samples) < 2:
        raise ValueError(f"{name} has no samples after {start} s")
    if samples[-1][1] > 0:
        raise ValueError(f"{name} is outside {band:.0%} of {level} V at the end of the run")
    outside = [k for k, (_, distance) in enumerate(samples) if distance > 0]
    if not outside:
        return 0.0
    (before, above), (after, below) = samples[outside[-1]], samples[outside[-1] + 1]
    return before + (after - before) * above / (above - below) - start


def wake_times(wave, levels, start):
    """Settling time of each bias line after start, in ns, keyed by the bench's figure name."""
    times = wave["time"]
    return {figure_name: 1e9 * settle_time(times, wave[f"v({line.lower()})"], levels[line], start, line)
            for line, figure_name in WAKE_FIGURES.items()}


def wake_past(text, bound):
    """Whether a bias bench run woke VRFN later than bound ns: a printed wake_ns above it, or the
    bench's own line that VRFN never settled."""
    found = figures(text)
    stuck = any(line.strip() == NOT_SETTLED for line in text.splitlines())
    if stuck and "wake_ns" in found:
        raise ValueError(f"the run printed both wake_ns and {NOT_SETTLED!r}")
    if stuck:
        return True
    if "wake_ns" not in found:
        raise ValueError(f"the run printed neither wake_ns nor {NOT_SETTLED!r}")
    return figure(found, "wake_ns") > bound


def last_line(text):
    lines = text.strip().splitlines()
    return lines[-1] if lines else "no output"


def patched_copy(patch, folder, parts=("mcml",)):
    """A copy of these folders of the project with a patch from tests/faults applied; the tree is not touched."""
    patch, folder = Path(patch), Path(folder).resolve()
    assert patch.is_file(), f"the fault patch {patch} is missing"
    assert shutil.which("patch"), "patch is not on PATH"
    tree = folder / "tree"
    for part in parts:
        shutil.copytree(ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(tree), "-i",
                             str(patch.resolve())], capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply to mcml/: {last_line(result.stdout + result.stderr)}"
    return tree


def apply_fault(patch, folder, cells):
    """Schematics written by a copy of mcml/ with a patch from tests/faults applied; the tree is not touched."""
    tree = patched_copy(patch, folder)
    folder = Path(folder).resolve()

    # The copy must shadow the tree's package, so it runs from its own folder.
    outdir = folder / "cells"
    result = subprocess.run([sys.executable, "-m", "mcml.schematics", str(outdir), "--template",
                             str(template.DEFAULT)], cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)),
                            capture_output=True, text=True)
    assert result.returncode == 0, f"the patched generator failed: {last_line(result.stderr)}"
    broken = [outdir / Path(path).name for path in cells]
    assert all(path.is_file() for path in broken), f"the patched generator did not write every cell to {outdir}"
    return broken


def changed_lines(cells, broken):
    """Lines of the patched schematics that the tree's schematics do not have."""
    changed = []
    for good, bad in zip(cells, broken):
        lines = set(Path(good).read_text().splitlines())
        changed += [line for line in Path(bad).read_text().splitlines() if line not in lines]
    return changed


def synthetic_wave(settle_ns, start_ns=10.0, stop_ns=200.0, step_ns=0.1):
    """Both lines rising from 0 with one time constant each, so that each enters its 1 % band at the given
    ns after start."""
    levels = {"VRFN": 0.46, "VRFP": 0.31}
    count = round(stop_ns / step_ns)
    times = [k * step_ns * 1e-9 for k in range(count + 1)]
    wave = {"time": times}
    for line, level in levels.items():
        tau = settle_ns[line] * 1e-9 / math.log(100)
        wave[f"v({line.lower()})"] = [0.0 if time <= start_ns * 1e-9 else
                                      level * (1 - math.exp(-(time - start_ns * 1e-9) / tau)) for time in times]
    return wave, levels, start_ns * 1e-9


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


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="printed no beta_ua_v2"):
        figure(figures("swing_v = 0.3\n"), "beta_ua_v2")


@pytest.mark.parametrize("line", ["ib_ua = nan", "vt_v = abc", "vrfn_v =", "vrfp_v = 0.32"])
def test_garbled_or_repeated_figure_fails(line):
    with pytest.raises(spice.SpiceError, match=line.split()[0]):
        figures(f"swing_v = 0.3\nvrfp_v = 0.31\n{line}\n")


def test_measure_line_and_repeated_figure():
    found = figures("delay_ns = 1.5e-01 targ= 2.0e-09 trig= 1.85e-09\nwake_ns = 33\nwake_ns = 33\n")
    assert figure(found, "delay_ns") == 0.15 and figure(found, "wake_ns") == 33


def test_braced_bench_parameter_is_replaced_whole():
    body = bench_body("sleepbias.sp", twake="{tsleep + 20u}")
    assert ".param twake={tsleep + 20u} tend=" in body


def test_bench_parameter_on_two_lines_fails(tmp_path, monkeypatch):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "two.sp").write_text("title\n.param tmax=1n\n.param tmax=2n\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(spice.SpiceError, match="on 2 .param lines"):
        bench_body("two.sp", tmax="3n")


def test_unknown_bench_parameter_fails():
    with pytest.raises(spice.SpiceError, match="no parameter nokit_param"):
        bench_body("sleepbias.sp", nokit_param=1)


def test_unknown_bench_source_fails():
    with pytest.raises(AssertionError, match="no source vnokit"):
        with_sources(bench_body("sleepbias.sp"), {"vnokit SLEEP": "0"})


# WAKE MEASURE CASES
@pytest.mark.parametrize("later", ["VRFN", "VRFP"])
def test_settle_time_keeps_each_line_apart(later):
    settle = {"VRFN": 20.0, "VRFP": 20.0, later: 40.0}
    wake = wake_times(*synthetic_wave(settle))
    for line, figure_name in WAKE_FIGURES.items():
        assert wake[figure_name] == pytest.approx(settle[line], abs=0.01), wake


@pytest.mark.parametrize("scale, agreed", [(1.0, True), (0.5, False), (2.0, False)])
def test_settle_time_fails_the_bound_at_half_and_double(scale, agreed):
    printed = {"wake_ns": 40.0, "vrfp_wake_ns": 30.0}
    measured = wake_times(*synthetic_wave({"VRFN": 40.0 * scale, "VRFP": 30.0 * scale}))
    for name, value in printed.items():
        assert wake_agrees(value, measured[name], 1.0) is agreed, (printed, measured)


def test_settle_time_fails_the_bound_with_the_lines_swapped():
    printed = {"wake_ns": 40.0, "vrfp_wake_ns": 36.0}
    measured = wake_times(*synthetic_wave({"VRFN": 36.0, "VRFP": 40.0}))
    for name, value in printed.items():
        assert agrees(value, measured[name]) and not wake_agrees(value, measured[name], 1.0), (printed, measured)


@pytest.mark.parametrize("measured, agreed", [(42.99, True), (43.01, False), (37.01, True), (36.99, False)])
def test_wake_agrees_within_a_step_and_five_percent(measured, agreed):
    assert wake_agrees(measured, 40.0, 1.0) is agreed


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("0.1n", 1e-10), ("20u", 2e-5), ("2e-9", 2e-9), (" 5U ", 5e-6)])
def test_seconds_reads_spice_times(text, value):
    assert seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n", "1x", "1.2.3n", "1meg", None])
def test_seconds_refuses_a_garbled_time(text):
    with pytest.raises(ValueError, match="is not a SPICE time"):
        seconds(text)


def test_settle_time_counts_an_overshoot_from_above():
    times = [0, 10e-9, 20e-9, 30e-9, 40e-9, 100e-9]
    values = [0, 0, 1.05, 1.05, 1.0, 1.0]
    assert settle_time(times, values, 1.0, 10e-9, "VRFP") == pytest.approx(28e-9)


@pytest.mark.parametrize("peak, settled", [(1.25, 1e-9), (1.26, 2e-9 + 1e-9 * 0.01 / 0.26)])
def test_settle_time_band_edge_is_inside(peak, settled):
    times = [0, 1e-9, 2e-9, 3e-9, 4e-9]
    assert settle_time(times, [0, peak, peak, 1.0, 1.0], 1.0, 0, "VRFN", band=0.25) == pytest.approx(settled)


def test_settle_time_of_a_line_that_never_leaves_the_band_is_zero():
    assert settle_time([0, 1e-9, 2e-9], [1.0, 1.005, 1.0], 1.0, 0, "VRFN") == 0


@pytest.mark.parametrize("times, values, level, start, message", [
    ([0, 1e-9, 2e-9], [0, 0.5, 0.9], 1.0, 0, "VRFN is outside 1% of 1.0 V at the end"),
    ([0, 1e-9, 2e-9], [0, 1, 1], 1.0, 2e-9, "VRFN has no samples after"),
    ([0, 1e-9, 2e-9], [0, 0, 0], 0.0, 0, "VRFN has no active level"),
])
def test_settle_time_refuses_an_undecided_line(times, values, level, start, message):
    with pytest.raises(ValueError, match=message):
        settle_time(times, values, level, start, "VRFN")


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("", "has no time column"),
    (" time v(VRFN)\n 0 0.1\n 1e-9 0.1\n", "has no v\\(vrfp\\) column"),
    (" time v(VRFN) v(VRFP)\n 0 0.1 0.2\n 1e-9 0.1\n", ":3: .* is not a row of 3 numbers"),
    (" time v(VRFN) v(VRFP)\n 0 0.1 0.2\n 1e-9 0.1 abc\n", ":3: .* is not a row of 3 numbers"),
    (" time v(VRFN) v(VRFP)\n 0 0.1 0.2\n 1e-9 nan 0.2\n", ":3: .* is not a row of 3 numbers"),
    (" time v(VRFN) v(VRFP)\n 1e-9 0.1 0.2\n 1e-9 0.1 0.2\n", "has no rising time column"),
])
def test_garbled_wave_fails_naming_the_file(tmp_path, text, message):
    path = tmp_path / "wake.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message) as error:
        spice.read_wave(path, WAVE_COLUMNS)
    assert str(path) in str(error.value)


# WAKE GUARD CASES
def test_bench_prints_the_line_that_the_guard_reads():
    assert f'echo "{NOT_SETTLED}"' in (ROOT / "benches" / "sleepbias.sp").read_text()


@pytest.mark.parametrize("text, caught", [
    ("wake_ns = 100.1\n", True),
    ("wake_ns = 100\n", False),
    ("wake_ns = 40\n", False),
    (f"vrfn_v = 0.46\n{NOT_SETTLED}\nvrfp_wake_ns = 30\n", True),
])
def test_wake_guard_needs_a_late_wake_or_the_bench_line(text, caught):
    assert wake_past(text, 100.0) is caught


@pytest.mark.parametrize("text, message", [
    ("vrfn_v = 0.46\nvrfp_wake_ns = 300\n", "printed neither wake_ns nor"),
    ("VRFN did not settle\n", "printed neither wake_ns nor"),
    (f"wake_ns = 300\n{NOT_SETTLED}\n", "printed both"),
    ("wake_ns = abc\n", "is not a figure"),
])
def test_wake_guard_fails_a_run_it_cannot_read(text, message):
    with pytest.raises(ValueError, match=message):
        wake_past(text, 100.0)


# FAULT PATCH CASES
def test_missing_fault_patch_fails(tmp_path, cells):
    with pytest.raises(AssertionError, match="nokit_fault.patch is missing"):
        apply_fault(FAULTS / "nokit_fault.patch", tmp_path, cells)


def test_fault_patch_that_does_not_apply_fails(tmp_path, cells):
    with pytest.raises(AssertionError, match="stale_context.patch does not apply"):
        apply_fault(CASES / "stale_context.patch", tmp_path, cells)
    assert not (tmp_path / "cells").exists()


# OUTSIDE REFERENCE
REFERENCE_LINE = re.compile(r"^(vrefv|xrext\d+|vrsense) ")


def reference_lines(text):
    return [line for line in text.splitlines() if REFERENCE_LINE.match(line)]


@pytest.mark.parametrize("name", ["sleepbias.sp", "buf_levels.sp"])
def test_bench_reference_is_the_template_reference(name):
    assert reference_lines((ROOT / "benches" / name).read_text()) == spice.outside_reference(T)


def test_fixture_reference_is_the_template_reference():
    fixture = tomllib.loads((ROOT / "signoff" / "mcml.toml").read_text())["library"]["fixture"]
    assert reference_lines(fixture) == spice.outside_reference(T)
    assert "fref VDD IREF vrsense 1" in fixture.splitlines()


def test_reference_lines_see_a_changed_voltage():
    text = "\n".join(spice.outside_reference(T)).replace(f"vrefv RV 0 {T.data['reference']['vref']:g}",
                                                          "vrefv RV 0 0.2966")
    assert reference_lines(text) != spice.outside_reference(T)


# The reference current is vref over the outside resistor, and the bias cell's swing is that current over
# its own resistor of the same construction. A copy of the current through the inner resistor gives the
# swing by hand, which must not move with the resistor corner or the temperature.
REFERENCE_CONTROL = """fcopy 0 DROP vrsense 1
{inner}
.control
set num_threads=1
op
let iref_ua = 1e6 * i(vrsense)
let swing_v = v(DROP)
echo "iref_ua = $&iref_ua"
echo "swing_v = $&swing_v"
.endc
.end
"""


def reference_run(folder, res, temp):
    net = Netlist(T)
    legs = T.device("ref_res").legs
    for k in range(legs):
        net.resistor(f"IN{k + 1}", "ref_res", f"DROP{k}" if k else "DROP", f"DROP{k + 1}" if k + 1 < legs else "0",
                     "0")
    deck = "\n".join([f"* reference at res_{res}, {temp} C", f".lib cornerRES.lib res_{res}", f".temp {temp}",
                      *spice.outside_reference(T), REFERENCE_CONTROL.format(inner="\n".join(net.lines))])
    return figures(spice.run(deck, folder))


def test_reference_gives_iref_at_typical_resistance(tmp_path):
    found = reference_run(tmp_path, "typ", 25)
    assert figure(found, "iref_ua") == pytest.approx(T.data["operating"]["iref"] * 1e6, rel=0.005), found


@pytest.mark.parametrize("res, temp", [("bcs", 25), ("wcs", 25), ("typ", 125), ("typ", -40)])
def test_reference_swing_is_a_resistor_ratio(tmp_path, res, temp):
    """The hand value is vref itself, because both resistors are of one construction; it cannot see the
    bias cell's own mirror and OTA errors."""
    found = reference_run(tmp_path / f"{res}{temp}", res, temp)
    typical = T.data["operating"]["iref"] * 1e6
    assert abs(figure(found, "iref_ua") - typical) > 0.004 * typical, found
    assert figure(found, "swing_v") == pytest.approx(T.data["reference"]["vref"], rel=0.001), found


# BUFFER SWING AGAINST IB * RD
def test_buffer_swing_matches_hand_calculation(tmp_path, cells):
    found = simulate(bench_body("buf_swing.sp"), tmp_path, cells)
    rd = hand_rd(figure(found, "beta_ua_v2") * 1e-6, figure(found, "vt_v"), figure(found, "vsg_v"),
                 T.data["operating"]["swing"])
    expected = figure(found, "ib_ua") * 1e-6 * rd
    assert agrees(figure(found, "swing_v"), expected), (figure(found, "swing_v"), expected)


# BIAS BENCH AT TYP
# Signoff takes the wake-up rows from a run like this one and the other rows from a 200 us sleep with a
# 10 ns step. Those rows average a settled state, so one run serves the checks of every row.
@pytest.fixture(scope="module")
def typical_run(cells, tmp_path_factory):
    return simulate(bench_body("sleepbias.sp", **wake_params()), tmp_path_factory.mktemp("typical"), cells)


# SLEEP FIGURES AGAINST A DC OPERATING POINT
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
let i_sleep_ua = -1e6 * i(vvdd)
let vrfp_sleep_v = v(VRFP)
let out_sleep_drop_mv = 1000 * ($&vdd - v(X1_N))
echo "sleep_pct = $&sleep_pct"
echo "i_sleep_ua = $&i_sleep_ua"
echo "vrfp_sleep_v = $&vrfp_sleep_v"
echo "out_sleep_drop_mv = $&out_sleep_drop_mv"
.endc
.end
"""
ACTIVE = {"vsleep SLEEP": "0", "ven IREF_EN": "{vdd}", "vcore REF_ON": "1"}


def dc_body():
    return with_sources(bench_body("sleepbias.sp").split(".control")[0], ACTIVE) + DC_CONTROL


@pytest.fixture(scope="module")
def dc_run(cells, tmp_path_factory):
    return simulate(dc_body(), tmp_path_factory.mktemp("dc"), cells)


def test_sleep_ratio_matches_dc_operating_point(typical_run, dc_run):
    """The DC points cannot see the bench's averaging windows or leakage still settling in the sleep."""
    measured, expected = figure(typical_run, "sleep_pct"), figure(dc_run, "sleep_pct")
    assert agrees(measured, expected), (measured, expected)
    assert figure(typical_run, "wake_ns") > 0


# The leakage has settled long before the second half of the sleep, so 10 % leaves room for the
# averaging and still fails at 2x and 0.5x.
@pytest.mark.parametrize("name", ["i_sleep_ua", "vrfp_sleep_v", "out_sleep_drop_mv"])
def test_sleep_figure_matches_dc_operating_point(typical_run, dc_run, name):
    """The DC point in the sleep state cannot see the bench's averaging window over the second half of
    the sleep, or leakage still settling within it."""
    measured, expected = figure(typical_run, name), figure(dc_run, name)
    assert agrees(measured, expected, 0.10), (name, measured, expected)


# LEVELS AND ACTIVE CURRENT FROM LONE DEVICES
# A lone diode, the OTA tail at the diode's gate and drain voltage, the four reference resistor legs
# carrying IREF from VDD, and a load whose drain follows the bottom of the resistor. The load's gate is
# swept to find where it carries IREF.
LONE_CONTROL = """.control
set num_threads=1
op
let i_amp_tail_ua = -1e6 * i(eamp)
echo "vgs_v = $&v(D)"
echo "i_amp_tail_ua = $&i_amp_tail_ua"
dc vgate 0 $&vdd 0.5m
meas dc vgate_hand find v(G) when i(eload)=$&iref
echo "vrfp_hand_v = $&vgate_hand"
.endc
.end
"""


def lone_body():
    net = Netlist(T)
    net.mos("DIODE", "tail", "D", "D", "0", "0")
    net.mos("ATAIL", "amp_tail", "A", "D", "0", "0")
    net.mos("LOAD", "load", "L", "G", "VDD", "VDD")
    legs = net.device("ref_res").legs
    nodes = ["VDD"] + [f"R{k}" for k in range(1, legs)] + ["DROP"]
    for k in range(legs):
        net.resistor(f"REF{k + 1}", "ref_res", nodes[k], nodes[k + 1], "0")
    sources = [f".param iref={T.data['operating']['iref']}", ".csparam iref={iref}", ".csparam vdd={vdd}",
               "vvdd VDD 0 {vdd}", "idiode 0 D {iref}", "idrop DROP 0 {iref}", "eamp A 0 D 0 1",
               "eload L 0 DROP 0 1", "vgate G 0 0"]
    return "\n".join(sources + net.lines) + "\n" + LONE_CONTROL


@pytest.fixture(scope="module")
def lone_run(cells, tmp_path_factory):
    return simulate(lone_body(), tmp_path_factory.mktemp("lone"), cells)


def test_vrfn_matches_lone_diode(typical_run, lone_run):
    """The lone diode at IREF cannot see the outside reference mirror's own error in IREF, or leakage
    through the pass PMOS and the sleep switches."""
    # The pass PMOS carries no DC current, so VRFN is the diode's VGS. An error of a few per cent in IREF
    # moves VGS by far less than 2 %, while a factor of 2 in the figure is 50 % off.
    measured, expected = figure(typical_run, "vrfn_v"), figure(lone_run, "vgs_v")
    assert agrees(measured, expected, 0.02), (measured, expected)


def test_vrfp_matches_lone_load_at_the_replica_drop(typical_run, lone_run):
    """The lone load at IREF and VDD - IREF * R cannot see how far the replica and reference tails run
    from IREF, or the OTA's own offset."""
    # A tail current a few per cent off IREF moves both the drop and the load current, and VRFP by about
    # half as much in per cent, so 5 % is ample and still fails at 2x and 0.5x.
    measured, expected = figure(typical_run, "vrfp_v"), figure(lone_run, "vrfp_hand_v")
    assert agrees(measured, expected, 0.05), (measured, expected)


def test_active_current_matches_hand_sum(typical_run, lone_run):
    """Branches from VDD while active: the outside reference's core and its output into the diode, both at
    IREF; one tail at IREF for each gate of the bench and for the replica and reference branches; the OTA
    tail once through its input pair and once more through the output stage, whose two mirrored legs
    each carry half of it. The SLEEP inverter draws no static current. The hand sum cannot see the
    tails' channel-length modulation at a larger VDS than the diode's, or the reference's mirror error."""
    bench = (ROOT / "benches" / "sleepbias.sp").read_text()
    gates = len(re.findall(r"^xbuf\d+ .* mcml_buf_1\s*$", bench, flags=re.M))
    assert gates, "benches/sleepbias.sp has no mcml_buf_1 gates"
    iref_ua = T.data["operating"]["iref"] * 1e6
    expected = 2 * iref_ua + (gates + 2) * iref_ua + 2 * figure(lone_run, "i_amp_tail_ua")

    # Channel-length modulation adds a few per cent to the tails; a missing or doubled group is far more.
    measured = figure(typical_run, "i_active_ua")
    assert agrees(measured, expected, 0.05), (measured, expected)


# WAKE-UP AGAINST A FINE-STEP RUN
# The same circuit from a settled sleep: op takes the sources' DC values (active) for the 1 % levels,
# and the transient starts from their PWL values (asleep) and wakes at tfall with a 0.1 ns step limit.
WAKE_SOURCES = {
    "vsleep SLEEP": "dc 0 pwl(0 {vdd} {tfall} {vdd} {tfall + tedge} 0)",
    "ven IREF_EN": "dc {vdd} pwl(0 0 {tfall} 0 {tfall + tedge} {vdd})",
    "vcore REF_ON": "dc 1 pwl(0 0 {tfall + tref} 0 {tfall + tref + tedge} 1)",
}
WAKE_CONTROL = """.param tfall=10n tfine=0.1n tstop=410n
.csparam tfall={tfall}
.csparam tfine={tfine}
.csparam tstop={tstop}
.control
set num_threads=1
op
echo "vrfn_v = $&v(VRFN)"
echo "vrfp_v = $&v(VRFP)"
echo "tfall_s = $&tfall"
echo "tfine_s = $&tfine"
tran $&tfine $&tstop 0 $&tfine
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(VRFN) v(VRFP)
.endc
.end
"""


def wake_body():
    return with_sources(bench_body("sleepbias.sp").split(".control")[0], WAKE_SOURCES) + WAKE_CONTROL


@pytest.fixture(scope="module")
def fine_wake(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake")
    found = simulate(wake_body(), folder, cells)
    wave = spice.read_wave(folder / "wake.txt", WAVE_COLUMNS)
    step = max(later - earlier for earlier, later in zip(wave["time"], wave["time"][1:]))
    assert step <= figure(found, "tfine_s") * (1 + 1e-6), f"the fine run took a {step} s step"
    levels = {line: figure(found, f"{line.lower()}_v") for line in WAKE_FIGURES}
    return wake_times(wave, levels, figure(found, "tfall_s"))


@pytest.mark.parametrize("name", WAKE_FIGURES.values())
def test_wake_matches_fine_step_run(typical_run, fine_wake, name):
    """The fine-step run starts from the settled DC sleep state and stops 400 ns after the edge, so it
    cannot see what the bench's 20 us sleep leaves behind, or a line that leaves its band again later."""
    params = wake_params()
    assert "tmax" in params, "signoff/mcml.toml sets no step limit for the wake-up rows"
    measured, expected = figure(typical_run, name), fine_wake[name]
    assert wake_agrees(measured, expected, seconds(params["tmax"]) * 1e9), (name, measured, expected)


# WAKE-UP AT THE FAST CORNER
# The pass PMOS with its body at VDD woke the tail line in microseconds at -40 C against tens of ns at typ.
# With its body on VRFN the fast corner must stay within a few times the typical wake-up.
FAST = ("ff", -40, T.data["operating"]["vdd_fast"])
WAKE_RATIO = 3.0


def wake(folder, cells, corner):
    return figure(simulate(bench_body("sleepbias.sp", tlong="20u"), folder, cells, corner), "wake_ns")


@pytest.fixture(scope="module")
def typical_wake(cells, tmp_path_factory):
    return wake(tmp_path_factory.mktemp("typical_wake"), cells, TYPICAL)


def test_fast_wake_stays_near_typical(tmp_path, cells, typical_wake):
    fast = wake(tmp_path, cells, FAST)
    assert 0 < fast <= WAKE_RATIO * typical_wake, (fast, typical_wake)


def test_fast_wake_guard_catches_body_at_vdd(tmp_path, cells, typical_wake):
    broken = apply_fault(FAULTS / "pass_body_at_vdd.patch", tmp_path / "broken", cells)
    moved = changed_lines(cells, broken)
    assert len(moved) == 1 and moved[0].split()[:5] == ["XMPASS", "VRFN", "SLEEP", "IREF", "VDD"], moved
    simulate(bench_body("sleepbias.sp", tlong="20u"), tmp_path / "fast", broken, FAST)
    bound = WAKE_RATIO * typical_wake
    assert wake_past((tmp_path / "fast" / "run.log").read_text(), bound), f"VRFN woke within {bound} ns"

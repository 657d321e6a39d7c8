import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mcml import spice, template

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches" / "dfr"
T = template.load()
OPERATING = T.data["operating"]
WINDOW = OPERATING["window_low"] - OPERATING["window_high"]
VDD = OPERATING["vdd_slow"]


# HELPERS
def run_script(name, *args, env=None):
    return subprocess.run([sys.executable, str(BENCHES / name), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return spice.parse_figures(result.stdout)


def failure(result, prefix):
    """The one line that a failed run printed."""
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0, result.stdout
    assert result.stdout == ""
    assert len(lines) == 1 and lines[0].startswith(f"{prefix}: "), result.stderr
    return lines[0]


# SYNTHETIC RESET RUN
# The deck's schedule with D = 1: CLK rises at 2 ns and every 4 ns after, RESET_B is released at 13, 23 and
# 33 ns and asserted at 19 and 29 ns. Latch nodes are given as differentials, each a list of (ns, level)
# steps that ramp over EDGE_NS from the step's time.
STEP_NS = 0.02
EDGE_NS = 0.04
SWING = 0.3                             # differential of a settled latch node
COMMON = VDD - 0.2
HEADER = ["time", "v(VDD)", "v(CLK)", "v(CLK_N)", "v(D)", "v(D_N)", "v(RB_SHARP)", "v(QA)", "v(QA_N)",
          "v(xsharp.M)", "v(xsharp.M_N)", "v(RB_SLOW)", "v(QB)", "v(QB_N)", "v(xslow.M)", "v(xslow.M_N)"]
SAMPLE_HIGH = 36.0                      # the last points before the clock ramps to its crossings at 36.02 and 32.02 ns
SAMPLE_LOW = 32.0


def flop(delay, reset_edge):
    """A correct flip-flop whose nodes follow each event after delay ns."""
    return {
        "reset": [(13, VDD), (19, 0), (23, VDD), (29, 0), (33, VDD)],
        "reset_first": 0.0,
        "reset_edge": reset_edge,
        "q": [(14 + delay, SWING), (19 + delay, -SWING), (26 + delay, SWING), (29 + delay, -SWING),
              (34 + delay, SWING)],
        "m": [(13 + delay, SWING), (19 + delay, -SWING), (24 + delay, SWING), (29 + delay, -SWING),
              (33 + delay, SWING)],
        "patches": {"q": [], "m": []},  # (start ns, end ns, level) in place of the steps
    }


def reset_run():
    return {"end": 37.5, "rises": [2 + 4 * k for k in range(9)],
            "sharp": flop(0.1, EDGE_NS), "slow": flop(0.25, 0.2)}


def level(first, steps, edge, when):
    """A waveform that starts at first and ramps to each (ns, level) step over edge ns."""
    value = first
    for start, target in steps:
        if when >= start + edge:
            value = target
        elif when > start:
            value += (target - value) * (when - start) / edge
            break
        else:
            break
    return value


def node(part, name, when):
    for start, end, value in part["patches"][name]:
        if start <= when <= end:
            return value
    return level(-SWING, part[name], EDGE_NS, when)


def write_wave(folder, run, header=HEADER):
    # A clock_ramp in ns starts each clock edge that much earlier and spreads it over ramp + EDGE_NS.
    ramp = run.get("clock_ramp", 0.0)
    clock_steps = sorted([(rise - ramp, SWING) for rise in run["rises"]]
                         + [(rise + 2 - ramp, -SWING) for rise in run["rises"]])
    rows = [" ".join(header)]
    for k in range(round(run["end"] / STEP_NS) + 1):
        when = k * STEP_NS
        clock = level(-SWING, clock_steps, EDGE_NS + 2 * ramp, when)
        values = [when * 1e-9, VDD, COMMON + clock / 2, COMMON - clock / 2, COMMON + SWING / 2, COMMON - SWING / 2]
        for flip_flop in ("sharp", "slow"):
            part = run[flip_flop]
            q, m = node(part, "q", when), node(part, "m", when)
            values += [level(part["reset_first"], part["reset"], part["reset_edge"], when),
                       COMMON + q / 2, COMMON - q / 2, COMMON + m / 2, COMMON - m / 2]
        columns = dict(zip(HEADER, values))
        rows.append(" ".join(f"{columns[name]:.10e}" for name in header))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wave.txt").write_text("\n".join(rows) + "\n")
    return folder


def reset_figures(folder, run):
    return figures(run_script("dfr_reset.py", write_wave(folder, run)))


def reset_failure(folder, run):
    return failure(run_script("dfr_reset.py", write_wave(folder, run)), "dfr_reset")


# AGAINST THE MODEL
def test_correct_flop_has_no_mismatch(tmp_path):
    found = reset_figures(tmp_path, reset_run())
    assert found["checks"] == 38
    assert found["mismatches"] == found["mismatches_sharp"] == found["mismatches_slow"] == 0
    assert found["hold_min_v"] == pytest.approx(SWING, abs=1e-6)
    assert found["reset_rises"] == 0


@pytest.mark.parametrize("wrong", ["sharp", "slow"])
def test_q_wrong_at_one_sample_is_one_mismatch(tmp_path, wrong):
    run = reset_run()
    run[wrong]["patches"]["q"].append((SAMPLE_HIGH - 0.1, SAMPLE_HIGH + 0.02, -SWING))
    found = reset_figures(tmp_path, run)
    assert found["mismatches"] == found[f"mismatches_{wrong}"] == 1
    assert found[f"mismatches_{'slow' if wrong == 'sharp' else 'sharp'}"] == 0


def test_wrong_sign_counts_only_samples_on_the_wrong_side(tmp_path):
    run = reset_run()
    run["sharp"]["patches"]["q"].append((SAMPLE_HIGH - 0.1, SAMPLE_HIGH + 0.02, -SWING))
    run["slow"]["patches"]["q"].append((SAMPLE_HIGH - 0.1, SAMPLE_HIGH + 0.02, 0.1))
    found = reset_figures(tmp_path, run)
    assert found["mismatches"] == 2
    assert found["wrong_sign"] == 1


@pytest.mark.parametrize("ramp, wrong", [(0.4, 0), (0.0, 1)])
def test_sample_sits_before_a_slow_clock_ramp(tmp_path, ramp, wrong):
    # Q leaves its level only while the clock ramps towards the crossing at 36.02 ns. The sample must sit
    # before the ramp, so a wrong Q during a 0.4 ns ramp is not seen, while on a sharp clock it is.
    run = reset_run()
    run["clock_ramp"] = ramp
    run["sharp"]["patches"]["q"].append((36.0 - ramp / 2, 36.02, -SWING))
    found = reset_figures(tmp_path, run)
    assert found["mismatches_sharp"] == wrong


@pytest.mark.parametrize("sample, sign", [(SAMPLE_HIGH, 1), (SAMPLE_LOW, -1)])
@pytest.mark.parametrize("offset, wrong", [(-0.005, 1), (0.005, 0)])
def test_sample_short_of_the_window_is_a_mismatch(tmp_path, sample, sign, offset, wrong):
    run = reset_run()
    run["sharp"]["patches"]["q"].append((sample - 0.1, sample + 0.02, sign * (WINDOW + offset)))
    found = reset_figures(tmp_path, run)
    assert found["mismatches_sharp"] == wrong
    assert found["reset_rises"] == 0


# HOLD AT RELEASE
@pytest.mark.parametrize("sharp, slow", [(0.15, 0.17), (0.17, 0.15)])
def test_hold_is_the_least_of_both_flops(tmp_path, sharp, slow):
    run = reset_run()
    run["sharp"]["patches"]["m"].append((15.0, 15.2, sharp))
    run["slow"]["patches"]["m"].append((26.5, 26.8, slow))
    found = reset_figures(tmp_path, run)
    assert found["hold_min_sharp_v"] == pytest.approx(sharp, abs=1e-6)
    assert found["hold_min_slow_v"] == pytest.approx(slow, abs=1e-6)
    assert found["hold_min_v"] == pytest.approx(min(sharp, slow), abs=1e-6)


@pytest.mark.parametrize("first, third", [(0.15, 0.17), (0.17, 0.15)])
def test_hold_is_the_least_over_the_releases(tmp_path, first, third):
    run = reset_run()
    run["sharp"]["patches"]["m"] += [(15.0, 15.2, first), (35.0, 35.2, third)]
    assert reset_figures(tmp_path, run)["hold_min_sharp_v"] == pytest.approx(min(first, third), abs=1e-6)


# The sharp flip-flop is released at 13.02 ns, and Q holds (CLK low) on both ends of the period.
@pytest.mark.parametrize("start, end, value, counted", [(12.85, 12.98, -0.12, False), (13.05, 13.2, -0.12, True),
                                                        (16.85, 17.0, 0.12, True), (17.05, 17.2, 0.12, False)])
def test_hold_window_is_one_period_from_the_release(tmp_path, start, end, value, counted):
    run = reset_run()
    run["sharp"]["patches"]["q"].append((start, end, value))
    found = reset_figures(tmp_path, run)
    assert found["hold_min_sharp_v"] == pytest.approx(0.12 if counted else SWING, abs=1e-6)
    assert found["reset_rises"] == 0


# CLK is high from 14 to 16 ns and low from 16 to 18 ns, inside the period after the release at 13 ns.
@pytest.mark.parametrize("name, start, counted", [("m", 15.0, True), ("q", 15.0, False),
                                                  ("q", 16.5, True), ("m", 16.5, False)])
def test_hold_follows_the_clock_phase(tmp_path, name, start, counted):
    run = reset_run()
    run["sharp"]["patches"][name].append((start, start + 0.2, 0.12))
    found = reset_figures(tmp_path, run)
    assert found["hold_min_sharp_v"] == pytest.approx(0.12 if counted else SWING, abs=1e-6)
    assert found["mismatches"] == 0


# A run cut short after the last release used to give a hold figure over part of the period.
@pytest.mark.parametrize("end, flip_flop", [(37.0, "sharp"), (37.08, "slow")])
def test_hold_needs_a_whole_period_after_each_release(tmp_path, end, flip_flop):
    run = reset_run()
    run["end"] = end
    assert f"{flip_flop}: the run ends less than a clock period after the release" in reset_failure(tmp_path, run)


def test_hold_with_a_whole_period_after_the_last_release(tmp_path):
    run = reset_run()
    run["end"] = 37.12
    assert reset_figures(tmp_path, run)["hold_min_v"] == pytest.approx(SWING, abs=1e-6)


# RESET HELD
@pytest.mark.parametrize("flip_flop", ["sharp", "slow"])
@pytest.mark.parametrize("peak, rises", [(0.01, 1), (-0.01, 0)])
def test_rise_past_mid_swing_while_reset(tmp_path, flip_flop, peak, rises):
    run = reset_run()
    run[flip_flop]["patches"]["q"].append((31.0, 31.2, peak))
    found = reset_figures(tmp_path, run)
    assert found[f"reset_rises_{flip_flop}"] == found["reset_rises"] == rises


def test_q_that_never_falls_counts_as_a_rise(tmp_path):
    run = reset_run()
    run["sharp"]["patches"]["q"].append((29.0, 33.5, SWING))
    found = reset_figures(tmp_path, run)
    assert found["reset_rises_sharp"] == found["reset_rises"] == 1


# The interval from the last assertion to the end of the run used to go unchecked.
@pytest.mark.parametrize("peak, rises", [(SWING, 1), (-SWING, 0)])
def test_rise_after_the_last_assertion(tmp_path, peak, rises):
    run = reset_run()
    run["end"] = 39.5
    run["rises"].append(38)
    run["sharp"]["reset"].append((37.5, 0))
    run["sharp"]["q"].append((37.6, -SWING))
    run["sharp"]["patches"]["q"].append((38.6, 39.5, peak))
    assert reset_figures(tmp_path, run)["reset_rises_sharp"] == rises


# SCHEDULE
@pytest.mark.parametrize("flip_flop", ["sharp", "slow"])
@pytest.mark.parametrize("releases", [2, 4])
def test_three_releases_are_needed(tmp_path, flip_flop, releases):
    run = reset_run()
    steps = run[flip_flop]["reset"]
    run[flip_flop]["reset"] = steps[:-1] if releases == 2 else steps + [(35.0, 0), (36.0, VDD)]
    assert f"{flip_flop}: RESET_B rises {releases} times, not 3" in reset_failure(tmp_path, run)


def test_reset_must_start_low(tmp_path):
    run = reset_run()
    run["slow"]["reset_first"] = VDD
    run["slow"]["reset"].insert(0, (1.0, 0))
    assert "slow: RESET_B does not start low" in reset_failure(tmp_path, run)


def test_one_clock_rise_fails(tmp_path):
    run = reset_run()
    run["rises"] = [2]
    assert "fewer than two clock rises" in reset_failure(tmp_path, run)


# UNREADABLE RUNS
def test_missing_wave_fails(tmp_path):
    assert "wave.txt is missing" in failure(run_script("dfr_reset.py", tmp_path), "dfr_reset")


@pytest.mark.parametrize("column", ["v(RB_SHARP)", "v(xslow.M_N)", "v(CLK_N)"])
def test_missing_column_fails(tmp_path, column):
    header = [name for name in HEADER if name != column]
    run_folder = write_wave(tmp_path, reset_run(), header)
    line = failure(run_script("dfr_reset.py", run_folder), "dfr_reset")
    assert f"has no {column.lower()} column" in line


@pytest.mark.parametrize("garble", [lambda row: row.replace(row.split()[7], "nan"),
                                    lambda row: row.rsplit(" ", 1)[0],
                                    lambda row: row.replace(row.split()[2], "1.0.2")],
                         ids=["nan", "short", "text"])
def test_garbled_row_fails(tmp_path, garble):
    wave = write_wave(tmp_path, reset_run()) / "wave.txt"
    rows = wave.read_text().splitlines()
    rows[500] = garble(rows[500])
    wave.write_text("\n".join(rows) + "\n")
    assert "wave.txt:501:" in failure(run_script("dfr_reset.py", tmp_path), "dfr_reset")


# MODEL
def test_missing_model_fails(tmp_path):
    run_folder = write_wave(tmp_path / "run", reset_run())
    line = failure(run_script("dfr_reset.py", run_folder, "--model", tmp_path / "none.v"), "dfr_reset")
    assert "none.v is missing" in line


# The refusal used to come through over as many lines as iverilog printed.
@pytest.mark.parametrize("text", ["module mcml_dfr_1 (D);\n  input D\n  wire x = ;\nendmodule\n",
                                  "module other_cell (D);\n  input D;\nendmodule\n"], ids=["syntax", "no_module"])
def test_refused_model_fails_on_one_line(tmp_path, text):
    run_folder = write_wave(tmp_path / "run", reset_run())
    (tmp_path / "bad.v").write_text(text)
    line = failure(run_script("dfr_reset.py", run_folder, "--model", tmp_path / "bad.v"), "dfr_reset")
    assert "iverilog refused the model" in line


def test_missing_iverilog_fails(tmp_path):
    run_folder = write_wave(tmp_path / "run", reset_run())
    (tmp_path / "bin").mkdir()
    env = dict(os.environ, PATH=str(tmp_path / "bin"))
    line = failure(run_script("dfr_reset.py", run_folder, env=env), "dfr_reset")
    assert "iverilog and vvp are needed" in line


# SYNTHETIC MARGIN RUN
# Node voltages of one state, with D, M and Q at the state's data level, and a VDSAT for each replica
# that gives the wanted margin (0.3 V unless set).
STATES = ["c1d1", "c1d0", "c0d1", "c0d0"]
HIGH, LOW = VDD - 0.03, VDD - 0.24
DRAINS = {"tm": 0.35, "ts": 0.36}       # tail drains
REPLICAS = {"tm": ("tm", None), "ts": ("ts", None),
            "sm": ("m_n", "sm"), "smn": ("m", "sm"), "hm": ("m_n", "hm"), "hmn": ("m", "hm"),
            "ss": ("q_n", "ss"), "ssn": ("q", "ss"), "hs": ("q_n", "hs"), "hsn": ("q", "hs")}


def margin_state(tag, nodes=None, margins=None):
    data = tag.endswith("1")
    voltages = {**DRAINS, "cm": 0.45, "cs": 0.47, "sm": 0.55, "hm": 0.56, "ss": 0.57, "hs": 0.58}
    for name in ("d", "m", "q"):
        voltages[name], voltages[f"{name}_n"] = (HIGH, LOW) if data else (LOW, HIGH)
    voltages.update(nodes or {})
    wanted = dict.fromkeys(REPLICAS, 0.3)
    wanted.update(margins or {})
    lines = [f"{tag}_v_{name} = {value:.6g}" for name, value in voltages.items()]
    for device, (drain, source) in REPLICAS.items():
        drop = voltages[drain] - (voltages[source] if source else 0)
        lines.append(f"{tag}_vdss_{device} = {drop - wanted[device]:.6g}")
    return lines


def margin_log(folder, nodes=None, margins=None, without=None):
    """A run.log with every state, nodes and margins keyed by state, and without the figure named."""
    lines = ["Note: No compatibility mode selected!", ""]
    for tag in STATES:
        lines += margin_state(tag, (nodes or {}).get(tag), (margins or {}).get(tag))
    lines = [line for line in lines if not line.startswith(f"{without} =")]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def margin_figures(folder):
    return figures(run_script("dfr_margin.py", folder))


# MARGINS
def test_margins_of_the_signoff_run(tmp_path):
    tmp_path.joinpath("run.log").write_text((CASES / "margin_run.txt").read_text())
    found = margin_figures(tmp_path)
    assert found["tail_margin_v"] == pytest.approx(0.342249 - 0.238026, abs=1e-6)                 # c0, TM
    assert found["upper_margin_v"] == pytest.approx(0.788615 - 0.512009 - 0.171049, abs=1e-6)    # c0d1, HS
    assert found["feed_drop_v"] == pytest.approx(0.433404 - 0.342249, abs=1e-6)


def test_synthetic_margins(tmp_path):
    found = margin_figures(margin_log(tmp_path))
    assert found["tail_margin_v"] == pytest.approx(0.3, abs=1e-6)
    assert found["upper_margin_v"] == pytest.approx(0.3, abs=1e-6)
    assert found["feed_drop_v"] == pytest.approx(0.45 - 0.35, abs=1e-6)


# The least tail margin's own latch and state give the drop, from C at 0.61 V.
@pytest.mark.parametrize("least, other", [(("c1d1", "m"), ("c0d0", "s")), (("c0d0", "s"), ("c1d1", "m")),
                                          (("c1d0", "m"), ("c1d0", "s")), (("c1d0", "s"), ("c1d0", "m"))])
def test_tail_margin_is_the_least_and_gives_the_drop(tmp_path, least, other):
    margins = {least[0]: {f"t{least[1]}": 0.08}}
    margins.setdefault(other[0], {})[f"t{other[1]}"] = 0.09
    nodes = {least[0]: {f"c{least[1]}": 0.61}}
    found = margin_figures(margin_log(tmp_path, nodes, margins))
    assert found["tail_margin_v"] == pytest.approx(0.08, abs=1e-6)
    assert found["feed_drop_v"] == pytest.approx(0.61 - DRAINS[f"t{least[1]}"], abs=1e-6)


@pytest.mark.parametrize("first, second", [(("c1d1", "hm"), ("c0d1", "hs")), (("c0d1", "hs"), ("c1d1", "hm")),
                                           (("c1d0", "hmn"), ("c1d0", "ssn")), (("c1d0", "ssn"), ("c1d0", "hmn"))])
def test_upper_margin_is_the_least(tmp_path, first, second):
    margins = {first[0]: {first[1]: 0.07}}
    margins.setdefault(second[0], {})[second[1]] = 0.08
    assert margin_figures(margin_log(tmp_path, margins=margins))["upper_margin_v"] == pytest.approx(0.07, abs=1e-6)


# In c1d1 the master holds with HM (gate M) and HMN (gate M_N), and only the one with the higher gate counts.
@pytest.mark.parametrize("m, m_n, conducting, other", [(HIGH, LOW, "hm", "hmn"), (LOW, HIGH, "hmn", "hm")])
@pytest.mark.parametrize("conducting_margin, other_margin", [(0.06, 0.09), (0.09, 0.06)])
def test_conducting_device_has_the_higher_gate(tmp_path, m, m_n, conducting, other, conducting_margin, other_margin):
    nodes = {"c1d1": {"m": m, "m_n": m_n}}
    margins = {"c1d1": {conducting: conducting_margin, other: other_margin}}
    found = margin_figures(margin_log(tmp_path, nodes, margins))
    assert found["upper_margin_v"] == pytest.approx(conducting_margin, abs=1e-6)


# The master holds and the slave samples while CLK = 1, and the reverse while CLK = 0.
@pytest.mark.parametrize("tag, device, counted", [("c1d1", "hm", True), ("c1d1", "sm", False),
                                                  ("c1d1", "ss", True), ("c1d1", "hs", False),
                                                  ("c0d1", "sm", True), ("c0d1", "hm", False),
                                                  ("c0d1", "hs", True), ("c0d1", "ss", False),
                                                  ("c0d0", "smn", True), ("c0d0", "hsn", True),
                                                  ("c0d0", "hmn", False), ("c0d0", "ssn", False)])
def test_active_pair_follows_the_clock(tmp_path, tag, device, counted):
    found = margin_figures(margin_log(tmp_path, margins={tag: {device: 0.04}}))
    assert found["upper_margin_v"] == pytest.approx(0.04 if counted else 0.3, abs=1e-6)


# A figure that the margins did not use, such as one of a device that does not conduct, used to be
# allowed to go missing.
@pytest.mark.parametrize("name", ["c1d1_v_tm", "c0d0_vdss_hsn", "c1d1_v_cs", "c0d1_vdss_hm", "c1d0_v_d_n"])
def test_missing_figure_fails(tmp_path, name):
    line = failure(run_script("dfr_margin.py", margin_log(tmp_path, without=name)), "dfr_margin")
    assert name in line


@pytest.mark.parametrize("line", ["c1d1_v_tm = nan", "c0d0_vdss_ts = 0.2.1", "c1d0_v_q = inf"])
def test_garbled_figure_fails(tmp_path, line):
    log = margin_log(tmp_path) / "run.log"
    name = line.split()[0]
    log.write_text(re.sub(rf"^{name} = .*$", line, log.read_text(), flags=re.M))
    assert repr(line) in failure(run_script("dfr_margin.py", tmp_path), "dfr_margin")


def test_missing_log_fails(tmp_path):
    assert "run.log is missing" in failure(run_script("dfr_margin.py", tmp_path), "dfr_margin")


# REPLICA SIZES
def replica_errors(deck, t):
    """Differences between the replica sizes on the margin deck's .param line and the template's devices."""
    params = dict(re.findall(r"(\w+)=(\S+)", next(line for line in deck.splitlines()
                                                  if line.startswith(".param") and "tail_w" in line)))
    errors = []
    for prefix, role in (("tail", "tail"), ("upper", "pair_upper")):
        device = t.device(role)
        for name, value in ((f"{prefix}_w", f"{device.w:g}u"), (f"{prefix}_l", f"{device.l:g}u"),
                            (f"{prefix}_ng", f"{device.ng}")):
            if params.get(name) != value:
                errors.append(f"{name}={params.get(name)} against {value}")
    return errors


def test_replicas_are_the_template_devices():
    assert replica_errors((BENCHES / "dfr_margin.sp").read_text(), T) == []


def test_replica_check_sees_a_changed_deck():
    deck = (BENCHES / "dfr_margin.sp").read_text().replace(" upper_l=0.13u ", " upper_l=0.15u ")
    assert [error.split("=")[0] for error in replica_errors(deck, T)] == ["upper_l"]


@pytest.mark.parametrize("role, field, value, name", [("tail", "w", 2.5, "tail_w"), ("tail", "l", 0.6, "tail_l"),
                                                      ("tail", "ng", 3, "tail_ng"),
                                                      ("pair_upper", "w", 2.0, "upper_w"),
                                                      ("pair_upper", "l", 0.15, "upper_l"),
                                                      ("pair_upper", "ng", 2, "upper_ng")])
def test_replica_check_sees_a_changed_template(role, field, value, name):
    devices = dict(T.devices)
    devices[role] = dataclasses.replace(devices[role], **{field: value})
    changed = dataclasses.replace(T, devices=devices)
    errors = replica_errors((BENCHES / "dfr_margin.sp").read_text(), changed)
    assert [error.split("=")[0] for error in errors] == [name]


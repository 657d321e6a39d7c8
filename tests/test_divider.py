import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study" / "divider"
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import divider  # noqa: E402
import stage  # noqa: E402
from run import SpiceError  # noqa: E402

PERIOD = 1e-9
VDD = 1.2


# SYNTHETIC WAVEFORMS
def toggle_times(drop=None, extra=None):
    """A toggle a quarter period after every rising clock edge, one of them left out or one more added."""
    first = divider.clock_edges(PERIOD)[0] - divider.SETTLE * PERIOD
    times = [first + k * PERIOD + PERIOD / 4 for k in range(divider.SETTLE + divider.PERIODS + 1)]
    if drop is not None:
        times.remove(times[divider.SETTLE + drop - 1])
    if extra is not None:
        times.append(first + (divider.SETTLE + extra - 1) * PERIOD + 0.6 * PERIOD)
    return sorted(times)


def state(time, toggles):
    """+1 or -1, with a linear ramp of a twentieth of a period at each toggle."""
    ramp = PERIOD / 20
    value = numpy.ones_like(time)
    for k, moment in enumerate(toggles):
        value += 2 * (-1) ** (k + 1) * numpy.clip((time - moment) / ramp, 0, 1)
    return value


def differential(swing_q=0.30, swing_q_n=0.30, **changes):
    time = numpy.linspace(0, divider.clock_edges(PERIOD)[-1] + PERIOD / 8, 20001)
    x = state(time, toggle_times(**changes))
    return time, [VDD - swing_q / 2 * (1 - x), VDD - swing_q_n / 2 * (1 + x)]


def judge(time, outputs, swing=divider.MIN_SWING, level=None):
    return divider.judge(time, outputs, divider.clock_edges(PERIOD), swing, level)


# JUDGE
def test_clean_division_passes():
    assert judge(*differential()) is None


@pytest.mark.parametrize("swings, reason", [((divider.MIN_SWING + 0.001,) * 2, None),
                                            ((divider.MIN_SWING - 0.001, 0.30), "output 1 swings 0.2090 V"),
                                            ((0.30, divider.MIN_SWING - 0.001), "output 2 swings 0.2090 V")])
def test_swing_just_past_the_limit(swings, reason):
    assert judge(*differential(*swings)) == reason


def test_missing_toggle_fails():
    assert judge(*differential(drop=4)) == "0 toggles in clock period 4"


def test_extra_toggle_fails():
    assert judge(*differential(extra=6)) == "2 toggles in clock period 6"


@pytest.mark.parametrize("share, reason", [(divider.KIT_SWING + 0.001, None),
                                           (divider.KIT_SWING - 0.001, "output 1 swings 0.9588 V")])
def test_single_ended_swing_just_past_the_limit(share, reason):
    time = numpy.linspace(0, divider.clock_edges(PERIOD)[-1] + PERIOD / 8, 20001)
    q = VDD / 2 + share * VDD / 2 * state(time, toggle_times())
    assert judge(time, [q], divider.KIT_SWING * VDD, VDD / 2) == reason


def test_short_waveform_is_undecided():
    time, outputs = differential()
    keep = time < divider.clock_edges(PERIOD)[-1] - PERIOD / 2
    with pytest.raises(SpiceError, match="the waveform covers"):
        judge(time[keep], [output[keep] for output in outputs])


# WAVEFORM FILES
@pytest.mark.parametrize("case, message", [("garbled.txt", ":4: '2.00000000e-13  1.1999.6470e+00"),
                                           ("short_row.txt", ":3: "),
                                           ("wrong_vectors.txt", "has no v(s) column"),
                                           ("backwards.txt", "has no rising time column"),
                                           ("repeated_time.txt", "has no rising time column"),
                                           ("absent.txt", "is missing")])
def test_bad_waveform_file_fails(case, message):
    with pytest.raises(SpiceError) as error:
        divider.read_wave(CASES / case, ["S", "S_N"])
    assert case in str(error.value) and message in str(error.value) and "\n" not in str(error.value)


# BISECTION
def counted(threshold):
    rates = []

    def passes(ghz):
        rates.append(ghz)
        return ghz <= threshold
    return passes, rates


def test_bisection_finds_an_inside_threshold():
    passes, rates = counted(1.3)
    found = divider.bisect(passes)
    assert 1.3 / 1.05 < found <= 1.3 and len(rates) == 2 + divider.STEPS


def test_threshold_at_the_lower_bound():
    assert divider.bisect(counted(divider.LOW_GHZ)[0]) == divider.LOW_GHZ


def test_threshold_just_under_the_upper_bound():
    assert divider.bisect(counted(divider.HIGH_GHZ * 0.999)[0]) > divider.HIGH_GHZ / 1.05


@pytest.mark.parametrize("threshold, bound", [(divider.LOW_GHZ * 0.999, divider.LOW_GHZ),
                                              (divider.HIGH_GHZ, divider.HIGH_GHZ)])
def test_undecided_at_a_bound(threshold, bound):
    with pytest.raises(divider.OutOfRange, match="undecided") as error:
        divider.bisect(counted(threshold)[0])
    assert error.value.bound == bound


def test_failed_run_stops_the_bisection():
    def passes(ghz):
        if divider.LOW_GHZ < ghz < divider.HIGH_GHZ:
            raise SpiceError("ngspice failed")
        return ghz == divider.LOW_GHZ
    with pytest.raises(SpiceError, match="ngspice failed"):
        divider.bisect(passes)


# KIT FLIP-FLOP
def test_kit_port_order():
    assert divider.kit_ports() == divider.KIT_PORTS


def test_swapped_kit_ports_fail(monkeypatch):
    monkeypatch.setattr(divider, "kit_cells", lambda: CASES / "swapped_ports.spice")
    with pytest.raises(SpiceError, match="swapped_ports.spice has ports Q Q_N D CLK"):
        divider.kit_deck("tt", PERIOD)


# REAL RUN
def test_dlat_divider_at_an_easy_rate(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    passes = divider.mcml_passes(stage.trial({"pair_upper": 4.0, "pair_lower": 2.0}), "tt", tmp_path)
    assert passes(0.5)
    assert (tmp_path / "0.5000GHz" / "judge.txt").read_text() == "pass\n"

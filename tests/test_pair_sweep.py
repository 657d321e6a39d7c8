import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study" / "pair_sweep"
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import pair_sweep  # noqa: E402
from mcml import template  # noqa: E402
from pair_sweep import Candidate  # noqa: E402
from run import SpiceError  # noqa: E402

AND = Candidate("and2", 4.0, 2.0)
BUFFER = Candidate("buf", 1.0)
GOOD = {"voh": 0.010, "vol": 0.280, "swing": 0.270, "share": 0.95, "upper_margin": 0.100, "tail_margin": 0.100}


def table(pool, changes=None):
    """Figures that meet every bar at every condition; changes maps (condition, quantity) to a value."""
    result = {condition: {candidate.name: dict(GOOD) for candidate in pool} for condition in pair_sweep.conditions()}
    for (condition, quantity), value in (changes or {}).items():
        for figures in result[condition].values():
            figures[quantity] = value
    return result


def verdict(figures, pool=(AND,)):
    return pair_sweep.judge(figures, list(pool))[pool[0]]


def text(found):
    return [str(miss) for miss in found]


def edit(condition, quantity, value, pool=(AND,)):
    figures = table(pool)
    figures[condition][pool[0].name][quantity] = value
    return verdict(figures, pool)


# BARS
# A figure passes a bar only by more than the solver's tolerance, RELTOL * VDD of the corner: 1.2 mV at tt
# and 1.08 mV at ss. Each case sits 0.1 mV past or inside an edge of that band.
def band(corner):
    return pair_sweep.stage.tolerance(corner)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("res", ["typ", "bcs", "wcs"])
def test_voh_just_past_the_window_fails(corner, res):
    assert text(edit((corner, res, "rppd"), "voh", 0.0301)["window"]) == [f"{corner}/{res}/rppd VOH 30.1 mV"]
    assert not pair_sweep.passes(edit((corner, res, "rppd"), "voh", 0.0301))
    assert pair_sweep.passes(edit((corner, res, "rppd"), "voh", 0.0300 - band(corner) - 0.0001))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_voh_inside_the_tolerance_is_undecided(corner):
    found = edit((corner, "typ", "rppd"), "voh", 0.0300 - band(corner) + 0.0001)["window"]
    assert len(found) == 1 and str(found[0]).endswith("(within the solver's tolerance)")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_vol_just_past_the_window_fails(corner):
    assert text(edit((corner, "wcs", "rppd"), "vol", 0.2399)["window"]) == [f"{corner}/wcs/rppd VOL 239.9 mV"]
    assert pair_sweep.passes(edit((corner, "wcs", "rppd"), "vol", 0.2400 + band(corner) + 0.0001))
    undecided = edit((corner, "wcs", "rppd"), "vol", 0.2400 + band(corner) - 0.0001)
    assert not pair_sweep.passes(undecided) and "tolerance" in text(undecided["window"])[0]


def test_a_pass_by_15_uv_is_undecided():
    assert not pair_sweep.passes(edit(("ss", "wcs", "rppd"), "vol", 0.240015))


@pytest.mark.parametrize("quantity", ["upper_margin", "tail_margin"])
@pytest.mark.parametrize("res", ["typ", "bcs", "wcs"])
def test_margin_just_under_50_mv_at_ss_fails(quantity, res):
    assert edit(("ss", res, "rppd"), quantity, 0.0499)["margin"]
    assert not pair_sweep.passes(edit(("ss", res, "rppd"), quantity, 0.0499))
    assert not pair_sweep.passes(edit(("ss", res, "rppd"), quantity, 0.0500 + band("ss") - 0.0001))
    assert pair_sweep.passes(edit(("ss", res, "rppd"), quantity, 0.0500 + band("ss") + 0.0001))


def test_margin_at_tt_does_not_decide():
    assert pair_sweep.passes(edit(("tt", "typ", "rppd"), "tail_margin", 0.0499))


@pytest.mark.parametrize("condition, bar", [(("ss", "bcs", "current"), "window, current"),
                                            (("ff", "typ", "rppd"), "window ff"),
                                            (("ff", "wcs", "current"), "window ff")])
def test_current_reference_and_ff_are_reported_but_do_not_decide(condition, bar):
    result = edit(condition, "vol", 0.2399)
    assert result[bar] and pair_sweep.passes(result)


def test_buffer_pair_margin_decides():
    assert not pair_sweep.passes(edit(("ss", "typ", "rppd"), "upper_margin", 0.0499, (BUFFER,)))


# MISSING FIGURES
def test_missing_figure_fails():
    figures = table([AND])
    del figures[("ss", "bcs", "rppd")][AND.name]["vol"]
    assert text(verdict(figures)["window"]) == ["ss/bcs/rppd no VOL"]
    figures = table([AND], {(("ss", "typ", "rppd"), "upper_margin"): None})
    assert text(verdict(figures)["margin"]) == ["ss/typ/rppd no upper margin"]


def test_missing_condition_or_candidate_fails():
    figures = table([AND])
    del figures[("tt", "wcs", "rppd")]
    assert text(verdict(figures)["window"]) == ["tt/wcs/rppd not run"]
    assert pair_sweep.choose(pair_sweep.judge(figures, [AND])) is None
    figures = table([AND])
    del figures[("ss", "typ", "rppd")][AND.name]
    assert not pair_sweep.passes(verdict(figures))


def test_nan_figure_fails():
    assert not pair_sweep.passes(edit(("ss", "typ", "rppd"), "tail_margin", float("nan")))


# WORST OVER INPUT STATES
def raw_figures(candidate, values):
    raw = {}
    for state in candidate.states:
        for quantity in ("voh", "vol", "share", "tail_margin", "upper_margin"):
            raw[pair_sweep.figure_name(candidate, state, quantity)] = values.get((state, quantity), GOOD[quantity])
    return raw


@pytest.mark.parametrize("states", [("11", "00"), ("00", "11")])
def test_worst_state_is_kept_in_either_order(states):
    worse, better = states
    raw = raw_figures(AND, {(worse, "voh"): 0.025, (better, "voh"): 0.020, (worse, "tail_margin"): 0.060,
                            (better, "tail_margin"): 0.070, (worse, "vol"): 0.250, (better, "vol"): 0.260})
    summary = pair_sweep.summarize(raw, [AND])[AND.name]
    assert summary["voh"] == 0.025 and summary["vol"] == 0.250 and summary["tail_margin"] == 0.060
    assert summary["swing"] == pytest.approx(min(0.250 - 0.025, 0.260 - 0.020, GOOD["vol"] - GOOD["voh"]))


def test_upper_margin_only_where_the_upper_pair_conducts():
    raw = raw_figures(AND, {("10", "upper_margin"): 0.001, ("00", "upper_margin"): 0.002,
                            ("01", "upper_margin"): 0.070, ("11", "upper_margin"): 0.080})
    assert pair_sweep.summarize(raw, [AND])[AND.name]["upper_margin"] == 0.070


def test_missing_state_gives_no_figure():
    raw = raw_figures(AND, {})
    del raw[pair_sweep.figure_name(AND, "01", "voh")]
    summary = pair_sweep.summarize(raw, [AND])[AND.name]
    assert summary["voh"] is None and summary["swing"] is None and summary["vol"] == GOOD["vol"]


# CHOICE
NARROW = Candidate("and2", 1.5, 2.0)
TIED = Candidate("and2", 2.0, 1.5)
WIDE = Candidate("and2", 3.0, 1.0)


@pytest.mark.parametrize("pool", [[NARROW, TIED, WIDE], [WIDE, TIED, NARROW]])
def test_choice_takes_least_total_then_narrower_upper(pool):
    assert pair_sweep.choose(pair_sweep.judge(table(pool), pool)) == NARROW


@pytest.mark.parametrize("pool", [[Candidate("and2", 1.0, 3.0), WIDE], [WIDE, Candidate("and2", 1.0, 3.0)]])
def test_choice_takes_least_total_before_upper(pool):
    assert pair_sweep.choose(pair_sweep.judge(table(pool), pool)) == Candidate("and2", 1.0, 3.0)


def test_choice_skips_a_narrower_candidate_that_misses():
    pool = [NARROW, TIED, WIDE]
    figures = table(pool)
    figures[("ss", "bcs", "rppd")][NARROW.name]["vol"] = 0.2399
    verdicts = pair_sweep.judge(figures, pool)
    assert pair_sweep.choose(verdicts) == TIED
    assert pair_sweep.deciding_rows(verdicts, TIED) == [NARROW, TIED]


@pytest.mark.parametrize("pool", [[Candidate("buf", 0.75), Candidate("buf", 1.0)],
                                  [Candidate("buf", 1.0), Candidate("buf", 0.75)]])
def test_buffer_choice_in_either_order(pool):
    assert pair_sweep.choose(pair_sweep.judge(table(pool), pool)) == Candidate("buf", 0.75)


def test_deciding_rows_hold_the_next_narrower_total():
    ands, _ = pair_sweep.candidates()
    verdicts = {candidate: {bar.name: [] for bar in pair_sweep.BARS} for candidate in ands}
    for candidate in ands:
        if candidate.key < Candidate("and2", 2.0, 2.0).key:
            verdicts[candidate]["window"] = ["ss/bcs/rppd VOL 230.0 mV"]
    chosen = pair_sweep.choose(verdicts)
    assert chosen == Candidate("and2", 2.0, 2.0)
    rows = pair_sweep.deciding_rows(verdicts, chosen)
    assert [candidate.label for candidate in rows] == ["1/2.5", "1.5/2", "2/1.5", "2.5/1", "1/3", "1.5/2.5", "2/2"]


def test_narrowest_candidate_has_no_narrower_row():
    pool = [Candidate("and2", 1.0, 1.0), WIDE]
    verdicts = pair_sweep.judge(table(pool), pool)
    assert pair_sweep.deciding_rows(verdicts, pool[0]) == [pool[0]]


@pytest.mark.parametrize("values", [(0.2301, 0.2350), (0.2350, 0.2301)])
def test_worst_miss_of_each_figure_in_either_order(values):
    found = [pair_sweep.Miss(("ss", res, "rppd"), "VOL", value, pair_sweep.VOL_BAR - value)
             for res, value in zip(("typ", "wcs"), values)]
    worst = "typ" if values[0] < values[1] else "wcs"
    assert pair_sweep.worst_misses(found) == f"ss/{worst}/rppd VOL 230.1 mV (2 in all)"


def test_no_candidate_meets_the_bars():
    figures = table([AND], {(("tt", "typ", "rppd"), "voh"): 0.05})
    assert pair_sweep.choose(pair_sweep.judge(figures, [AND])) is None


# NGSPICE OUTPUT
def test_clean_output_reads():
    path = CASES / "clean.txt"
    raw = pair_sweep.read_output(path.read_text(), path, [AND, BUFFER])
    assert raw["and2_u40_l20_s01_upper_margin"] == 0.069892 and "and2_u40_l20_s10_upper_margin" not in raw


@pytest.mark.parametrize("case, line", [("garbled.txt", "and2_u40_l20_s01_vol = 0.3019.67"),
                                        ("truncated.txt", "no figure and2_u40_l20_s00_voh")])
def test_garbled_or_truncated_output_fails(case, line):
    path = CASES / case
    with pytest.raises(SpiceError) as error:
        pair_sweep.read_output(path.read_text(), path, [AND, BUFFER])
    assert line in str(error.value) and case in str(error.value) and "\n" not in str(error.value)


def test_deck_holds_every_candidate_once():
    ands, buffers = pair_sweep.candidates()
    deck = pair_sweep.deck(("tt", "typ", "rppd"), ands + buffers, template.load())
    assert len(ands) == 54 and len(buffers) == 5
    for candidate in ands + buffers:
        assert deck.count(f".subckt {candidate.name} ") == 1
        assert deck.count(f" VDD 0 {candidate.name}\n") == 2
    assert deck.count("\nxbias ") == 1 and deck.count("\nop\n") == 4
    assert ".subckt and2_u35_l25 " in deck and ".subckt buf_p075 " in deck


def test_candidate_sizes_reach_the_netlist():
    subckt = pair_sweep.candidate_subckt(Candidate("and2", 3.5, 2.5), template.load())
    assert "XMUA Y_N A S VSS sg13_lv_nmos w=3.5u l=0.13u ng=1" in subckt
    assert "XMLBN Y B_N TAIL VSS sg13_lv_nmos w=2.5u l=0.13u ng=1" in subckt
    subckt = pair_sweep.candidate_subckt(Candidate("buf", 0.75), template.load())
    assert "XMPAN X A_N TAIL VSS sg13_lv_nmos w=0.75u l=0.13u ng=1" in subckt


def test_chosen_sizes_reach_the_bias_cell_and_the_drivers():
    t = pair_sweep.chosen_template([Candidate("and2", 3.0, 2.5), Candidate("buf", 0.75)], template.load())
    assert (t.devices["pair_upper"].w, t.devices["pair_lower"].w, t.devices["pair"].w) == (3.0, 2.5, 0.75)
    assert "XMRPAIR RLOW SLEEP_N RTAIL VSS sg13_lv_nmos w=0.75u" in pair_sweep.deck(("ss", "typ", "rppd"), [], t)


def test_one_condition_runs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pool = [AND, BUFFER]
    raw = pair_sweep.run_condition(("ss", "bcs", "rppd"), pool, template.load(), tmp_path)
    summary = pair_sweep.summarize(raw, pool)
    for candidate in pool:
        figures = summary[candidate.name]
        assert all(value is not None for value in figures.values())
        assert 0 < figures["voh"] < figures["vol"] < 0.4 and 0.5 < figures["share"] <= 1
        assert 0 < figures["upper_margin"] < 0.5 and 0 < figures["tail_margin"] < 0.5

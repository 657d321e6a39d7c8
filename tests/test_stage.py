import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import stage  # noqa: E402
from mcml import spice  # noqa: E402
from run import SpiceError  # noqa: E402


# TRIAL TEMPLATES
def test_trial_resizes_only_the_named_roles():
    t = stage.trial({"pair_upper": 4.0, "amp_in": (2.0, 1.0)})
    assert (t.devices["pair_upper"].w, t.devices["pair_upper"].l) == (4.0, 0.13)
    assert (t.devices["amp_in"].w, t.devices["amp_in"].l) == (2.0, 1.0)
    assert t.devices["pair_lower"] == stage.template_module.load().devices["pair_lower"]


@pytest.mark.parametrize("sizes, message", [({"nokit": 1.0}, "no role"), ({"pair": 1.002}, "off the"),
                                            ({"tail": (2.0, 0.0)}, "off the"), ({"pair": -1.0}, "off the")])
def test_trial_refuses_a_bad_size(sizes, message):
    with pytest.raises(SpiceError, match=message):
        stage.trial(sizes)


# HEADERS AND REFERENCES
def test_header_of_a_mismatch_run_names_section_and_seed():
    text, vdd = stage.header("ss", "wcs", mismatch=True, seed=7)
    assert vdd == 1.08 and ".lib cornerMOSlv.lib mos_ss_mismatch" in text and ".option seed=7" in text
    assert ".lib cornerRES.lib res_wcs" in text


@pytest.mark.parametrize("args, message", [(("nokit",), "unknown corner"), (("tt", "nokit"), "unknown resistor"),
                                           (("tt", "typ", True), "needs a seed")])
def test_header_refuses_what_it_cannot_run(args, message):
    with pytest.raises(SpiceError, match=message):
        stage.header(*args)


def test_solver_tolerance_follows_the_corner_supply():
    assert stage.tolerance("ss") == pytest.approx(1.08e-3) and stage.tolerance("ff") == pytest.approx(1.32e-3)
    with pytest.raises(KeyError):
        stage.tolerance("nokit")


def test_references_of_both_kinds():
    t = stage.trial({})
    assert stage.reference("current", t) == "iref VDD IREF 2e-05"
    assert stage.reference("rppd", t).splitlines() == spice.outside_reference(t) + ["fref VDD IREF vrsense 1"]
    with pytest.raises(SpiceError, match="unknown reference"):
        stage.reference("nokit", t)


# STAGES
def devices(text, name):
    body = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
    return [line.split() for line in body.splitlines()[1:] if line.startswith("XM")]


def test_and2_puts_a_on_the_upper_pair_and_b_on_the_lower():
    found = {words[0]: words for words in devices(stage.cells(stage.trial({"pair_upper": 4.0})), "and2")}
    assert found["XMUA"][1:4] == ["Y_N", "A", "S"] and "w=4u" in found["XMUA"]
    assert found["XMLB"][1:4] == ["S", "B", "TAIL"] and found["XMLBN"][1:4] == ["Y", "B_N", "TAIL"]


def test_latch_samples_on_clk_and_holds_on_clk_n():
    found = {words[0]: words for words in devices(stage.cells(stage.trial({})), "dlat")}
    assert found["XMCK"][1:4] == ["SAMPLE", "CLK", "TAIL"] and found["XMCKN"][1:4] == ["HOLD", "CLK_N", "TAIL"]
    assert found["XMHQ"][1:4] == ["Q_N", "Q", "HOLD"] and found["XMHQN"][1:4] == ["Q", "Q_N", "HOLD"]


# The AND at typ on the real bias cell, driven at full levels: Y must follow A.B in every state.
AND_CONTROL = """.control
set num_threads=1
{runs}
.endc
.end
"""


def test_and2_computes_and(tmp_path):
    t = stage.trial({})
    text, vdd = stage.header("tt")
    runs = []
    for a in (0, 1):
        for b in (0, 1):
            levels = {"A": a, "B": b}
            for pin, value in levels.items():
                runs += [f"alter v{pin.lower()} dc = {vdd if value else vdd - 0.3}",
                         f"alter v{pin.lower()}n dc = {vdd - 0.3 if value else vdd}"]
            runs += ["op", f"let y{a}{b} = v(Y) - v(Y_N)", f'echo "y{a}{b} = $&y{a}{b}"']
    deck = "\n".join(["* and2 truth table", text, stage.cells(t), f"vvdd VDD 0 {vdd}", stage.bias("rppd", t),
                      "va A 0 0", "van A_N 0 0", "vb B 0 0", "vbn B_N 0 0",
                      "xdut A A_N B B_N Y Y_N VRFP VRFN VDD 0 and2", AND_CONTROL.format(runs="\n".join(runs))])
    found = spice.parse_figures(spice.run(deck, tmp_path))
    assert found["y11"] > 0.2 and all(found[key] < -0.2 for key in ("y00", "y01", "y10")), found

import re
import tomllib
from pathlib import Path

import pytest

from mcml import template
from mcml.schematics import PORTS

ROOT = Path(__file__).resolve().parent.parent
T = template.load()
CONFIG = tomllib.loads((ROOT / "signoff" / "mcml.toml").read_text())
LEVEL = re.compile(r"^\s*vdd\s*(?:-\s*(\d+(?:\.\d+)?))?\s*$")


def cml_pins(cell):
    ports = PORTS[cell]
    pairs = [port[:-2] for port in ports if port.endswith("_N") and port[:-2] in ports]
    return [pin for base in pairs for pin in (base, base + "_N")]


def below_vdd(text, where):
    match = LEVEL.match(str(text))
    if not match:
        raise ValueError(f"{where}: {text!r} is not of the form 'vdd - number'")
    return float(match.group(1) or 0)


def check_levels(config, cell, template=T):
    """Every CML pin of the cell is driven, and judged, at the edges of the output window."""
    entry = next((item for item in config.get("cell", []) if item.get("name") == cell), None)
    if entry is None or "levels" not in entry:
        raise ValueError(f"{cell} has no levels")
    window = [template.data["operating"]["window_low"], template.data["operating"]["window_high"]]
    for pin in cml_pins(cell):
        if pin not in entry["levels"]:
            raise ValueError(f"{cell} levels leave out {pin}")
        pair = entry["levels"][pin]
        if not isinstance(pair, list) or len(pair) != 2:
            raise ValueError(f"{cell} levels of {pin} are not [low, high]")
        found = [below_vdd(text, f"{cell} {pin}") for text in pair]
        if any(abs(value - edge) > 1e-9 for value, edge in zip(found, window)):
            raise ValueError(f"{cell} {pin} sits at VDD - {found} V, not at the window's VDD - {window} V")


def edited(cell, pin, pair):
    config = {"cell": [dict(item) for item in CONFIG["cell"]]}
    entry = next(item for item in config["cell"] if item["name"] == cell)
    entry["levels"] = dict(entry["levels"])
    if pair is None:
        del entry["levels"][pin]
    else:
        entry["levels"][pin] = pair
    return config


# COMMITTED CONFIGURATION
CML_CELLS = [cell for cell in PORTS if cml_pins(cell)]


def test_every_cml_cell_is_found():
    assert {"mcml_buf_1", "mcml_buf_2", "mcml_dlat_1"} <= set(CML_CELLS)
    assert cml_pins("mcml_buf_1") == ["A", "A_N", "X", "X_N"] and not cml_pins("mcml_sleepbias")
    assert cml_pins("mcml_dlat_1") == ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N"]


@pytest.mark.parametrize("cell", CML_CELLS)
def test_cml_cell_levels_are_the_window(cell):
    check_levels(CONFIG, cell)


# CASES PAST THE WINDOW
@pytest.mark.parametrize("pin, pair", [("A", ["vdd - 0.239", "vdd - 0.03"]), ("A_N", ["vdd - 0.24", "vdd - 0.031"]),
                                       ("A", ["vdd - 0.3", "vdd"]), ("X", ["vdd - 0.24", "vdd - 0.029"]),
                                       ("X_N", ["vdd - 0.241", "vdd - 0.03"])])
def test_level_off_the_window_fails(pin, pair):
    with pytest.raises(ValueError, match=f"mcml_buf_1 {pin} sits at"):
        check_levels(edited("mcml_buf_1", pin, pair), "mcml_buf_1")


@pytest.mark.parametrize("pin, pair", [("CLK", ["vdd - 0.239", "vdd - 0.03"]), ("CLK_N", ["vdd - 0.24", "vdd - 0.031"]),
                                       ("Q_N", ["vdd - 0.24", "vdd - 0.029"]), ("D", ["vdd - 0.241", "vdd - 0.03"])])
def test_latch_level_off_the_window_fails(pin, pair):
    with pytest.raises(ValueError, match=f"mcml_dlat_1 {pin} sits at"):
        check_levels(edited("mcml_dlat_1", pin, pair), "mcml_dlat_1")


def test_latch_without_clock_levels_fails():
    with pytest.raises(ValueError, match="mcml_dlat_1 levels leave out CLK_N"):
        check_levels(edited("mcml_dlat_1", "CLK_N", None), "mcml_dlat_1")


@pytest.mark.parametrize("pair, message", [(None, "leave out A_N"), (["vdd - 0.24"], "not \\[low, high\\]"),
                                           (["0.96", "vdd - 0.03"], "not of the form"),
                                           (["vdd + 0.24", "vdd - 0.03"], "not of the form")])
def test_missing_or_garbled_level_fails(pair, message):
    with pytest.raises(ValueError, match=message):
        check_levels(edited("mcml_buf_1", "A_N", pair), "mcml_buf_1")


def test_cell_without_levels_fails():
    config = {"cell": [item for item in CONFIG["cell"] if item["name"] != "mcml_buf_2"]}
    with pytest.raises(ValueError, match="mcml_buf_2 has no levels"):
        check_levels(config, "mcml_buf_2")


# BENCH INPUT LEVELS
def test_buffer_bench_drives_the_window():
    deck = (ROOT / "benches" / "buf_levels.sp").read_text()
    found = dict(re.findall(r"\b(vhigh|vlow)=([\d.]+)", deck.split(".param", 1)[1].splitlines()[0]))
    assert float(found["vhigh"]) == T.data["operating"]["window_high"]
    assert float(found["vlow"]) == T.data["operating"]["window_low"]

import re
from pathlib import Path

import klayout.db as db
import pytest

from mcml import devices as d
from mcml import layouts, wiring
from mcml.wiring import AGREEMENT, EPSILON_0, WiringError

CASES = Path("tests/cases/wiring")
TABLE = wiring.layers(CASES / "tech.lef", CASES / "stack.itf")


def fresh(name="wires"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def hand(layout, cell):
    return wiring.estimate(layout, cell, TABLE)


# KIT TABLES
def test_kit_tables_are_read():
    table, poly = wiring.layers()
    assert table["Metal2"] == wiring.Layer(pytest.approx(0.0181), pytest.approx(0.0447), 0.49, 4.1)
    assert table["Metal1"] == wiring.Layer(pytest.approx(0.0349), pytest.approx(0.0316), 0.42, 4.1)
    assert poly == pytest.approx(EPSILON_0 * 3.95 / 0.4)
    assert TABLE == (table, poly)


def test_wire_takes_the_oxide_listed_above_it():
    # The stack lists from the top, and a conductor is embedded in the dielectric above it (ox1 over Metal1).
    table, _ = wiring.layers(CASES / "tech.lef", CASES / "distinct_oxides.itf")
    assert table["Metal1"].permittivity == 3.0 and table["Metal2"].permittivity == 4.1


@pytest.mark.parametrize("lef, itf, says", [
    ("none.lef", "stack.itf", "none.lef is missing"),
    ("tech.lef", "none.itf", "none.itf is missing"),
    ("no_metal3.lef", "stack.itf", "no_metal3.lef gives no capacitance of Metal3"),
    ("garbled_edge.lef", "stack.itf", "layer Metal2 has a capacitance that is no number"),
    ("tech.lef", "garbled.itf", r"garbled.itf:8: .* is not a layer of the stack"),
    ("tech.lef", "no_permittivity.itf", "gives no ER of dielectric ox2"),
    ("tech.lef", "no_field_oxide.itf", "gives no ER of dielectric fox"),
    ("tech.lef", "negative_thickness.itf", "gives no THICKNESS of conductor Metal3"),
])
def test_missing_or_garbled_tables_fail(lef, itf, says):
    with pytest.raises(WiringError, match=says):
        wiring.layers(CASES / lef, CASES / itf)


def test_kit_tables_need_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(WiringError, match="PDK_ROOT is not set"):
        wiring.layers()


# HAND CHECKS
def test_lone_wire_by_hand():
    # 10 x 0.2 um of Metal2: 2 um2 x 0.0181 + 20.4 um x 0.0447 = 0.0362 + 0.91188 fF.
    layout, cell = fresh()
    d.rect(cell, "Metal2", 0.0, 0.0, 10.0, 0.2)
    found = hand(layout, cell)
    assert found.ground_ff == pytest.approx(0.94808, rel=1e-6)
    assert found.coupling_ff == 0 and found.poly_ff == 0


@pytest.mark.parametrize("space, coupling", [
    (0.3, 0.59292),             # 8.854e-3 x 4.1 x 0.49 / 0.3 x 10 fF
    (0.515, 0.34539),           # just inside the reach of 0.52 um
    (0.52, 0.0),                # at the reach, as across a minimum wire between two minimum spaces
])
def test_facing_wires_couple_across_their_space(space, coupling):
    layout, cell = fresh()
    d.rect(cell, "Metal2", 0.0, 0.0, 10.0, 0.2)
    d.rect(cell, "Metal2", 0.0, 0.2 + space, 10.0, 0.4 + space)
    assert hand(layout, cell).coupling_ff == pytest.approx(coupling, rel=1e-4, abs=1e-9)


def test_reach_comes_from_the_kit_rules():
    assert wiring.reach() == pytest.approx(2 * 0.18 + 0.16)


def test_wire_between_shields_the_outer_pair():
    # Three Metal1 wires at 0.18 um: only the two neighbouring pairs couple, 0.42 um thick.
    layout, cell = fresh()
    for k in range(3):
        d.rect(cell, "Metal1", 0.0, k * 0.34, 10.0, k * 0.34 + 0.16)
    pair = EPSILON_0 * 4.1 * 0.42 / 0.18 * 10
    assert hand(layout, cell).coupling_ff == pytest.approx(2 * pair, rel=1e-4)


def test_poly_counts_off_activ_only():
    # 1 um2 of GatPoly over field: 8.854e-3 x 3.95 / 0.4 fF; the half over Activ is gate.
    layout, cell = fresh()
    d.rect(cell, "GatPoly", 0.0, 0.0, 1.0, 2.0)
    d.rect(cell, "Activ", 0.0, 1.0, 1.0, 2.0)
    assert hand(layout, cell).poly_ff == pytest.approx(0.087433, rel=1e-4)


def test_one_wire_split_in_two_shapes_is_one_wire():
    layout, cell = fresh()
    d.rect(cell, "Metal3", 0.0, 0.0, 5.0, 0.2)
    d.rect(cell, "Metal3", 5.0, 0.0, 10.0, 0.2)
    whole, other = fresh()
    d.rect(other, "Metal3", 0.0, 0.0, 10.0, 0.2)
    assert hand(layout, cell).total_ff == pytest.approx(hand(whole, other).total_ff)


# FILES
def test_missing_layout_fails(tmp_path):
    with pytest.raises(WiringError, match="none.gds is missing"):
        wiring.estimate_file(tmp_path / "none.gds", "wires", TABLE)


def test_layout_without_the_cell_fails(tmp_path):
    layout, cell = fresh("other")
    d.rect(cell, "Metal2", 0.0, 0.0, 10.0, 0.2)
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(WiringError, match="has no cell named wires"):
        wiring.estimate_file(tmp_path / "other.gds", "wires", TABLE)


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    with pytest.raises(WiringError, match="garbled.gds does not read"):
        wiring.estimate_file(tmp_path / "garbled.gds", "wires", TABLE)


# AGREEMENT
@pytest.mark.parametrize("figure, agrees", [
    (1.0, True), (AGREEMENT * 0.9999, True), (AGREEMENT * 1.0001, False),
    (1 / AGREEMENT * 1.0001, True), (1 / AGREEMENT * 0.9999, False), (2.0, False), (0.5, False), (0.0, False),
])
def test_agreement_bound(figure, agrees):
    assert wiring.agrees(figure, 1.0) is agrees


# EXTRACTED CELLS
# The pex figure of each cell in its committed datasheet (Magic's extraction in the signoff run named
# there) against the hand estimate of the cell as drawn now. The estimate cannot see coupling between
# metals (a crossing counts as wire to substrate), shielding by the wires above or below, coupling
# past the nearest neighbour, or which wires sit on VSS and VDD, whose capacitance to the substrate
# and the NWell Magic drops as a net to itself. In the signoff run of 2026-12-20 19:18 UTC, which the
# datasheets come from, the tap (mostly VSS and VDD wires) reads 0.74 of the estimate and the bias cell
# (the most crossings) 1.15.
CELLS = ["mcml_buf_1", "mcml_buf_2", "mcml_dlat_1", "mcml_sleepbias", "mcml_tap", "mcml_fill_1", "mcml_fill_4"]


def sheet_figure(cell):
    text = Path(f"doc/cells/{cell}.md").read_text()
    found = re.search(r"^\| Total wiring capacitance \| ([\d.]+) \| fF \|", text, re.M)
    assert found, f"doc/cells/{cell}.md gives no wiring capacitance"
    return float(found[1])


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_wiring_agrees_with_the_hand_estimate(cell):
    layout = layouts.build(cell)
    estimate = wiring.estimate(layout, layout.cell(cell)).total_ff
    figure = sheet_figure(cell)
    assert wiring.agrees(figure, estimate), f"{cell}: {figure} fF extracted against {estimate:.4g} fF by hand"
    assert not wiring.agrees(2 * figure, estimate) and not wiring.agrees(figure / 2, estimate)

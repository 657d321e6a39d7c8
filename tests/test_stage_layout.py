import dataclasses
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from mcml import devices as d
from mcml import layouts
from mcml import template
from mcml.layouts import gates, place, route, stage
from mcml.layouts.frame import new_layout
from mcml.layouts.place import Drawing, LayoutError, Part
from mcml.layouts.stage import Unit
from mcml.layouts.tap import ACTIV_INSET
from test_benches import patched_copy

T = template.load()
BUFFER = gates.buffer(1)
LATCH = gates.latch()


def drawn(description):
    layout = new_layout(T)
    return layout, stage.draw(layout, T, description)


def refused(description, match, layout=None):
    layout = new_layout(T) if layout is None else layout
    with pytest.raises(LayoutError, match=match) as error:
        stage.draw(layout, T, description)
    assert "\n" not in str(error.value)
    return str(error.value)


# DESCRIPTION
def test_two_nets_on_one_metal2_track_fail():
    pins = dict(BUFFER.pins, A_N=BUFFER.pins["A"])
    refused(dataclasses.replace(BUFFER, pins=pins), "nets A and A_N are both on Metal2 track")


def test_pin_on_a_garbled_track_fails():
    refused(dataclasses.replace(BUFFER, pins=dict(BUFFER.pins, A="two")), "is on Metal2 track 'two'")


def test_unit_on_a_garbled_track_fails():
    units = (Unit(("T",), 2.5),) + BUFFER.units[1:]
    refused(dataclasses.replace(BUFFER, units=units), r"unit T is on Metal2 track 2\.5")


def test_pin_net_that_reaches_no_device_fails():
    refused(dataclasses.replace(BUFFER, pins=dict(BUFFER.pins, B=2)), "net B reaches no device")


def test_device_left_out_or_placed_twice_fails():
    units = BUFFER.units
    refused(dataclasses.replace(BUFFER, units=units[:2]), "LX, LXN is not placed exactly once")
    refused(dataclasses.replace(BUFFER, units=units + (Unit(("T",), 6),)), "T is not placed exactly once")


def test_unit_standing_on_a_later_unit_fails():
    units = (BUFFER.units[1], BUFFER.units[0], BUFFER.units[2])
    refused(dataclasses.replace(BUFFER, units=units), "stands on")


def test_unit_that_cannot_fit_the_row_fails():
    # The upper pairs are too tall to stand on the tail under the NWell band.
    units = (LATCH.units[0], Unit(("SD", "SDN", "HQN", "HQ"), 5, over=(("T",),))) + LATCH.units[1:2] + LATCH.units[3:]
    message = refused(dataclasses.replace(LATCH, units=units), "does not fit at track 5")
    assert message.startswith("mcml_dlat_1: SD+SDN+HQN+HQ")


def test_unit_over_the_left_edge_fails():
    units = (Unit(("T",), 0),) + BUFFER.units[1:]
    refused(dataclasses.replace(BUFFER, units=units), "T does not fit at track 0: .*left edge")


# CELL WIDTH
def moved_pin(description, net, track):
    return dataclasses.replace(description, pins=dict(description.pins, **{net: track}))


def moved_unit(description, parts, column):
    units = tuple(dataclasses.replace(unit, column=column) if unit.parts == parts else unit
                  for unit in description.units)
    return dataclasses.replace(description, units=units)


@pytest.mark.parametrize("description, net", [(BUFFER, "X_N"), (LATCH, "Q_N")], ids=["buffer", "latch"])
@pytest.mark.parametrize("step, ok", [(-1, True), (0, False)])
def test_pin_at_the_last_site_limit(description, net, step, ok):
    track = description.sites + step
    moved = moved_pin(description, net, track)
    if ok:
        stage.check(moved)
    else:
        message = refused(moved, f"net {net} is on Metal2 track {track}, past the last site {track - 1}$")
        assert message.startswith(f"{description.name}: ")


@pytest.mark.parametrize("description, parts", [(BUFFER, ("LXN", "LX")), (LATCH, ("LQN", "LQ"))],
                         ids=["buffer", "latch"])
@pytest.mark.parametrize("step, ok", [(-1, True), (0, False)])
def test_unit_at_the_last_site_limit(description, parts, step, ok):
    # Only the description is judged on the passing side, because a unit on the last site can still
    # break a kit space when it is placed.
    column = description.sites + step
    moved = moved_unit(description, parts, column)
    if ok:
        stage.check(moved)
    else:
        what = re.escape("+".join(parts))
        message = refused(moved, f"unit {what} is on Metal2 track {column}, past the last site {column - 1}$")
        assert message.startswith(f"{description.name}: ")


def test_buffer_load_far_past_the_cell_fails():
    refused(moved_unit(BUFFER, ("LXN", "LX"), 12),
            r"^mcml_buf_1: unit LXN\+LX is on Metal2 track 12, past the last site 4$")


@pytest.mark.parametrize("sites", [0, -1, 2.5, True, "5"], ids=repr)
def test_garbled_cell_width_fails(sites):
    refused(dataclasses.replace(BUFFER, sites=sites),
            f"^mcml_buf_1: a width of {re.escape(repr(sites))} sites is not a positive whole number$")


# PLACEMENT LIMITS
def probe_drawing():
    layout = new_layout(T)
    return layout, Drawing(layout, T, "mcml_probe")


def activ_trial(layout, left, bottom, top):
    cell = layout.create_cell("mcml_probe_trial")
    d.rect(cell, "Activ", left, bottom, left + 1.0, top)
    return cell


@pytest.mark.parametrize("step, ok", [(0, True), (-1, False)])
def test_activ_at_the_left_inset_limit(step, ok):
    layout, drawing = probe_drawing()
    trial = activ_trial(layout, round(ACTIV_INSET + step * T.grid, 6), 1.0, 2.0)
    assert ("Activ near the left edge" not in drawing.clashes(trial)) is ok


@pytest.mark.parametrize("step, ok", [(0, True), (1, False)])
def test_nactiv_at_the_nwell_band_limit(step, ok):
    layout, drawing = probe_drawing()
    top = round(T.nwell_bottom - d.rule("NW_d") + step * T.grid, 6)
    assert ("N+ Activ near the NWell band" not in drawing.clashes(activ_trial(layout, 1.0, 1.0, top))) is ok


def test_shift_is_symmetric_and_leftmost_first():
    near = stage._near(T, 3)
    assert near[0] == pytest.approx(T.m2_x(3) - stage.SHIFT) and near[-1] == pytest.approx(T.m2_x(3) + stage.SHIFT)
    assert near == sorted(near) and len(near) == 2 * round(stage.SHIFT / T.grid) + 1


# METAL1 BETWEEN NETS
@pytest.mark.parametrize("gap, ok", [(d.rule("M1_b"), True), (0.0, False)])
def test_metal1_joining_two_nets_fails(gap, ok):
    layout = new_layout(T)
    cell = layout.create_cell("mcml_probe")
    d.rect(cell, "Metal1", 0.0, 0.0, 1.0, 0.3)
    d.rect(cell, "Metal1", 1.0 + gap, 0.0, 2.0 + gap, 0.3)
    accesses = [("A", 0.5, 0.15), ("B", 1.5 + gap, 0.15)]
    if ok:
        place.joined_nets(cell, accesses, "probe")
    else:
        with pytest.raises(LayoutError, match="Metal1 joins A and B"):
            place.joined_nets(cell, accesses, "probe")


# UNIT NETS
def parts(*rows):
    return [Part(name, "pair_upper", drain, gate, source, "VSS") for name, drain, gate, source in rows]


@pytest.mark.parametrize("order", [0, 1])
def test_chain_of_one_finger_devices_shares_strips(order):
    chain = parts(("SD", "Q_N", "D", "S"), ("SDN", "Q", "D_N", "S"), ("HQN", "Q", "Q_N", "H"), ("HQ", "Q_N", "Q", "H"))
    chain = chain if order == 0 else chain[::-1]
    regions, gates_ = place.unit_nets(chain, T.device("pair_upper"))
    assert len(regions) == 5 and regions[0] == regions[-1] == "Q_N" and len(gates_) == 4


def test_chain_that_shares_no_strip_fails():
    chain = parts(("SD", "Q_N", "D", "S"), ("HQ", "Q", "Q_N", "H"))
    with pytest.raises(LayoutError, match="SD and HQ share no strip"):
        place.unit_nets(chain, T.device("pair_upper"))


# ROUTER EDGE
@pytest.mark.parametrize("step, ok", [(0, True), (-1, False)])
def test_via2_at_the_left_edge_limit(step, ok):
    x = round(d.rule("Mn_b") / 2 + route.HALF_PAD + step * T.grid, 6)
    grid = route.Grid(T, [x], [5], {"VRFN": T.vrfn_track}, 10.0)
    stops = {x: [T.track_y(5), T.track_y(T.vrfn_track)]}
    steps = [after for after, *_ in route._neighbours(grid, ("2", x, T.track_y(5)), stops, {5})]
    assert (("3", x, 5) in steps) is ok
    lines = [after for after, *_ in route._neighbours(grid, ("2", x, T.track_y(T.vrfn_track)), stops, {T.vrfn_track})]
    assert ("3", x, T.vrfn_track) in lines


# DRAWN CELLS
@pytest.mark.parametrize("description", gates.STAGES, ids=lambda s: s.name)
def test_every_description_draws_clean(description):
    layout, cell = drawn(description)
    assert layouts.faults(layout, cell, T) == []
    pins = db.Region(cell.shapes(layout.layer(d.LAYERS["Metal2"][0], d.PIN_PURPOSE)))
    assert pins.count() == len(description.pins)
    assert len({round(p.bbox().height()) for p in pins.each()}) == 1


def test_drive_two_doubles_the_tail_fingers():
    one, two = T.device("tail", 1), T.device("tail", 2)
    assert two.ng == 2 * one.ng and two.w == pytest.approx(2 * one.w)
    layout, cell = drawn(gates.buffer(2))
    poly = db.Region(cell.begin_shapes_rec(d.layer(layout, "GatPoly")))
    activ = db.Region(cell.begin_shapes_rec(d.layer(layout, "Activ")))
    long = [g for g in (poly & activ).each() if abs(g.bbox().to_dtype(layout.dbu).width() - one.l) < 1e-6]
    assert len(long) == two.ng


def test_loads_too_wide_for_the_band_fail(tmp_path):
    text = template.DEFAULT.read_text()
    old = '[devices.load]\nmodel = "sg13_lv_pmos"        # triode, gate at VRFP\nw = 0.5'
    assert old in text
    path = tmp_path / "slice.toml"
    path.write_text(text.replace(old, old.replace("w = 0.5", "w = 2.0")))
    wide = template.load(path)
    with pytest.raises(LayoutError, match="do not fit in the NWell band"):
        stage.draw(new_layout(wide), wide, BUFFER)



# PADS ACROSS THE ROW
def edge_grid(fixed=None):
    return route.Grid(T, [T.m2_x(0), T.m2_x(1)], list(range(3, 15)), fixed or {"VRFN": T.vrfn_track}, 10.0)


@pytest.mark.parametrize("step, half", [(0, route.NARROW), (-1, None)])
def test_pad_across_the_row_at_its_side_limit(step, half):
    grid = edge_grid()
    x = round(d.rule("Mn_b") / 2 + route.NARROW + step * T.grid, 6)
    assert grid.reach(x) == half
    assert grid.reach(round(d.rule("Mn_b") / 2 + route.HALF_PAD, 6)) == route.HALF_PAD


def test_pad_across_the_row_takes_even_rows_off_the_bias_lines():
    grid = edge_grid({"VRFN": T.vrfn_track, "LINE": 9})
    x = T.m2_x(0)
    lines = {T.vrfn_track, 9}
    assert route._pad(grid, x, 4, lines) is not None
    assert route._pad(grid, x, 5, lines) is None
    assert route._pad(grid, x, 8, lines) is None and route._pad(grid, x, 10, lines) is None
    assert route._pad(grid, T.m2_x(1), 5, lines) is not None


def test_pad_across_the_row_blocks_the_rows_beside_it_for_every_net():
    grid = edge_grid()
    x = T.m2_x(0)
    route._commit(grid, "A", [("2", x, T.track_y(6)), ("3", x, 6)])
    for row in (5, 7):
        assert grid.blocked(grid.m3, row, x, x + 0.5, "B") == (True, set())
        assert grid.blocked(grid.m3, row, x, x + 0.5, "A") == (True, set())
    assert grid.blocked(grid.m3, 6, x + 0.1 + d.rule("Mn_b"), x + 0.5, "B") == (False, set())
    grid.unroute("A")
    assert grid.blocked(grid.m3, 5, x, x + 0.5, "B") == (False, set())


def test_strict_check_counts_the_net_itself():
    grid = edge_grid()
    grid.m3.setdefault(5, []).append((1.0, 2.0, "A", False))
    assert grid.blocked(grid.m3, 5, 0.5, 0.9, "A") == (False, set())
    assert grid.blocked(grid.m3, 5, 0.5, 0.9, "A", strict=True) == (True, set())
    assert grid.blocked(grid.m3, 5, 0.5, 0.9, "B") == (False, {"A"})


# PLANTED LATCH FAULT
def test_latch_q_swap_applies_and_draws_a_latch_that_only_lvs_can_catch(tmp_path):
    # The planted bug must still apply to the description and give a latch that the layout rules pass,
    # so that signoff's faults check judges it by lvs alone.
    patch = template.ROOT / "tests" / "faults" / "latch_q_swap.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    tree = patched_copy(patch, tmp_path, ("mcml", "tech"))
    script = ("from mcml import layouts; from mcml.layouts import gates; "
              "layout = layouts.build('mcml_dlat_1'); cell = layout.cell('mcml_dlat_1'); "
              "print(layouts.faults(layout, cell)); "
              "print(sorted((p.name, p.drain) for p in gates.latch().parts if p.role != 'pair_lower' and p.role != 'tail'))")
    result = subprocess.run([sys.executable, "-c", script], cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    faults, drains = result.stdout.splitlines()
    assert faults == "[]"
    good = sorted((p.name, p.drain) for p in LATCH.parts if p.role not in ("pair_lower", "tail"))
    swap = {"Q": "Q_N", "Q_N": "Q"}
    assert drains == str(sorted((name, swap[drain]) for name, drain in good))


# WIDTH LIMIT
@pytest.mark.parametrize("short, ok", [(route.WIDER, True), (route.WIDER + 1, False)])
def test_router_widens_the_cell_by_at_most_wider_sites(monkeypatch, short, ok):
    # The placement of mcml_buf_1 routes at its own width, so starting short of it by WIDER sites still
    # reaches that width and one site more does not.
    def narrower(layout, t, name, drawing, sites, *rest):
        return route.finish(layout, t, name, drawing, sites - short, *rest)

    monkeypatch.setattr(stage, "finish", narrower)
    if ok:
        layout, cell = drawn(BUFFER)
        assert layouts.faults(layout, cell, T) == []
    else:
        refused(BUFFER, f"mcml_buf_1 does not route within {route.WIDER} sites more")


@pytest.mark.parametrize("most, ok", [(BUFFER.sites, True), (BUFFER.sites - 1, False)])
def test_router_stops_at_the_most_sites_it_may_use(monkeypatch, most, ok):
    # Starting WIDER sites short, the router alone would reach the buffer's own width, so the bound
    # decides whether it gets there.
    def bounded(layout, t, name, drawing, sites, pins, places, _):
        return route.finish(layout, t, name, drawing, sites - route.WIDER, pins, places, most)

    monkeypatch.setattr(stage, "finish", bounded)
    if ok:
        layout, cell = drawn(BUFFER)
        assert layouts.faults(layout, cell, T) == []
        assert cell.dbbox().width() == pytest.approx(most * T.site_width)
    else:
        refused(BUFFER, f"^mcml_buf_1 does not route within {most} sites: ")


def test_cell_narrower_than_its_units_fails():
    # The buffer's units need five sites. With four and every pin inside them, only the placement
    # is too wide, and no framed cell may come out.
    narrow = dataclasses.replace(BUFFER, sites=BUFFER.sites - 1, pins={"A": 0, "A_N": 1, "X": 2, "X_N": 3})
    stage.check(narrow)
    layout = new_layout(T)
    refused(narrow, f"^mcml_buf_1: the units need {BUFFER.sites} sites, more than the cell's {narrow.sites}$", layout)
    assert layout.cell("mcml_buf_1") is None

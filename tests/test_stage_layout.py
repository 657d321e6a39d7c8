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
from mcml.layouts import gates, pack, place, route, stage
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
def test_pin_net_that_reaches_no_device_fails():
    refused(dataclasses.replace(BUFFER, pins=BUFFER.pins + ("B",)), "^mcml_buf_1: net B reaches no device$")


def test_device_left_out_or_placed_twice_fails():
    units = BUFFER.units
    refused(dataclasses.replace(BUFFER, units=units[:2]), "LX, LXN is not placed exactly once")
    refused(dataclasses.replace(BUFFER, units=units + (Unit(("T",)),)), "T is not placed exactly once")


def test_unit_standing_on_a_later_unit_fails():
    units = (BUFFER.units[1], BUFFER.units[0], BUFFER.units[2])
    refused(dataclasses.replace(BUFFER, units=units), "stands on")


@pytest.mark.parametrize("change, match", [
    (dict(pins={"A": 0, "A_N": 1, "X": 3, "X_N": 4}), "are not a tuple of net names"),
    (dict(pins=("A", "A_N", "X", "X_N", "A")), "a pin is listed twice"),
    (dict(pins=("A", "A_N", "X", "X_N", "VRFP")), "VRFP is a pin of the frame"),
    (dict(pins=("A", "", "X", "X_N")), "are not a tuple of net names"),
    (dict(units=(("T",), ("PA", "PAN"), ("LXN", "LX"))), "the units are not a tuple of Unit"),
    (dict(parts=BUFFER.parts[:-1] + (("T", "tail", "TAIL", "VRFN", "VSS", "VSS"),)), "the devices are not a tuple of Part"),
    (dict(drive=0), "a drive of 0 is not"),
    (dict(drive="1"), "a drive of '1' is not"),
], ids=["pin table", "pin twice", "frame pin", "empty pin", "unit tuples", "part tuple", "drive 0", "drive text"])
def test_garbled_description_fails_in_one_line(change, match):
    refused(dataclasses.replace(BUFFER, **change), f"^mcml_buf_1: .*{match}")


def test_unit_that_cannot_fit_the_row_fails():
    # The upper pairs are too tall to stand on the tail under the NWell band.
    units = (LATCH.units[0], Unit(("SD", "SDN", "HQN", "HQ"), over=(("T",),)), LATCH.units[1], LATCH.units[3])
    message = refused(dataclasses.replace(LATCH, units=units), "fits nowhere")
    assert message == "mcml_dlat_1: SD+SDN+HQN+HQ fits nowhere in the row: N+ Activ near the NWell band"


def test_unit_that_cannot_stand_on_its_base_fails():
    # The tail's strips on VSS would have to cross the clock pair it stands on.
    units = (Unit(("CK", "CKN")), Unit(("T",), over=(("CK", "CKN"),)), LATCH.units[2], LATCH.units[3])
    message = refused(dataclasses.replace(LATCH, units=units), "fits nowhere")
    assert message.startswith("mcml_dlat_1: T fits nowhere beside the units before it: ")


def test_descriptions_carry_no_placement_numbers():
    # Drawn without hints: a unit names its devices and what it stands on, a pin only its net.
    for description in gates.STAGES:
        assert {field.name for field in dataclasses.fields(Unit)} == {"parts", "over"}
        assert all(isinstance(net, str) for net in description.pins)


# WIDTHS
# The widths of the descriptions as committed before the placer and router chose by themselves.
BEFORE_UM = {"mcml_buf_1": 2.40, "mcml_buf_2": 4.32, "mcml_dlat_1": 5.28}


@pytest.mark.parametrize("description", [d for d in gates.STAGES if d.name in BEFORE_UM], ids=lambda s: s.name)
def test_cells_are_no_wider_than_before(description):
    layout, cell = drawn(description)
    assert cell.dbbox().width() <= BEFORE_UM[description.name] + 1e-9


@pytest.mark.parametrize("description", [BUFFER, gates.buffer(2)], ids=lambda s: s.name)
def test_no_placement_fits_one_site_fewer(description):
    layout, cell = drawn(description)
    sites = round(cell.dbbox().width() / T.site_width)
    assert stage.SEARCHES[description.name]["WIDER"] == 0
    placer = stage_placer(layout, description)
    assert next(placer.placements(sites - 1), None) is None
    assert next(placer.placements(sites), None) is not None


def stage_placer(layout, description):
    band = db.DBox(-1e4, T.nwell_bottom, 1e4, T.height + T.nwell_overhang)
    parts_ = {part.name: part for part in description.parts}
    tops, units = {}, []
    for unit in description.units:
        floor = max([tops[below] for below in unit.over], default=0.0)
        builder = place.mos_unit(T, [parts_[name] for name in unit.parts], floor, 0, description.drive)
        tops[unit.parts] = d.snap_up(pack.home(layout, T, builder).box.top + d.rule("M1_e"))
        units.append(("+".join(unit.parts), builder))
    order = [unit.parts for unit in description.units]
    over = [[order.index(below) for below in unit.over] for unit in description.units]
    return pack.Placer(layout, T, description.name, units, merged=band, over=over)


def activ_unit(width, bottom, top):
    def draw(cell, x):
        d.rect(cell, "Activ", x, bottom, round(x + width, 6), top)
        return []
    return draw


def activ_placer(rows):
    layout = new_layout(T)
    units = [(f"U{i}", activ_unit(*row)) for i, row in enumerate(rows)]
    return pack.Placer(layout, T, "mcml_probe", units)


@pytest.mark.parametrize("step, sites", [(0, 4), (1, 5)])
def test_activ_bound_adds_units_that_share_a_height(step, sites):
    # Two Activ side by side, one space apart and inset from both edges, fill four sites exactly;
    # one grid step more needs a fifth. A third Activ above both adds nothing.
    room = 4 * T.site_width - 2 * ACTIV_INSET - d.rule("Act_b")
    first = d.snap(room / 2)
    second = round(room - first + step * T.grid, 6)
    placer = activ_placer([(first, 1.0, 2.0), (second, 1.5, 2.5), (0.5, 3.0, 4.0)])
    assert placer.least_sites() == sites


def test_activ_bound_leaves_out_units_of_other_heights():
    placer = activ_placer([(1.0, 1.0, 2.0), (1.0, 2.0, 3.0)])
    assert placer.least_sites() == T.sites_for(1.0 + 2 * ACTIV_INSET)


def test_unit_standing_on_another_keeps_its_activ_over_it():
    layout, cell = drawn(LATCH)
    placer = stage_placer(new_layout(T), LATCH)
    placement = next(placer.placements(round(cell.dbbox().width() / T.site_width)))
    spans = [placer.shapes(i, x).regions["Activ"].bbox().to_dtype(layout.dbu) for i, x in enumerate(placement.xs)]
    tail, clock = spans[0], spans[1]
    assert clock.left < tail.right and tail.left < clock.right


def test_unit_standing_on_another_is_not_placed_beside_it():
    # C stands on B, which stands right of A at the same height; leftmost alone, C would sit over A.
    layout = new_layout(T)
    units = [("A", activ_unit(0.5, 1.0, 2.0)), ("B", activ_unit(0.5, 1.0, 2.0)), ("C", activ_unit(0.4, 3.0, 4.0))]
    placer = pack.Placer(layout, T, "mcml_probe", units, over=[(), (), (1,)])
    xs = next(placer.placements(None)).xs
    assert xs[1] > xs[0] + 0.5 and xs[2] + 0.4 > xs[1] and xs[2] < xs[1] + 0.5


def test_width_is_searched_below_the_first_placement(monkeypatch):
    # A first placement that claims a site too many still ends at the buffer's least width.
    real = pack.Placer.placements

    def wide_first(self, sites):
        for placement in real(self, sites):
            yield placement if sites is not None else dataclasses.replace(placement, right=placement.right + T.site_width)

    monkeypatch.setattr(pack.Placer, "placements", wide_first)
    layout, cell = drawn(BUFFER)
    assert cell.dbbox().width() == pytest.approx(BEFORE_UM["mcml_buf_1"])


def test_first_placement_puts_each_unit_leftmost_on_the_grid():
    layout = new_layout(T)
    placer = stage_placer(layout, BUFFER)
    first = next(placer.placements(None))
    placed = placer._empty()
    for index, x in enumerate(first.xs):
        assert placer.fits(index, round(x - T.grid, 6), placed, None) is None
        shapes = placer.fits(index, x, placed, None)
        assert shapes is not None
        placed = {name: placed[name] + shapes.regions[name] for name in placed}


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
FLOP = gates.flop()
FLOP_DRAWN = {}


def flop_drawn():
    """The flip-flop as the session's one drawing of it (tests/conftest.py), with the counts of its search."""
    if not FLOP_DRAWN:
        layout = layouts.build(FLOP.name, T)
        FLOP_DRAWN.update(layout=layout, cell=layout.cell(FLOP.name), counts=dict(stage.SEARCHES[FLOP.name]))
    return FLOP_DRAWN["layout"], FLOP_DRAWN["cell"]


@pytest.mark.parametrize("description", gates.STAGES, ids=lambda s: s.name)
def test_every_description_draws_clean(description):
    layout, cell = flop_drawn() if description.name == FLOP.name else drawn(description)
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


def load_width(tmp_path, width):
    """The template with the load's finger width changed."""
    text = template.DEFAULT.read_text()
    old = '[devices.load]\nmodel = "sg13_lv_pmos"        # triode, gate at VRFP\nw = 0.5'
    assert old in text
    path = tmp_path / "slice.toml"
    path.write_text(text.replace(old, old.replace("w = 0.5", f"w = {width}")))
    return template.load(path)


def test_device_too_narrow_for_a_contact_fails_in_one_line(tmp_path):
    narrow = load_width(tmp_path, 0.25)
    with pytest.raises(LayoutError, match="^mcml_buf_1: LXN\\+LX cannot be drawn: finger width 0.25 is under") as error:
        stage.draw(new_layout(narrow), narrow, BUFFER)
    assert "\n" not in str(error.value)


def test_loads_too_wide_for_the_band_fail(tmp_path):
    wide = load_width(tmp_path, 2.0)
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
    # Other nets may take the rows beside it only by ripping up the net that owns the pad.
    grid = edge_grid()
    x = T.m2_x(0)
    route._commit(grid, "A", [("2", x, T.track_y(6)), ("3", x, 6)])
    for row in (5, 7):
        assert grid.blocked(grid.m3, row, x, x + 0.5, "B") == (False, {"A"})
        assert grid.blocked(grid.m3, row, x, x + 0.5, "A") == (True, set())
    assert grid.blocked(grid.m3, 6, x + 0.1 + d.rule("Mn_b"), x + 0.5, "B") == (False, set())
    grid.unroute("A")
    assert grid.blocked(grid.m3, 5, x, x + 0.5, "B") == (False, set())


# PIN SETS
def test_pin_groups_pair_each_net_with_its_n_net():
    assert route.pin_groups(("CLK", "CLK_N", "D", "Q_N", "RESET_B")) == [("CLK", "CLK_N"), ("D",), ("Q_N",), ("RESET_B",)]


@pytest.mark.parametrize("gap, ok", [(0.0, True), (-T.grid, False)])
def test_via1_boxed_in_on_its_track_has_no_way_out(gap, ok):
    # Net B's locked Metal2 stands a space past the Via2 pads of rows 5 and 7 on A's track; one grid
    # step nearer, A's Via1 between the rows has no way out and the pin set that did it is skipped.
    x = T.m2_x(5)
    grid = route.Grid(T, [x], [5, 7], {}, 10.0)
    y = round((T.track_y(5) + T.track_y(7)) / 2, 6)
    grid.lock(grid.m2, x, y - route.HALF_PAD, y + route.HALF_PAD, "A")
    space = d.rule("Mn_b") + gap
    grid.lock(grid.m2, x, T.track_y(7) + route.HALF_PAD + space, T.track_y(7) + 2.0, "B")
    grid.lock(grid.m2, x, T.track_y(5) - 2.0, T.track_y(5) - route.HALF_PAD - space, "B")
    assert route._escapes(grid, "A", x, y, [(x, y)]) is ok


def test_via1_joins_its_own_net_on_its_track():
    x = T.m2_x(5)
    grid = route.Grid(T, [x], [], {}, 10.0)
    assert not route._escapes(grid, "A", x, 1.0, [(x, 1.0)])
    assert route._escapes(grid, "A", x, 1.0, [(x, 1.0), (x, 2.0)])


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
    search, faults, drains = result.stdout.splitlines()
    assert search.startswith("mcml_dlat_1: 11 sites")
    assert faults == "[]"
    good = sorted((p.name, p.drain) for p in LATCH.parts if p.role not in ("pair_lower", "tail"))
    swap = {"Q": "Q_N", "Q_N": "Q"}
    assert drains == str(sorted((name, swap[drain]) for name, drain in good))


def test_latch_q_swap_routes_with_each_search_bound_halved(tmp_path):
    # No bound may sit at the value that lets one planted cell route.
    patch = template.ROOT / "tests" / "faults" / "latch_q_swap.patch"
    tree = patched_copy(patch, tmp_path, ("mcml", "tech"))
    bounds = [(bound, module.__name__.rsplit(".", 1)[-1]) for bound, module, _ in BOUNDS] + [("WIDER", "route")]
    script = "\n".join([
        "from mcml import layouts",
        "from mcml.layouts import pack, route, stage",
        f"for bound, module in {bounds!r}:",
        "    module = {'pack': pack, 'route': route, 'stage': stage}[module]",
        "    committed = getattr(module, bound)",
        "    setattr(module, bound, committed // 2)",
        "    layout = layouts.build('mcml_dlat_1')",
        "    print(bound, committed // 2, layouts.faults(layout, layout.cell('mcml_dlat_1')))",
        "    setattr(module, bound, committed)",
    ])
    result = subprocess.run([sys.executable, "-c", script], cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("mcml_dlat_1: ")]
    assert [line.split()[0] for line in lines] == [bound for bound, _ in bounds]
    assert all(line.endswith(" []") for line in lines), lines


# SEARCH BOUNDS
# With every other bound at the count its cell used, the bound under test at that count still draws
# the cell and one fewer refuses it in one line. Each bound is tried on the cell that used it most.
BOUNDS = [("POSITIONS", pack, "mcml_dlat_1"), ("PLACEMENTS", stage, "mcml_buf_1"),
          ("PIN_ROW_CHOICES", route, "mcml_buf_1"), ("PIN_SETS", route, "mcml_buf_1"),
          ("ATTEMPTS", route, "mcml_buf_1"), ("RIPS", route, "mcml_buf_1")]
DESCRIPTIONS = {description.name: description for description in gates.STAGES}


USED = {}


def used_counts(name):
    """The counts of a drawing at the committed bounds."""
    if name not in USED:
        drawn(DESCRIPTIONS[name])
        USED[name] = dict(stage.SEARCHES[name])
    return USED[name]


def at_counts(monkeypatch, counts):
    for bound, module, _ in BOUNDS:
        monkeypatch.setattr(module, bound, counts[bound])
    monkeypatch.setattr(route, "WIDER", counts["WIDER"])
    monkeypatch.setattr(stage, "SPREAD", counts["SPREAD"])


@pytest.mark.parametrize("bound, module, name", BOUNDS, ids=[bound for bound, *_ in BOUNDS])
@pytest.mark.parametrize("step, ok", [(0, True), (-1, False)], ids=["last", "one fewer"])
def test_search_bound_at_its_last_count(monkeypatch, bound, module, name, step, ok):
    counts = used_counts(name)
    at_counts(monkeypatch, dict(counts, **{bound: counts[bound] + step}))
    if ok:
        layout, cell = drawn(DESCRIPTIONS[name])
        assert layouts.faults(layout, cell, T) == []
        assert stage.SEARCHES[name] == counts
    else:
        refused(DESCRIPTIONS[name], f"^{name}")


@pytest.mark.parametrize("wider, ok", [(1, True), (0, False)])
def test_router_widens_the_cell_by_at_most_wider_sites(monkeypatch, wider, ok):
    # A router that refuses the buffer's least width stands in for a placement that routes only one
    # site wider.
    least = round(BEFORE_UM["mcml_buf_1"] / T.site_width)
    real = route.route_cell

    def refuse_least(t, accesses, width, pins):
        if round(width / t.site_width) <= least:
            raise LayoutError("the nets do not route (probe)")
        return real(t, accesses, width, pins)

    monkeypatch.setattr(route, "route_cell", refuse_least)
    monkeypatch.setattr(route, "WIDER", wider)
    monkeypatch.setattr(stage, "SPREAD", 0)
    if ok:
        layout, cell = drawn(BUFFER)
        assert layouts.faults(layout, cell, T) == []
        assert round(cell.dbbox().width() / T.site_width) == least + 1
        assert stage.SEARCHES["mcml_buf_1"]["WIDER"] == 1
    else:
        refused(BUFFER, f"^mcml_buf_1 does not route within 0 sites past its least placement of {least} or with "
                        f"its groups up to 0 tracks apart: ")


def test_packed_cell_that_does_not_route_is_spread(monkeypatch):
    # A router that refuses every packed width stands in for a cell too dense to route packed.
    least = round(BEFORE_UM["mcml_buf_1"] / T.site_width)
    real = route.route_cell

    def refuse_packed(t, accesses, width, pins):
        if round(width / t.site_width) <= least:
            raise LayoutError("the nets do not route (probe)")
        return real(t, accesses, width, pins)

    monkeypatch.setattr(route, "route_cell", refuse_packed)
    monkeypatch.setattr(route, "WIDER", 0)
    monkeypatch.setattr(route, "RIPS", 60)              # the passes that fail at six sites end sooner
    layout, cell = drawn(BUFFER)
    assert layouts.faults(layout, cell, T) == []
    assert stage.SEARCHES["mcml_buf_1"]["SPREAD"] >= 1


def test_garbled_position_bound_fails(monkeypatch):
    monkeypatch.setattr(pack, "POSITIONS", "many")
    refused(BUFFER, "^mcml_buf_1: a bound of 'many' unit positions is not a whole number$")


# SPREAD GROUPS
@pytest.mark.parametrize("xs, over, shifted", [
    ((1.0, 1.2, 3.0, 3.1, 1.5), [[], [0], [], [2], [0]], (1.0, 1.2, 3.48, 3.58, 1.5)),
    ((3.0, 1.0, 1.1), [[], [], [1]], (3.48, 1.0, 1.1)),
])
def test_groups_move_apart_in_the_order_of_their_roots(xs, over, shifted):
    placement = pack.Placement(xs, 5.0)
    moved = stage._apart(T, placement, stage._groups(over), 1)
    assert moved.xs == pytest.approx(shifted)
    assert moved.right == pytest.approx(5.0 + T.m2_pitch)


def test_units_standing_on_others_join_their_root_group():
    assert stage._groups([[], [0], [1], [], [3, 0]]) == [0, 0, 0, 3, 3]


def test_flop_routes_with_its_groups_one_track_apart():
    layout, cell = flop_drawn()
    counts = FLOP_DRAWN["counts"]
    assert counts["SPREAD"] == 1 and counts["RIPS"] <= route.RIPS
    assert round(cell.dbbox().width() / T.site_width) == 39


def test_flop_refuses_without_spreading(monkeypatch):
    monkeypatch.setattr(stage, "SPREAD", 0)
    monkeypatch.setattr(pack, "NARROWING", 0)
    refused(FLOP, "^mcml_dfr_1 does not route with its groups up to 0 tracks apart: no placement$")


def test_garbled_spread_flag_fails():
    refused(dataclasses.replace(BUFFER, spread="yes"), "^mcml_buf_1: spread = 'yes' is not true or false$")


# NARROWING
@pytest.mark.parametrize("limit, stopped", [(0, True), (pack.NARROWING, False)])
def test_narrowing_that_spends_its_bound_keeps_the_narrowest_found(monkeypatch, capsys, limit, stopped):
    # An Activ bound far below the buffer's width makes the placer search narrower widths.
    monkeypatch.setattr(pack.Placer, "least_sites", lambda self: 1)
    monkeypatch.setattr(pack, "NARROWING", limit)
    layout, cell = drawn(BUFFER)
    assert round(cell.dbbox().width() / T.site_width) == round(BEFORE_UM["mcml_buf_1"] / T.site_width)
    assert ("stopped by NARROWING" in capsys.readouterr().out) is stopped
    assert stage.SEARCHES["mcml_buf_1"]["NARROWING"] <= limit


# METAL2 AREA
def test_lone_via1_is_stretched_to_the_minimum_area():
    x, y = T.m2_x(5), 3.0
    grid = route.Grid(T, [x], [5, 7], {}, 10.0)
    grid.lock(grid.m2, x, y - route.HALF_PAD, y + route.HALF_PAD, "A")
    assert route.route(grid, [("A", [(x, y)])]) == []
    pieces = route._merge([(low, high) for low, high, net, _ in grid.m2[x] if net == "A"])
    assert pieces[0][1] - pieces[0][0] >= route._least_metal2(T) - 1e-9


@pytest.mark.parametrize("locked", [False, True])
def test_short_piece_makes_room_through_routed_nets_only(locked):
    x, y = T.m2_x(5), 3.0
    grid = route.Grid(T, [x], [5, 7], {}, 10.0)
    grid.lock(grid.m2, x, y - route.HALF_PAD, y + route.HALF_PAD, "A")
    gap = d.rule("Mn_b")
    grid.m2[x].append((y + route.HALF_PAD + gap, y + 2.0, "B", locked))
    grid.m2[x].append((y - 2.0, y - route.HALF_PAD - gap, "C", locked))
    assert route._settle(grid, "A", {x}) is None
    found = route._settle(grid, "A", {x}, soft=True)
    assert found is None if locked else set(found) in ({"B"}, {"C"}, {"B", "C"})


# GATPOLY AT THE EDGES
@pytest.mark.parametrize("part", [Part("R", "reset_pull", "Q", "RST", "T", "VSS"),
                                  Part("P", "switch_p", "X", "A", "VDD", "VDD")], ids=["nmos", "pmos"])
def test_gatpoly_keeps_half_its_space_from_the_edges(part):
    layout = new_layout(T)
    cell = layout.create_cell("probe")
    place.mos_unit(T, [part])(cell, T.m2_x(4))
    poly = place.region(layout, cell, "GatPoly").bbox().to_dtype(layout.dbu)
    assert poly.bottom >= d.rule("Gat_b") / 2 - 1e-9
    assert poly.top <= T.height - d.rule("Gat_b") / 2 + 1e-9

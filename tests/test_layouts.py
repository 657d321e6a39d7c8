import klayout.db as db
import pytest

from mcml import devices as d
from mcml import layouts
from mcml import template
from mcml.layouts import buf
from mcml.layouts.__main__ import main
from mcml.layouts.frame import frame, new_layout

T = template.load()


NAMES = list(layouts.generators(T))
CACHE = {}


def drawn(name):
    if name not in CACHE:
        try:
            CACHE[name] = layouts.build(name, T)
        except ValueError as error:
            CACHE[name] = error
    if isinstance(CACHE[name], Exception):
        raise CACHE[name]
    return CACHE[name]


def metal2(layout, cell):
    return [p.bbox().to_dtype(layout.dbu) for p in db.Region(cell.begin_shapes_rec(d.layer(layout, "Metal2"))).merged().each()]


# DRAWN CELLS
def test_every_issue_cell_has_a_generator():
    assert {"mcml_tap", "mcml_fill_1", "mcml_fill_2", "mcml_fill_4", "mcml_buf_1", "mcml_buf_2"} <= set(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_width_is_whole_sites(name):
    layout = drawn(name)
    width = layout.cell(name).dbbox_per_layer(d.layer(layout, "prBoundary")).width()
    sites = T.check_cell_width(round(width, 6))
    if metal2(layout, layout.cell(name)):
        assert sites % T.width_multiple == 0


@pytest.mark.parametrize("name", NAMES)
def test_metal2_keeps_to_odd_tracks_and_off_the_edges(name):
    layout = drawn(name)
    cell = layout.cell(name)
    assert layouts.faults(layout, cell, T) == []
    for box in metal2(layout, cell):
        assert T.free_track(T.m2_index(round(box.center().x, 6)))
        if name != "mcml_tap":
            assert box.bottom >= T.m2_end_inset - 1e-9 and box.top <= T.height - T.m2_end_inset + 1e-9


@pytest.mark.parametrize("name", ["mcml_buf_1", "mcml_buf_2"])
def test_pin_stubs_reach_two_free_metal3_tracks(name):
    layout = drawn(name)
    cell = layout.cell(name)
    pins = db.Region(cell.shapes(layout.layer(d.LAYERS["Metal2"][0], d.PIN_PURPOSE)))
    assert pins.count() == 4
    used = layouts.metal3_tracks(layout, cell, T)
    for polygon in pins.each():
        stub = polygon.bbox().to_dtype(layout.dbu)
        assert len(layouts.access_tracks(T, stub, used)) >= T.data["pins"]["min_access"]


def activ(layout, cell):
    shapes = db.Region(cell.begin_shapes_rec(d.layer(layout, "Activ"))).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in shapes.each()), key=lambda box: box.bottom)


def test_drive_two_grows_by_the_added_tail_fingers():
    # Drive 2 adds as many tail fingers as drive 1 has, on the same whole-pitch spacing, while the pair
    # grows in width and the loads stay narrower than the tail, so the tail sets the width at both
    # drives and the cell grows by exactly the tail's added length.
    width, tail = {}, {}
    for drive in (1, 2):
        name = f"mcml_buf_{drive}"
        layout = drawn(name)
        cell = layout.cell(name)
        width[drive] = cell.dbbox_per_layer(d.layer(layout, "prBoundary")).width()
        boxes = activ(layout, cell)
        tail[drive] = boxes[0].width()                 # nearest VSS
        assert tail[drive] == max(box.width() for box in boxes), name
    added = T.device("tail", 2).ng - T.device("tail", 1).ng
    finger = (tail[2] - tail[1]) / added
    assert added > 0 and finger > 0
    T.check_cell_width(round(finger, 6))
    assert width[2] - width[1] == pytest.approx(added * finger, abs=1e-6)


# THE CHECK ITSELF, JUST INSIDE AND JUST PAST EACH LIMIT
def strip(sites, x, bottom, top, name="mcml_probe", widen=0.0):
    layout = new_layout(T)
    cell = frame(layout, name, sites, T).cell
    half = T.m2_width / 2
    d.rect(cell, "Metal2", x - half, bottom, x + half + widen, top)
    return layouts.faults(layout, cell, T, ports=())


def test_metal2_end_inset_limit():
    inset = T.m2_end_inset
    assert strip(2, T.m2_x(1), inset, T.height - inset) == []
    assert strip(2, T.m2_x(1), inset - 0.005, 3.0)
    assert strip(2, T.m2_x(1), 3.0, T.height - inset + 0.005)


def test_tap_straps_may_reach_the_edges():
    assert strip(4, T.m2_x(1), 0.0, T.height, name="mcml_tap") == []


def test_even_or_off_track_metal2_fails():
    assert any("keeps for its columns" in f for f in strip(2, T.m2_x(0), 1.0, 3.0))
    assert any("off the tracks" in f for f in strip(2, T.m2_x(1) + 0.005, 1.0, 3.0))


def test_odd_width_with_metal2_fails():
    assert any("not a multiple" in f for f in strip(3, T.m2_x(1), 1.0, 3.0))


def outline_cell(*boxes):
    layout = new_layout(T)
    cell = layout.create_cell("mcml_probe")
    for box in boxes:
        d.rect(cell, "prBoundary", *box)
    return layouts.faults(layout, cell, T, ports=())


def test_width_one_grid_step_off_a_site_fails():
    site, step = T.site_width, T.grid
    assert outline_cell((0, 0, site, T.height)) == []
    for width in (site - step, site + step):
        assert any("multiple of the site width" in f for f in outline_cell((0, 0, width, T.height))), width


def test_outline_must_be_one_box():
    assert outline_cell() == ["mcml_probe: no single prBoundary"]
    two = outline_cell((0, 0, T.site_width, T.height), (T.site_width, 0, 2 * T.site_width, T.height))
    assert two == ["mcml_probe: no single prBoundary"]


def test_metal2_width_one_grid_step_off_fails():
    # The right edge moves by one grid step, so the centre leaves the track as well.
    assert strip(2, T.m2_x(1), 1.0, 3.0) == []
    for widen in (-T.grid, T.grid):
        found = strip(2, T.m2_x(1), 1.0, 3.0, widen=widen)
        assert any(f"is not one {T.m2_width} wide track wire" in f for f in found), (widen, found)


def test_metal2_width_one_dbu_off_each_side_fails():
    dbu = T.data["units"]["dbu"]
    x = T.m2_x(1)
    for change in (-dbu, dbu):
        layout = new_layout(T)
        cell = frame(layout, "mcml_probe", 2, T).cell
        half = T.m2_width / 2 + change
        cell.shapes(d.layer(layout, "Metal2")).insert(db.DBox(x - half, 1.0, x + half, 3.0))
        found = layouts.faults(layout, cell, T, ports=())
        assert found == [f"mcml_probe: Metal2 at x = {x} is not one {T.m2_width} wide track wire"], change


def test_access_tracks_edge():
    reach = d.snap(d.rule("Vn_a") / 2 + d.rule("Vn_c1"))
    y = T.track_y(5)
    assert layouts.access_tracks(T, db.DBox(0, y - reach, 0.2, T.track_y(6) + reach)) == [5, 6]
    assert layouts.access_tracks(T, db.DBox(0, y - reach + 0.005, 0.2, T.track_y(6) + reach)) == [6]
    assert layouts.access_tracks(T, db.DBox(0, y - reach, 0.2, T.track_y(6) + reach), {6}) == [5]


def test_a_pin_stub_short_of_two_free_tracks_fails():
    reach = d.snap(d.rule("Vn_a") / 2 + d.rule("Vn_c1"))
    bottom = T.track_y(5) - reach
    assert pair_cell(T.m2_x(1), T.m2_x(3), T.track_y(6) + reach, T.track_y(6) + reach, bottom) == []
    assert pair_cell(T.m2_x(1), T.m2_x(3), T.track_y(6) + reach - 0.005, T.track_y(6) + reach - 0.005, bottom)


# GENERATOR LIMITS AND THE COMMAND
def test_buffer_refuses_loads_that_do_not_fit(tmp_path):
    text = template.DEFAULT.read_text()
    start = text.index("[devices.load]")
    end = text.index("\nw =", start)
    line_end = text.index("\n", end + 1)
    path = tmp_path / "slice.toml"
    path.write_text(text[:end] + "\nw = 3.0" + text[line_end:])
    with pytest.raises(buf.LayoutError):
        layouts.build("mcml_buf_1", template.load(path))


def test_main_writes_one_gds_per_cell(tmp_path):
    assert main([str(tmp_path), "mcml_tap", "mcml_fill_1"]) == 0
    for name in ("mcml_tap", "mcml_fill_1"):
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert [c.name for c in layout.top_cells()] == [name]


def test_main_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path), "mcml_nand9"])


def pair_cell(left, right, left_top, right_top, bottom=1.0, labels=("A", "A_N"), ports=("A", "A_N")):
    layout = new_layout(T)
    cell = frame(layout, "mcml_probe", 6, T).cell
    half = T.m2_width / 2
    for x, top, net in ((left, left_top, "A"), (right, right_top, "A_N")):
        box = d.rect(cell, "Metal2", x - half, bottom, x + half, top)
        if net in labels:
            d.pin(cell, "Metal2", box, net)
    return layouts.faults(layout, cell, T, ports=ports)


def test_pair_on_neighbouring_tracks_p_left_and_matched():
    pitch = T.data["pins"]["length_match_pitches"] * T.track_pitch
    assert pair_cell(T.m2_x(1), T.m2_x(3), 3.0, 3.0) == []
    assert pair_cell(T.m2_x(1), T.m2_x(3), 3.0, 3.0 + pitch) == []
    assert pair_cell(T.m2_x(1), T.m2_x(3), 3.0, 3.0 + pitch + 0.005)
    assert pair_cell(T.m2_x(3), T.m2_x(1), 3.0, 3.0)          # N left of P
    assert pair_cell(T.m2_x(1), T.m2_x(5), 3.0, 3.0)          # a track between them


def test_pair_lengths_either_wire_longer():
    pitch = T.data["pins"]["length_match_pitches"] * T.track_pitch
    step = T.grid
    left, right = T.m2_x(1), T.m2_x(3)
    for longer in ("P", "N"):
        for extra, clean in ((pitch, True), (pitch + step, False)):
            tops = (3.0 + extra, 3.0) if longer == "P" else (3.0, 3.0 + extra)
            found = pair_cell(left, right, *tops)
            assert (found == []) == clean, (longer, extra, found)
            if not clean:
                assert found == ["mcml_probe: A and A_N differ in length by more than " + f"{pitch:g}"]


def test_pair_with_one_member_unlabelled_fails():
    left, right = T.m2_x(1), T.m2_x(3)
    assert pair_cell(left, right, 3.0, 3.0, labels=("A",)) == ["mcml_probe: pair A has no Metal2 pin labelled A_N"]
    assert pair_cell(left, right, 3.0, 3.0, labels=("A_N",)) == ["mcml_probe: pair A has no Metal2 pin labelled A"]


def test_pairs_come_from_the_ports_not_the_labels():
    left, right = T.m2_x(1), T.m2_x(5)
    assert pair_cell(left, right, 3.0, 3.0, ports=("A", "A_N"))
    assert pair_cell(left, right, 3.0, 3.0, ports=("A",)) == []


def test_cell_with_unknown_ports_fails():
    layout = new_layout(T)
    cell = frame(layout, "mcml_probe", 2, T).cell
    assert layouts.faults(layout, cell, T) == ["mcml_probe: no schematic port list, so its pairs cannot be checked"]
    assert layouts.faults(layout, cell, T, ports=()) == []


def test_schematic_pairs_are_checked_on_the_buffer():
    layout = layouts.build("mcml_buf_1", T)
    cell = layout.cell("mcml_buf_1")
    cell.shapes(layout.layer(d.LAYERS["Metal2"][0], d.TEXT_PURPOSE)).clear()
    found = layouts.faults(layout, cell, T)
    assert found == ["mcml_buf_1: pair A has no Metal2 pin labelled A or A_N",
                     "mcml_buf_1: pair X has no Metal2 pin labelled X or X_N"]

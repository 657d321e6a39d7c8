import re

import klayout.db as db
import pytest

from mcml import devices as d
from mcml import layouts
from mcml import template
from mcml.layouts.__main__ import main
from mcml.layouts.frame import frame, new_layout
from conftest import BUILD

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
def test_metal2_on_tracks_and_off_the_edges(name):
    layout = drawn(name)
    cell = layout.cell(name)
    assert layouts.faults(layout, cell, T) == []
    straps = {T.m2_x(k) for k in T.tap_straps.values()} if name == "mcml_tap" else set()
    for box in metal2(layout, cell):
        x = T.m2_x(T.m2_index(round(box.center().x, 6)))
        if x not in straps:
            assert box.bottom >= T.m2_end_inset - 1e-9 and box.top <= T.height - T.m2_end_inset + 1e-9


@pytest.mark.parametrize("name", NAMES)
def test_no_cell_draws_metal4_or_via3(name):
    layout = drawn(name)
    cell = layout.cell(name)
    for layer in (T.m4_layer, "Via3"):
        number = d.LAYERS[layer][0]
        assert all(cell.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()
                   if layout.get_info(index).layer == number), (name, layer)


def free_full_height(layout, cell, track):
    """Whether no Metal2 comes within a spacing of a wire on this track, from the bottom edge to the top."""
    x, reach = T.m2_x(track), T.m2_width / 2 + T.data["metal2"]["space"]
    band = db.Region(db.DBox(x - reach, 0, x + reach, T.height).to_itype(layout.dbu))
    shapes = db.Region(cell.begin_shapes_rec(d.layer(layout, "Metal2")))
    return shapes.interacting(band).is_empty()


def test_tap_leaves_its_drop_tracks_free():
    layout = drawn("mcml_tap")
    cell = layout.cell("mcml_tap")
    assert T.drop_tracks
    for track in T.drop_tracks:
        assert free_full_height(layout, cell, track), track
    for track in T.tap_straps.values():
        assert not free_full_height(layout, cell, track), track


@pytest.mark.parametrize("sites", T.fill_sites)
def test_every_fill_leaves_every_track_free(sites):
    name = f"mcml_fill_{sites}"
    layout = drawn(name)
    for track in range(sites):
        assert free_full_height(layout, layout.cell(name), track), (name, track)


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
    for track in T.tap_straps.values():
        assert strip(T.tap_sites, T.m2_x(track), 0.0, T.height, name="mcml_tap") == []


def test_tap_with_metal2_on_a_drop_track_fails():
    for track in T.drop_tracks:
        for bottom, top in ((0.0, T.height), (1.0, 3.0)):
            found = strip(T.tap_sites, T.m2_x(track), bottom, top, name="mcml_tap")
            assert f"mcml_tap: Metal2 on track {track}, where a stripe drops to the rails" in found, (track, bottom)


def test_fill_with_metal2_fails():
    name = f"mcml_fill_{max(T.fill_sites)}"
    assert strip(max(T.fill_sites), T.m2_x(0), 1.0, 3.0, name=name) == [
        f"{name}: Metal2 on track 0, where a stripe drops to the rails"]


@pytest.mark.parametrize("track", [0, 1, 2])
def test_metal2_on_any_track_passes(track):
    assert strip(3, T.m2_x(track), 1.0, 3.0) == []


def test_off_track_metal2_fails():
    for shift in (-T.grid, T.grid):
        assert any("off the tracks" in f for f in strip(2, T.m2_x(1) + shift, 1.0, 3.0)), shift


def test_odd_width_with_metal2_passes_and_a_larger_multiple_still_binds(tmp_path):
    assert strip(3, T.m2_x(1), 1.0, 3.0) == []
    text = template.DEFAULT.read_text().replace("\nmultiple = 1 ", "\nmultiple = 2 ", 1)
    assert "multiple = 2 " in text
    path = tmp_path / "slice.toml"
    path.write_text(text)
    doubled = template.load(path)
    layout = new_layout(doubled)
    cell = frame(layout, "mcml_probe", 3, doubled).cell
    d.rect(cell, "Metal2", T.m2_x(1) - T.m2_width / 2, 1.0, T.m2_x(1) + T.m2_width / 2, 3.0)
    assert layouts.faults(layout, cell, doubled, ports=()) == ["mcml_probe: 3 sites with Metal2 is not a multiple of 2"]


# METAL4 AND VIA3
def drawing(layer, purpose=None, child=False):
    layout = new_layout(T)
    cell = frame(layout, "mcml_probe", 2, T).cell
    target = cell
    if child:
        target = layout.create_cell("mcml_probe_part")
        cell.insert(db.DCellInstArray(target.cell_index(), db.DTrans()))
    number, datatype = d.LAYERS[layer]
    box = db.DBox(T.m2_x(0) - 0.1, 1.0, T.m2_x(0) + 0.1, 1.3)
    target.shapes(layout.layer(number, datatype if purpose is None else purpose)).insert(box)
    return layouts.faults(layout, cell, T, ports=())


@pytest.mark.parametrize("layer", ["Metal4", "Via3"])
def test_a_cell_drawing_metal4_or_via3_fails(layer):
    message = f"mcml_probe: draws {layer}, which only the tiler draws"
    assert drawing(layer) == [message]
    assert drawing(layer, purpose=d.PIN_PURPOSE) == [message]
    assert drawing(layer, child=True) == [message]


def test_metal3_below_the_columns_passes():
    assert drawing("Metal3") == []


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
    assert pair_cell(T.m2_x(1), T.m2_x(2), T.track_y(6) + reach, T.track_y(6) + reach, bottom) == []
    assert pair_cell(T.m2_x(1), T.m2_x(2), T.track_y(6) + reach - 0.005, T.track_y(6) + reach - 0.005, bottom)


# GENERATOR LIMITS AND THE COMMAND
def test_main_writes_one_gds_per_cell(tmp_path, capsys, monkeypatch):
    # Drawn afresh, not from the session's kept drawings, so that the search line is printed.
    monkeypatch.setattr(layouts, "build", BUILD)
    assert main([str(tmp_path), "mcml_tap", "mcml_fill_1", "mcml_buf_1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert re.match(r"mcml_buf_1: 5 sites, first placement 5, least placement 5, Activ bound 5; \d+ unit positions "
                    r"narrowing, \d+ placing, .*; \d+\.\d s$", lines[2])
    assert re.match(r"layouts: 3 cells in \d+\.\d s$", lines[-1])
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
    for left in (1, 2):
        assert pair_cell(T.m2_x(left), T.m2_x(left + 1), 3.0, 3.0) == [], left
    assert pair_cell(T.m2_x(1), T.m2_x(2), 3.0, 3.0 + pitch) == []
    assert pair_cell(T.m2_x(1), T.m2_x(2), 3.0, 3.0 + pitch + 0.005)


@pytest.mark.parametrize("negative, step", [(1, -1), (4, 2)])     # N one track left, N two tracks right
def test_pair_not_on_the_next_track_right_fails(negative, step):
    assert pair_cell(T.m2_x(2), T.m2_x(negative), 3.0, 3.0) == [f"mcml_probe: A_N is {step} tracks right of A, not 1"]


def test_pair_lengths_either_wire_longer():
    pitch = T.data["pins"]["length_match_pitches"] * T.track_pitch
    step = T.grid
    left, right = T.m2_x(1), T.m2_x(2)
    for longer in ("P", "N"):
        for extra, clean in ((pitch, True), (pitch + step, False)):
            tops = (3.0 + extra, 3.0) if longer == "P" else (3.0, 3.0 + extra)
            found = pair_cell(left, right, *tops)
            assert (found == []) == clean, (longer, extra, found)
            if not clean:
                assert found == ["mcml_probe: A and A_N differ in length by more than " + f"{pitch:g}"]


def test_pair_with_one_member_unlabelled_fails():
    left, right = T.m2_x(1), T.m2_x(2)
    assert pair_cell(left, right, 3.0, 3.0, labels=("A",)) == ["mcml_probe: pair A has no Metal2 pin labelled A_N"]
    assert pair_cell(left, right, 3.0, 3.0, labels=("A_N",)) == ["mcml_probe: pair A has no Metal2 pin labelled A"]


def test_pairs_come_from_the_ports_not_the_labels():
    left, right = T.m2_x(1), T.m2_x(3)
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

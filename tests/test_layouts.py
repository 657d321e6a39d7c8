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


def test_drive_two_is_at_least_as_wide():
    width = {n: drawn(n).cell(n).dbbox().width() for n in ("mcml_buf_1", "mcml_buf_2")}
    assert width["mcml_buf_2"] >= width["mcml_buf_1"]


# THE CHECK ITSELF, JUST INSIDE AND JUST PAST EACH LIMIT
def strip(sites, x, bottom, top, name="mcml_probe"):
    layout = new_layout(T)
    cell = frame(layout, name, sites, T).cell
    d.rect(cell, "Metal2", x - 0.1, bottom, x + 0.1, top)
    return layouts.faults(layout, cell, T)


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


def test_width_off_the_site_fails():
    layout = new_layout(T)
    cell = layout.create_cell("mcml_odd")
    d.rect(cell, "prBoundary", 0, 0, 0.50, T.height)
    assert layouts.faults(layout, cell, T)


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


def pair_cell(left, right, left_top, right_top, bottom=1.0):
    layout = new_layout(T)
    cell = frame(layout, "mcml_probe", 6, T).cell
    d.pin(cell, "Metal2", d.rect(cell, "Metal2", left - 0.1, bottom, left + 0.1, left_top), "A")
    d.pin(cell, "Metal2", d.rect(cell, "Metal2", right - 0.1, bottom, right + 0.1, right_top), "A_N")
    return layouts.faults(layout, cell, T)


def test_pair_on_neighbouring_tracks_p_left_and_matched():
    pitch = T.data["pins"]["length_match_pitches"] * T.track_pitch
    assert pair_cell(T.m2_x(1), T.m2_x(3), 3.0, 3.0) == []
    assert pair_cell(T.m2_x(1), T.m2_x(3), 3.0, 3.0 + pitch) == []
    assert pair_cell(T.m2_x(1), T.m2_x(3), 3.0, 3.0 + pitch + 0.005)
    assert pair_cell(T.m2_x(3), T.m2_x(1), 3.0, 3.0)          # N left of P
    assert pair_cell(T.m2_x(1), T.m2_x(5), 3.0, 3.0)          # a track between them

import klayout.db as db
import pytest

from mcml import devices as d
from mcml import layouts
from mcml import resistor
from mcml import template
from mcml.layouts import place, route
from mcml.layouts import sleepbias as bias

T = template.load()
NAME = bias.NAME


@pytest.fixture(scope="module")
def drawn():
    layout = layouts.build(NAME, T)
    return layout, layout.cell(NAME)


def shapes(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(d.layer(layout, name))).merged()


def edited(tmp_path, old, new):
    text = template.DEFAULT.read_text()
    assert old in text
    path = tmp_path / "slice.toml"
    path.write_text(text.replace(old, new, 1))
    return template.load(path)


def with_band_height(tmp_path, height):
    lines = template.DEFAULT.read_text().splitlines()
    start = lines.index("[nwell]")
    row = next(i for i in range(start, len(lines)) if lines[i].startswith("height"))
    lines[row] = f"height = {height}"
    path = tmp_path / "slice.toml"
    path.write_text("\n".join(lines) + "\n")
    return template.load(path)


# DRAWN CELL
def test_private_nwell_keeps_its_distances(drawn):
    layout, cell = drawn
    um = 1 / layout.dbu
    wells = shapes(layout, cell, "NWell")
    band = wells.interacting(db.Region(db.DBox(0, T.height - 0.01, 1e3, T.height).to_itype(layout.dbu)))
    private = wells - band
    assert private.count() == 1
    assert private.separation_check(band, round(T.nwell_private_space * um)).count() == 0
    box = private.bbox().to_dtype(layout.dbu)
    width = cell.dbbox_per_layer(d.layer(layout, "prBoundary")).width()
    half = T.nwell_private_space / 2
    assert box.left >= half - 1e-9 and box.bottom >= half - 1e-9 and box.right <= width - half + 1e-9


def test_width_is_whole_sites(drawn):
    layout, cell = drawn
    width = cell.dbbox_per_layer(d.layer(layout, "prBoundary")).width()
    assert T.check_cell_width(round(width, 6)) % T.width_multiple == 0


def test_metal2_on_tracks_inside_the_edges(drawn):
    layout, cell = drawn
    assert layouts.faults(layout, cell, T) == []
    for polygon in shapes(layout, cell, "Metal2").each():
        box = polygon.bbox().to_dtype(layout.dbu)
        T.m2_index(round(box.center().x, 6))
        assert T.m2_end_inset - 1e-9 <= box.bottom and box.top <= T.height - T.m2_end_inset + 1e-9


def test_pins_cross_two_free_metal3_tracks(drawn):
    layout, cell = drawn
    pins = db.Region(cell.shapes(layout.layer(d.LAYERS["Metal2"][0], d.PIN_PURPOSE)))
    assert pins.count() == len(bias.PIN_NETS)
    used = layouts.metal3_tracks(layout, cell, T)
    for polygon in pins.each():
        stub = polygon.bbox().to_dtype(layout.dbu)
        assert len(layouts.access_tracks(T, stub, used)) >= T.data["pins"]["min_access"]


# LIMITS
def band_limit():
    """The NWell band height at which the pass PMOS just keeps NW.b1 under the band."""
    device = T.device(bias.DEVICES[bias.PASS_DEVICE][0])
    top = d.snap_up(bias.pass_margin(T) + d.rule("NW_c")) + device.w + d.rule("NW_c")
    return round(T.height - T.nwell_private_space - top, 6)


def test_pass_pmos_fits_exactly_at_the_limit(tmp_path):
    t = with_band_height(tmp_path, band_limit())
    assert bias.pass_unit(t, bias.PASS_DEVICE, 0.0)


def test_pass_pmos_refused_just_past_the_limit(tmp_path):
    t = with_band_height(tmp_path, round(band_limit() + T.grid, 6))
    with pytest.raises(bias.LayoutError, match="too tall"):
        bias.pass_unit(t, bias.PASS_DEVICE, 0.0)


def test_metal2_space_just_under_the_rule_blocks():
    grid = route.Grid(T, [], [], {}, 10.0)
    gap = d.rule("Mn_b")
    grid.lock(grid.m2, 1.0, 0.0, 1.0, "A")
    assert grid.blocked(grid.m2, 1.0, 1.0 + gap, 2.0, "B") == (False, set())
    assert grid.blocked(grid.m2, 1.0, 1.0 + gap - T.grid, 2.0, "B") == (True, set())
    assert grid.blocked(grid.m2, 1.0, 1.0 + gap - T.grid, 2.0, "A") == (False, set())


@pytest.mark.parametrize("offset, track", [(0.1, 6), (-0.1, 4)])
def test_gate_takes_the_nearer_free_track(offset, track):
    centre = d.snap(T.m2_x(5) + offset)
    head = db.DBox(centre - 0.1, 0.0, centre + 0.1, 0.2)
    assert place.gate_column(T, head, {T.m2_x(5)}) == T.m2_x(track)


# BAD INPUT
def test_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError):
        layouts.build(NAME, template.load(tmp_path / "missing.toml"))


def test_missing_role_fails(tmp_path):
    t = edited(tmp_path, "[devices.pass]", "[devices.unused]")
    with pytest.raises(bias.LayoutError, match="devices.pass"):
        layouts.build(NAME, t)


def test_garbled_leg_count_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="legs"):
        edited(tmp_path, "legs = 4", 'legs = "four"')


# RESISTOR
def test_rppd_refuses_a_body_just_under_the_kit_minimum():
    layout = db.Layout()
    cell = layout.create_cell("leg")
    w, l = d.rule("Rppd_a"), d.rule("Rppd_e")
    assert resistor.rppd(cell, w, l).body.width() == pytest.approx(l)
    for narrow, short in ((w - T.grid, l), (w, l - T.grid)):
        with pytest.raises(d.DeviceError):
            resistor.rppd(cell, round(narrow, 6), round(short, 6))


# SCHEMATIC
def test_device_table_follows_the_committed_schematic():
    lines = (template.ROOT / "cells" / f"{NAME}.spice").read_text().splitlines()
    mos = {line.split()[0][2:]: tuple(line.split()[1:5]) for line in lines if line.startswith("XM")}
    assert mos == {name: nets[1:] for name, nets in bias.DEVICES.items()}
    assert sum(line.startswith("XR") for line in lines) == bias.legs(T)

import re

import klayout.db as db
import pytest

from mcml import devices as d
from mcml import layouts, lef, verilog
from mcml import template
from mcml.layouts.frame import frame, new_layout
from mcml.schematics import PORTS

T = template.load()


def parse(text):
    """PIN name -> list of (layer, (x0, y0, x1, y1)), and the SIZE."""
    pins, layer, current = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
            pins[current] = []
        elif words[:1] == ["END"] and current and words[1:2] == [current]:
            current = None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and current:
            pins[current].append((layer, tuple(float(v) for v in words[1:5])))
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text)
    return pins, (float(size.group(1)), float(size.group(2)))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds")
    out = tmp_path_factory.mktemp("lef")
    for name in layouts.generators(T):
        layouts.build(name, T).write(str(gds / f"{name}.gds"))
    lef.write(gds, out, T)
    return out


# PINS ON THEIR TRACKS
def test_every_pin_sits_on_its_track(written):
    cells = [p for p in written.glob("*.lef") if p.stem != T.site_name]
    assert len(cells) >= 6
    for path in cells:
        pins, (width, height) = parse(path.read_text())
        assert height == pytest.approx(T.height)
        assert T.check_cell_width(width)
        for net, shapes in pins.items():
            for layer, (x0, y0, x1, y1) in shapes:
                if layer == "Metal2":
                    k = T.m2_index(round((x0 + x1) / 2, 6))
                    assert 0 <= k < round(width / T.site_width), (path.stem, net, k)
                    if net in ("VRFN", "VRFP"):
                        assert (path.stem, k) == ("mcml_tap", T.tap_straps[net]), (path.stem, net)
                if net in ("VRFN", "VRFP") and layer == "Metal3":
                    want = T.vrfn_y if net == "VRFN" else T.vrfp_y
                    assert (y0 + y1) / 2 == pytest.approx(want), (path.stem, net)
                    assert (x0, x1) == pytest.approx((0.0, width)), (path.stem, net)
                if net in ("VDD", "VSS"):
                    assert (y0 + y1) / 2 == pytest.approx(T.height if net == "VDD" else 0.0)


def test_classes_uses_and_first_line(written):
    buffer = (written / "mcml_buf_1.lef").read_text()
    assert buffer.splitlines()[0].startswith("# written by python3 -m mcml.lef")
    assert "CLASS CORE ;" in buffer and "SITE mcml_site ;" in buffer and "SYMMETRY X Y ;" in buffer
    assert re.search(r"PIN VDD\s+DIRECTION INOUT ;\s+USE POWER ;\s+SHAPE ABUTMENT ;", buffer)
    assert re.search(r"PIN VSS\s+DIRECTION INOUT ;\s+USE GROUND ;\s+SHAPE ABUTMENT ;", buffer)
    assert re.search(r"PIN X\s+DIRECTION OUTPUT ;", buffer)
    assert "CLASS CORE SPACER ;" in (written / "mcml_fill_2.lef").read_text()
    assert "CLASS CORE WELLTAP ;" in (written / "mcml_tap.lef").read_text()
    site = (written / "mcml_site.lef").read_text()
    assert "CLASS CORE ;" in site and "SYMMETRY Y ;" in site and "SIZE 0.480 BY 7.560 ;" in site


def test_pins_follow_the_schematic_order(written):
    pins, _ = parse((written / "mcml_buf_2.lef").read_text())
    assert list(pins) == ["A", "A_N", "X", "X_N", "VRFP", "VRFN", "VDD", "VSS"]


def test_analog_pins_are_inout_analog_and_sleep_a_signal_input(written):
    for path in written.glob("*.lef"):
        text = path.read_text()
        for net in ("IREF", "VRFP", "VRFN"):
            if f"PIN {net}\n" in text:
                assert re.search(rf"PIN {net}\s+DIRECTION INOUT ;\s+USE ANALOG ;", text), (path.stem, net)
    bias = (written / "mcml_sleepbias.lef").read_text()
    assert "PIN IREF" in bias
    assert re.search(r"PIN SLEEP\s+DIRECTION INPUT ;\s+USE SIGNAL ;", bias)


def test_generated_lef_and_verilog_agree_on_directions(written):
    cells = [path.stem for path in written.glob("*.lef") if path.stem != T.site_name]
    assert set(cells) == set(PORTS)
    for cell in cells:
        pins = dict(re.findall(r"^\s*PIN (\S+)\s+DIRECTION (\w+) ;", (written / f"{cell}.lef").read_text(), flags=re.M))
        model = dict((name, way) for way, name in re.findall(r"^\s*(input|output|inout) (\w+);", verilog.model(cell), flags=re.M))
        assert {name: way.lower() for name, way in pins.items()} == model, cell


# BAD INPUT
def test_missing_folder_fails(tmp_path):
    with pytest.raises(lef.LefError, match="not a folder"):
        lef.write(tmp_path / "none", tmp_path / "out", T)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no GDS"):
        lef.write(tmp_path, tmp_path / "out", T)


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "mcml_buf_1.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    with pytest.raises(lef.LefError, match="does not read"):
        lef.write(tmp_path, tmp_path / "out", T)
    assert lef.main([str(tmp_path), str(tmp_path / "out")]) == 1


def test_wrong_top_cell_fails(tmp_path):
    layouts.build("mcml_fill_1", T).write(str(tmp_path / "mcml_fill_2.gds"))
    with pytest.raises(lef.LefError, match="mcml_fill_2.gds has no cell named mcml_fill_2$"):
        lef.write(tmp_path, tmp_path / "out", T)


def cell_with_stub(tmp_path, x, net="A", label=True):
    layout = new_layout(T)
    cell = frame(layout, "mcml_probe", 2, T).cell
    box = d.rect(cell, "Metal2", x - 0.1, 1.0, x + 0.1, 3.0)
    if label:
        d.pin(cell, "Metal2", box, net)
    else:
        d.draw(cell, "Metal2", box, d.PIN_PURPOSE)
    layout.write(str(tmp_path / "mcml_probe.gds"))


@pytest.mark.parametrize("track", [0, 1])
def test_pin_on_any_track_passes(tmp_path, track):
    cell_with_stub(tmp_path, T.m2_x(track))
    lef.write(tmp_path, tmp_path / "out", T)


def test_bias_pin_on_metal2_outside_the_tap_fails(tmp_path):
    cell_with_stub(tmp_path, T.m2_x(T.tap_straps["VRFN"]), net="VRFN")
    with pytest.raises(lef.LefError, match="mcml_probe: pin VRFN is on Metal2 track .*, not on the tap's VRFN strap"):
        lef.write(tmp_path, tmp_path / "out", T)


def tap_with_straps(tmp_path, tracks):
    layout = new_layout(T)
    cell = frame(layout, "mcml_tap", T.tap_sites, T).cell
    for net, track in tracks.items():
        x = T.m2_x(track)
        d.pin(cell, "Metal2", d.rect(cell, "Metal2", x - T.m2_width / 2, 0, x + T.m2_width / 2, T.height), net)
    layout.write(str(tmp_path / "mcml_tap.gds"))


def test_tap_straps_on_their_tracks_pass(tmp_path):
    tap_with_straps(tmp_path, T.tap_straps)
    lef.write(tmp_path, tmp_path / "out", T)


def test_tap_strap_one_track_off_or_swapped_fails(tmp_path):
    vrfn, vrfp = T.tap_straps["VRFN"], T.tap_straps["VRFP"]
    for tracks in ({"VRFN": vrfn - 1, "VRFP": vrfp}, {"VRFN": vrfn + 1, "VRFP": vrfp}, {"VRFN": vrfp, "VRFP": vrfn}):
        tap_with_straps(tmp_path, tracks)
        with pytest.raises(lef.LefError, match="mcml_tap: pin VRF. is on Metal2 track"):
            lef.write(tmp_path, tmp_path / "out", T)


def test_pin_off_the_tracks_fails(tmp_path):
    cell_with_stub(tmp_path, T.m2_x(1) + 0.005)
    with pytest.raises(template.TemplateError, match="off the Metal2 tracks"):
        lef.write(tmp_path, tmp_path / "out", T)


def test_pin_without_a_label_fails(tmp_path):
    cell_with_stub(tmp_path, T.m2_x(1), label=False)
    with pytest.raises(lef.LefError, match="labels none"):
        lef.write(tmp_path, tmp_path / "out", T)


DBU = T.data["units"]["dbu"]


def probe(tmp_path, edit=None, sites=2):
    """A frame with one labelled Metal2 wire, changed by edit(layout, cell) before it is written."""
    layout = new_layout(T)
    cell = frame(layout, "mcml_probe", sites, T).cell
    d.pin(cell, "Metal2", d.rect(cell, "Metal2", T.m2_x(1) - 0.1, 1.0, T.m2_x(1) + 0.1, 3.0), "A")
    if edit:
        edit(layout, cell)
    layout.write(str(tmp_path / "mcml_probe.gds"))
    return tmp_path


def shapes(layout, cell, name, purpose=None):
    number, datatype = d.LAYERS[name]
    return cell.shapes(layout.layer(number, datatype if purpose is None else purpose))


def test_probe_passes(tmp_path):
    lef.write(probe(tmp_path), tmp_path / "out", T)


# BIAS LINES
def move_vrfn(offset):
    def edit(layout, cell):
        bias = T.data["bias"]["layer"]
        for purpose in (None, d.PIN_PURPOSE, d.TEXT_PURPOSE):
            shapes(layout, cell, bias, purpose).clear()
        for net, y in (("VRFN", T.vrfn_y + offset), ("VRFP", T.vrfp_y)):
            box = db.DBox(0, y - T.bias_width / 2, 2 * T.site_width, y + T.bias_width / 2)
            for purpose in (None, d.PIN_PURPOSE):
                shapes(layout, cell, bias, purpose).insert(box)
            shapes(layout, cell, bias, d.TEXT_PURPOSE).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))
    return edit


def test_bias_pin_on_its_line_passes(tmp_path):
    lef.write(probe(tmp_path, move_vrfn(0.0)), tmp_path / "out", T)


@pytest.mark.parametrize("offset", [-DBU, DBU])
def test_bias_pin_one_dbu_off_its_line_fails(tmp_path, offset):
    with pytest.raises(lef.LefError, match="VRFN is at .* off its line"):
        lef.write(probe(tmp_path, move_vrfn(offset)), tmp_path / "out", T)


# PIN SHAPES AND LABELS
def test_pin_with_no_drawn_metal_fails(tmp_path):
    def edit(layout, cell):
        box = d.rect(cell, "Metal2", T.m2_x(3) - 0.1, 1.0, T.m2_x(3) + 0.1, 3.0, d.PIN_PURPOSE)
        shapes(layout, cell, "Metal2", d.TEXT_PURPOSE).insert(db.DText("X", db.DTrans(box.center().x, box.center().y)))
    with pytest.raises(lef.LefError, match="Metal2 pin X is not all drawn metal"):
        lef.write(probe(tmp_path, edit), tmp_path / "out", T)


def test_pin_one_grid_step_past_its_metal_fails(tmp_path):
    def edit(layout, cell):
        d.rect(cell, "Metal2", T.m2_x(3) - 0.1, 1.0, T.m2_x(3) + 0.1, 3.0 - T.grid)
        box = d.rect(cell, "Metal2", T.m2_x(3) - 0.1, 1.0, T.m2_x(3) + 0.1, 3.0, d.PIN_PURPOSE)
        shapes(layout, cell, "Metal2", d.TEXT_PURPOSE).insert(db.DText("X", db.DTrans(box.center().x, box.center().y)))
    with pytest.raises(lef.LefError, match="Metal2 pin X is not all drawn metal"):
        lef.write(probe(tmp_path, edit), tmp_path / "out", T)


def stray_label(x, y):
    def edit(layout, cell):
        shapes(layout, cell, "Metal2", d.TEXT_PURPOSE).insert(db.DText("X", db.DTrans(x, y)))
    return edit


def test_label_with_no_pin_shape_fails(tmp_path):
    with pytest.raises(lef.LefError, match="Metal2 label X has no pin shape"):
        lef.write(probe(tmp_path, stray_label(T.m2_x(3), 2.0)), tmp_path / "out", T)


def test_label_one_dbu_outside_a_pin_shape_fails(tmp_path):
    # A second label on the edge of the wire joins its pin, and one dbu outside it belongs to no pin.
    edge = T.m2_x(1) + 0.1
    with pytest.raises(lef.LefError, match=r"labels \['A', 'X'\]"):
        lef.write(probe(tmp_path, stray_label(edge, 2.0)), tmp_path / "out", T)
    with pytest.raises(lef.LefError, match="Metal2 label X has no pin shape"):
        lef.write(probe(tmp_path, stray_label(edge + DBU, 2.0)), tmp_path / "out", T)


# OUTLINE
def outline(*boxes):
    def edit(layout, cell):
        shapes(layout, cell, "prBoundary").clear()
        for box in boxes:
            shapes(layout, cell, "prBoundary").insert(box)
    return edit


def test_outline_of_two_boxes_fails(tmp_path):
    half = T.site_width
    edit = outline(db.DBox(0, 0, half, T.height), db.DBox(half, 0, 2 * half, T.height))
    with pytest.raises(lef.LefError, match="prBoundary is not one box"):
        lef.write(probe(tmp_path, edit), tmp_path / "out", T)


def test_l_shaped_outline_fails(tmp_path):
    w, h = 2 * T.site_width, T.height
    shape = db.DPolygon([db.DPoint(0, 0), db.DPoint(w, 0), db.DPoint(w, h - T.grid), db.DPoint(w - T.grid, h - T.grid),
                         db.DPoint(w - T.grid, h), db.DPoint(0, h)])
    with pytest.raises(lef.LefError, match="prBoundary is not one box"):
        lef.write(probe(tmp_path, outline(shape)), tmp_path / "out", T)


@pytest.mark.parametrize("dx, dy", [(DBU, 0), (-DBU, 0), (0, DBU), (0, -DBU)])
def test_outline_one_dbu_off_the_origin_fails(tmp_path, dx, dy):
    box = db.DBox(dx, dy, 2 * T.site_width + dx, T.height + dy)
    with pytest.raises(lef.LefError, match="does not start at the origin"):
        lef.write(probe(tmp_path, outline(box)), tmp_path / "out", T)


@pytest.mark.parametrize("step", [-T.grid, T.grid])
def test_height_one_grid_step_off_the_row_fails(tmp_path, step):
    box = db.DBox(0, 0, 2 * T.site_width, T.height + step)
    with pytest.raises(lef.LefError, match="is not the row height"):
        lef.write(probe(tmp_path, outline(box)), tmp_path / "out", T)

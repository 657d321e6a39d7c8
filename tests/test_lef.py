import re

import pytest

from mcml import devices as d
from mcml import layouts, lef
from mcml import template
from mcml.layouts.frame import frame, new_layout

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
    for name in ("mcml_tap", "mcml_fill_1", "mcml_fill_2", "mcml_fill_4", "mcml_buf_1", "mcml_buf_2"):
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
                    assert k % 2 == 1, (path.stem, net, k)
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
    with pytest.raises(lef.LefError, match="no top cell"):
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


def test_pin_on_an_odd_track_passes(tmp_path):
    cell_with_stub(tmp_path, T.m2_x(1))
    lef.write(tmp_path, tmp_path / "out", T)


def test_pin_on_an_even_track_fails(tmp_path):
    cell_with_stub(tmp_path, T.m2_x(2))
    with pytest.raises(lef.LefError, match="keeps free"):
        lef.write(tmp_path, tmp_path / "out", T)


def test_pin_off_the_tracks_fails(tmp_path):
    cell_with_stub(tmp_path, T.m2_x(1) + 0.005)
    with pytest.raises(template.TemplateError, match="off the Metal2 tracks"):
        lef.write(tmp_path, tmp_path / "out", T)


def test_pin_without_a_label_fails(tmp_path):
    cell_with_stub(tmp_path, T.m2_x(1), label=False)
    with pytest.raises(lef.LefError, match="labels none"):
        lef.write(tmp_path, tmp_path / "out", T)


def test_bias_pin_off_its_line_fails(tmp_path):
    layout = new_layout(T)
    cell = frame(layout, "mcml_probe", 2, T).cell
    d.pin(cell, "Metal3", d.rect(cell, "Metal3", 0, 2.0, 0.96, 2.2), "VRFN")
    layout.write(str(tmp_path / "mcml_probe.gds"))
    with pytest.raises(lef.LefError, match="off its line"):
        lef.write(tmp_path, tmp_path / "out", T)

import json

import klayout.db as db
import pytest

from mcml import devices as d
from mcml import layouts
from mcml import pcells
from mcml import template
from mcml.layouts.frame import new_layout

T = template.load()


def contents(layout, cell):
    """Shapes and labels of a cell and its children, keyed by (layer, datatype)."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        labels = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if not region.is_empty() or labels:
            found[(info.layer, info.datatype)] = (region, labels)
    return found


def assert_same(layout, cell, direct_layout, direct_cell):
    ours, theirs = contents(layout, cell), contents(direct_layout, direct_cell)
    assert ours.keys() == theirs.keys()
    for key, (region, labels) in ours.items():
        assert (region ^ theirs[key][0]).is_empty(), f"layer {key} differs"
        assert labels == theirs[key][1], f"labels on {key} differ"


def direct(draw):
    layout = new_layout(T)
    cell = layout.create_cell("direct")
    draw(cell)
    return layout, cell


def fresh():
    return new_layout(T)


# SAME SHAPES AS THE GENERATORS
@pytest.mark.parametrize("name, parameters, draw", [
    ("sg13_lv_nmos", {"w": 1.0, "l": 0.13, "ng": 1}, lambda cell: d.mos(cell, "sg13_lv_nmos", 1.0, 0.13, 1)),
    ("sg13_lv_pmos", {"w": 2.0, "l": 0.13, "ng": 2}, lambda cell: d.mos(cell, "sg13_lv_pmos", 2.0, 0.13, 2)),
    ("ptap", {"width": 1.2, "height": 0.5}, lambda cell: d.ptap(cell, db.DBox(0, 0, 1.2, 0.5))),
    ("ntap", {"width": 0.78, "height": 0.78}, lambda cell: d.ntap(cell, db.DBox(0, 0, 0.78, 0.78))),
    ("via1", {"nx": 2, "ny": 3}, lambda cell: d.via1(cell, 0.0, 0.0, 2, 3)),
    ("via2", {"nx": 4, "ny": 4}, lambda cell: d.via2(cell, 0.0, 0.0, 4, 4)),
])
def test_device_pcell_matches_its_generator(name, parameters, draw):
    layout = fresh()
    cell = pcells.create(layout, name, parameters)
    assert_same(layout, cell, *direct(draw))


def test_buffer_pcell_matches_its_generator():
    layout = fresh()
    cell = pcells.create(layout, "mcml_buf", {"drive": 1})
    assert cell.name == "mcml_buf_1"
    built = layouts.build("mcml_buf_1", T)
    assert_same(layout, cell, built, built.cell("mcml_buf_1"))


def test_a_different_size_gives_different_shapes():
    layout = fresh()
    cell = pcells.create(layout, "sg13_lv_nmos", {"w": 1.0, "l": 0.13, "ng": 1})
    with pytest.raises(AssertionError):
        assert_same(layout, cell, *direct(lambda other: d.mos(other, "sg13_lv_nmos", 1.0, 0.15, 1)))


def test_every_row_cell_generator_has_a_pcell():
    library = pcells.register().layout()
    names = set(library.pcell_names())
    for name in layouts.generators(T):
        family = name.rsplit("_", 1)[0]
        assert name in names or family in pcells.FAMILIES and family in names
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "ptap", "ntap", "via1", "via2"} <= names


def test_library_is_registered_once():
    assert pcells.register() is pcells.register()
    assert db.Library.library_by_name(pcells.LIBRARY) is not None


# REFUSED SIZES
@pytest.mark.parametrize("name, parameters", [
    ("sg13_lv_nmos", {"w": 1.001, "l": 0.13}),         # off the 0.005 grid
    ("sg13_lv_nmos", {"w": 1.0, "l": 0.125}),          # under the kit's 0.13
    ("sg13_lv_pmos", {"w": 0.59, "ng": 2}),            # finger 0.295, under the contacted 0.30
    ("sg13_lv_nmos", {"w": "wide"}),
    ("ptap", {"width": 0.295, "height": 1.0}),
    ("via2", {"nx": 0}),
    ("mcml_buf", {"drive": 3}),
])
def test_bad_size_is_marked_by_klayout_and_raised(name, parameters):
    pcells.register()
    layout = fresh()
    cell = layout.create_cell(name, pcells.LIBRARY, parameters)
    assert not cell.shapes(layout.error_layer()).is_empty()
    with pytest.raises(pcells.PCellError):
        pcells.create(fresh(), name, parameters)


def test_least_sizes_are_drawn():
    layout = fresh()
    pcells.create(layout, "sg13_lv_pmos", {"w": 0.6, "l": 0.13, "ng": 2})
    pcells.create(layout, "ptap", {"width": 0.3, "height": 1.0})


def test_unknown_cell_or_parameter_fails():
    pcells.register()
    assert fresh().create_cell("sg13_lv_nfet", pcells.LIBRARY, {}) is None
    with pytest.raises(pcells.PCellError):
        pcells.create(fresh(), "sg13_lv_nfet")
    with pytest.raises(pcells.PCellError):
        pcells.create(fresh(), "sg13_lv_nmos", {"W": 1.0})


# REFUSALS LIST WHAT IS VALID
def refusal(name, parameters=None):
    with pytest.raises(pcells.PCellError) as caught:
        pcells.create(fresh(), name, parameters)
    message = str(caught.value)
    assert "\n" not in message
    return message


def test_unknown_cell_lists_the_library():
    names = sorted(pcells.register().layout().pcell_names())
    message = refusal("sg13_lv_nfet")
    assert message.endswith(f"it has {', '.join(names)}")
    assert "mcml_buf" in names and "sg13_lv_nmos" in names


def test_unknown_parameter_lists_the_parameters():
    declaration = pcells.register().layout().pcell_declaration("sg13_lv_nmos")
    known = [p.name for p in declaration.get_parameters()]
    assert refusal("sg13_lv_nmos", {"W": 1.0}).endswith(f"its parameters are {', '.join(known)}")
    assert refusal("mcml_buf", {"w": 1.0}).endswith("its parameters are drive")
    assert refusal("mcml_tap", {"drive": 1}).endswith("it takes no parameter")


def drives():
    found = sorted(int(name.rsplit("_", 1)[1]) for name in layouts.generators(T) if name.startswith("mcml_buf_"))
    return found, f"drive is one of {', '.join(map(str, found))}"


@pytest.mark.parametrize("beyond", ["under", "over"])
def test_refused_drive_lists_the_drives(beyond):
    found, listed = drives()
    drive = min(found) - 1 if beyond == "under" else max(found) + 1
    message = refusal("mcml_buf", {"drive": drive})
    assert message.endswith(listed)
    assert f"drive = {drive}" in message


def test_refused_drive_marks_the_error_layer_with_the_drives():
    pcells.register()
    layout = fresh()
    cell = layout.create_cell("mcml_buf", pcells.LIBRARY, {"drive": max(drives()[0]) + 1})
    marks = [shape.text_string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]
    assert drives()[1] in marks[0].splitlines()[0]


@pytest.mark.parametrize("name, parameters", [
    ("sg13_lv_pmos", {"w": 0.59, "ng": 2}),
    ("ptap", {"width": 0.295, "height": 1.0}),
])
def test_refusal_prints_the_contacted_width_without_float_noise(name, parameters):
    least = d.rule("Cnt_a") + 2 * d.rule("Cnt_c")
    message = refusal(name, parameters)
    assert f" {least:g}" in message
    assert "0000000" not in message and "9999999" not in message


# KIT DEFAULTS
def test_kit_defaults_are_read():
    values = pcells.kit_defaults()
    assert values["nmos_defL"] == pytest.approx(0.13)
    declaration = pcells.register().layout().pcell_declaration("sg13_lv_nmos")
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    assert defaults["l"] == pytest.approx(values["nmos_defL"]) and defaults["ng"] == 1


def test_missing_or_garbled_kit_defaults_fail(tmp_path):
    with pytest.raises(pcells.PCellError):
        pcells.kit_defaults(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"techParams": {"nmos_defW": "wide"}}))
    with pytest.raises(pcells.PCellError):
        pcells.kit_defaults(garbled)


# SAMPLER
def test_sampler_writes_every_pcell(tmp_path):
    out = tmp_path / "sampler.gds"
    assert pcells.main([str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    names = {cell.name for cell in layout.each_cell()}
    assert {"sg13_lv_nmos", "mcml_buf_1", "mcml_buf_2", "mcml_tap", "mcml_sleepbias"} <= names

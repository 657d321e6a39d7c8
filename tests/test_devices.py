import klayout.db as db
import pytest

from mcml import devices as d
from mcml.devices import DeviceError


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def area(layout, cell, *names):
    region = db.Region(cell.shapes(d.layer(layout, names[0])))
    for name in names[1:]:
        region &= db.Region(cell.shapes(d.layer(layout, name)))
    return region.area() * layout.dbu ** 2


# GATE AREA
@pytest.mark.parametrize("model, w, l, ng", [
    ("sg13_lv_nmos", 1.0, 0.13, 1),
    ("sg13_lv_nmos", 2.0, 0.5, 4),
    ("sg13_lv_pmos", 0.5, 0.2, 1),
    ("sg13_lv_pmos", 3.0, 1.0, 3),
])
def test_gate_area_is_w_times_l(model, w, l, ng):
    layout, cell = fresh()
    device = d.mos(cell, model, w, l, ng, at=(0.5, 0.5))
    assert area(layout, cell, "GatPoly", "Activ") == pytest.approx(w * l, abs=1e-6)
    assert len(device.gates) == ng and len(device.regions) == ng + 1


def test_pmos_has_implant_and_well_and_nmos_has_none():
    layout, cell = fresh()
    p = d.mos(cell, "sg13_lv_pmos", 1.0, 0.13)
    assert (p.implant & p.activ) == p.activ and (p.nwell & p.activ) == p.activ
    layout, cell = fresh()
    d.mos(cell, "sg13_lv_nmos", 1.0, 0.13)
    assert area(layout, cell, "pSD") == 0 and area(layout, cell, "NWell") == 0


def test_separate_and_grouped_heads():
    layout, cell = fresh()
    assert len(d.mos(cell, "sg13_lv_nmos", 2.0, 0.13, 2, joined=False).heads) == 2
    assert len(d.mos(cell, "sg13_lv_nmos", 2.0, 0.5, 4, at=(5.0, 0.0), joined=2).heads) == 2
    with pytest.raises(DeviceError, match="groups"):
        d.mos(cell, "sg13_lv_nmos", 3.0, 0.5, 3, at=(10.0, 0.0), joined=2)


@pytest.mark.parametrize("fingers", [3, 4])
def test_alternate_heads_sit_above_for_even_fingers_and_below_for_odd(fingers):
    layout, cell = fresh()
    mos = d.mos(cell, "sg13_lv_nmos", 3.0 * fingers, 0.13, fingers, joined=False, head="alternate")
    assert [head.bottom >= mos.activ.top for head in mos.heads] == [i % 2 == 0 for i in range(fingers)]
    assert [head.top <= mos.activ.bottom for head in mos.heads] == [i % 2 == 1 for i in range(fingers)]
    assert mos.extent.bottom <= min(head.bottom for head in mos.heads)


def test_alternate_heads_refuse_a_shared_gate():
    layout, cell = fresh()
    with pytest.raises(DeviceError, match="gate of its own"):
        d.mos(cell, "sg13_lv_nmos", 6.0, 0.13, 2, head="alternate")


# A finger of 0.64 um is the narrowest whose strips reach the Metal1 minimum area unstretched.
@pytest.mark.parametrize("finger, refused", [(0.64, False), (0.635, True), (1.0, False), (0.3, True)])
def test_alternate_heads_refuse_short_strips(finger, refused):
    layout, cell = fresh()
    if refused:
        with pytest.raises(DeviceError, match=f"finger width {finger:g} needs longer strips"):
            d.mos(cell, "sg13_lv_nmos", 2 * finger, 0.13, 2, joined=False, head="alternate")
    else:
        mos = d.mos(cell, "sg13_lv_nmos", 2 * finger, 0.13, 2, joined=False, head="alternate")
        assert all(strip.area() >= d.rule("M1_d") - 1e-9 for strip in mos.regions)


# SIZES THE GENERATORS REFUSE
@pytest.mark.parametrize("w, l, ng, match", [
    (1.003, 0.13, 1, "off the"),                 # width off the 0.005 grid
    (1.0, 0.132, 1, "off the"),                  # length off the grid
    (1.0, 0.125, 1, "under the kit minimum"),    # just under Gat.a1
    (0.295, 0.13, 1, "takes a contact"),         # just under a contacted finger
    (0.1, 0.13, 1, "under the kit minimum"),     # under Act.a
    (1.0, 0.13, 3, "off the grid"),              # w / ng = 0.333...
])
def test_refuses_bad_sizes(w, l, ng, match):
    layout, cell = fresh()
    with pytest.raises(DeviceError, match=match):
        d.mos(cell, "sg13_lv_nmos", w, l, ng)


def test_smallest_sizes_pass():
    layout, cell = fresh()
    d.mos(cell, "sg13_lv_nmos", 0.3, 0.13)
    d.mos(cell, "sg13_lv_pmos", 0.3, 0.13, at=(2.0, 0.0))


def test_refuses_unknown_model_and_off_grid_place():
    layout, cell = fresh()
    with pytest.raises(DeviceError, match="unknown model"):
        d.mos(cell, "sg13_hv_nmos", 1.0, 0.45)
    with pytest.raises(DeviceError, match="off the"):
        d.mos(cell, "sg13_lv_nmos", 1.0, 0.13, at=(0.001, 0.0))


# TIES AND VIAS
def test_ties_refuse_a_box_too_small():
    layout, cell = fresh()
    d.ptap(cell, db.DBox(0, 0, 0.3, 0.41))
    with pytest.raises(DeviceError):
        d.ptap(cell, db.DBox(2, 0, 2.29, 1.0))
    with pytest.raises(DeviceError):
        d.ntap(cell, db.DBox(4, 0, 4.3, 0.4))    # 0.12 um2, under Act.d


def test_via_arrays_space_wider_above_three_by_three():
    layout, cell = fresh()
    small = d.via1(cell, 0.0, 0.0, 3, 3)
    large = d.via1(cell, 5.0, 0.0, 4, 4)
    assert len(small.cuts) == 9 and len(large.cuts) == 16
    assert small.cuts[1].bottom - small.cuts[0].top == pytest.approx(d.rule("V1_b"))
    assert large.cuts[1].bottom - large.cuts[0].top == pytest.approx(d.rule("V1_b1"))


def test_single_via_fits_a_metal2_track():
    layout, cell = fresh()
    via = d.via1(cell, 0.24, 1.0, m2="v")
    assert via.upper.width() == pytest.approx(0.20)
    assert d.via2(cell, 0.24, 3.0, m3="h").upper.height() == pytest.approx(0.20)


# KIT RULES
def test_missing_or_garbled_rule_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="missing"):
        d.rules(tmp_path / "none.json")
    garbled = tmp_path / "rules.json"
    garbled.write_text("{not json")
    with pytest.raises(DeviceError, match="does not hold"):
        d.rules(garbled)

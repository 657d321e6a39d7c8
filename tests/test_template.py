import math
import os
import re
from pathlib import Path

import pytest

from mcml import devices as d
from mcml import template
from mcml.template import TemplateError


def variant(tmp_path, pattern, replacement):
    text = template.DEFAULT.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, pattern
    path = tmp_path / "slice.toml"
    path.write_text(changed)
    return path


def test_project_template_loads():
    t = template.load()
    assert t.height == pytest.approx(t.tracks * t.track_pitch)
    assert t.check_cell_width(t.tap_sites * t.site_width) == t.tap_sites


# MISSING AND GARBLED
def test_missing_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="missing"):
        template.load(tmp_path / "none.toml")


def test_garbled_value_fails():
    with pytest.raises(TemplateError, match="not a number"):
        template.load("tests/cases/template/garbled_height.toml")


def test_broken_syntax_fails():
    with pytest.raises(TemplateError, match="does not parse"):
        template.load("tests/cases/template/broken_syntax.toml")


def test_missing_section_fails(tmp_path):
    with pytest.raises(TemplateError, match=r"\[bias\]"):
        template.load(variant(tmp_path, r"^\[bias\]", "[biasing]"))


# HEIGHT
def test_height_off_track_pitch_fails(tmp_path):
    path = variant(tmp_path, r"^height = 7\.56", "height = 7.565")
    with pytest.raises(TemplateError, match="multiple of the track pitch"):
        template.load(path)


def test_height_disagreeing_with_tracks_fails(tmp_path):
    with pytest.raises(TemplateError, match="tracks"):
        template.load(variant(tmp_path, r"^height = 7\.56", "height = 7.14"))


def test_smaller_multiple_of_pitch_loads(tmp_path):
    path = variant(tmp_path, r"^tracks = 18", "tracks = 17")
    path.write_text(path.read_text().replace("height = 7.56", "height = 7.14"))
    assert template.load(path).height == pytest.approx(7.14)


# WIDTHS
def test_width_just_off_site_fails():
    t = template.load()
    assert t.check_cell_width(0.96) == 2
    with pytest.raises(TemplateError, match="multiple of the site width"):
        t.check_cell_width(0.965)
    with pytest.raises(TemplateError, match="multiple of the site width"):
        t.check_cell_width(0.955)


def test_slice_just_over_bound_fails():
    t = template.load()
    assert t.check_slice_width(39.84) == 39.84
    with pytest.raises(TemplateError, match="latch-up"):
        t.check_slice_width(40.32)


def test_slice_bound_over_twice_latchup_fails(tmp_path):
    with pytest.raises(TemplateError, match="twice the latch-up"):
        template.load(variant(tmp_path, r"^max_slice = 40\.0", "max_slice = 40.005"))


def test_sites_round_up_to_whole_sites():
    t = template.load()
    assert t.width_multiple == 1
    assert t.sites_for(0.96) == 2
    assert t.sites_for(0.965) == 3
    assert t.sites_for(1.44) == 3


def test_sites_round_up_to_a_larger_multiple(tmp_path):
    t = template.load(variant(tmp_path, r"^multiple = 1", "multiple = 2"))
    assert t.sites_for(0.96) == 2
    assert t.sites_for(0.965) == 4


# NWELL AND TRACKS
def test_nwell_just_under_minimum_fails(tmp_path):
    with pytest.raises(TemplateError, match="min_height"):
        template.load(variant(tmp_path, r"^height = 2\.10", "height = 1.695"))


def test_nwell_at_minimum_loads(tmp_path):
    assert template.load(variant(tmp_path, r"^height = 2\.10", "height = 1.70")).nwell_height == pytest.approx(1.70)


def test_bias_track_on_rail_fails(tmp_path):
    with pytest.raises(TemplateError, match="rail"):
        template.load(variant(tmp_path, r"^vrfn_track = 2", "vrfn_track = 0"))


def test_metal2_tracks():
    t = template.load()
    assert t.m2_x(0) == pytest.approx(0.24)
    assert t.m2_index(1.68) == 3
    assert t.m2_index(1.20) == 2
    with pytest.raises(TemplateError, match="off the Metal2 tracks"):
        t.m2_index(1.70)


def test_first_row_orientation(tmp_path):
    assert template.load().first_row == "R0"
    with pytest.raises(TemplateError, match="neither R0 nor MX"):
        template.load(variant(tmp_path, r'^first = "R0"', 'first = "R90"')).first_row


def test_device_counts_must_be_whole(tmp_path):
    for pattern, text in ((r"^legs = 4", "legs = 0"), (r"^legs = 4", "legs = 2.5"), (r"^ng = 1", "ng = 0")):
        with pytest.raises(TemplateError, match="positive whole number"):
            template.load(variant(tmp_path, pattern, text))


def test_drive_scales_fingers_or_width(tmp_path):
    t = template.load()
    tail, pair = t.device("tail", 2), t.device("pair", 2)
    assert (tail.w, tail.ng) == (2 * t.device("tail").w, 2 * t.device("tail").ng)
    assert (pair.w, pair.ng) == (2 * t.device("pair").w, t.device("pair").ng)
    with pytest.raises(TemplateError, match="neither width nor fingers"):
        template.load(variant(tmp_path, r'^scale = "fingers"', 'scale = "both"'))


def test_tiler_orients_only_r0_and_mx(tmp_path):
    assert template.load().tiler_orients == ("R0", "MX")
    with pytest.raises(TemplateError, match="R0 and MX only"):
        template.load(variant(tmp_path, r'^tiler_orients = .*$', 'tiler_orients = ["R0", "MY"]')).tiler_orients


# JUST PAST EACH LIMIT
def variants(tmp_path, *changes):
    text = template.DEFAULT.read_text()
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
        assert count == 1, pattern
    path = tmp_path / "slice.toml"
    path.write_text(text)
    return path


def number(value):
    return f"{round(value, 6)!r}"


def test_nwell_filling_the_row_fails(tmp_path):
    t = template.load()
    with pytest.raises(TemplateError, match="fills the whole row"):
        template.load(variant(tmp_path, r"^height = 2\.10", f"height = {number(t.height)}"))
    under = template.load(variant(tmp_path, r"^height = 2\.10", f"height = {number(t.height - t.grid)}"))
    assert under.nwell_height == pytest.approx(t.height - t.grid)


def test_bias_lines_on_one_track_fail(tmp_path):
    t = template.load()
    with pytest.raises(TemplateError, match="share a track"):
        template.load(variant(tmp_path, r"^vrfn_track = 2", f"vrfn_track = {t.vrfp_track}"))
    with pytest.raises(TemplateError, match="share a track"):
        template.load(variant(tmp_path, r"^vrfp_track = 16", f"vrfp_track = {t.vrfn_track}"))


def test_metal2_pitch_just_off_the_site_width_fails(tmp_path):
    t = template.load()
    assert t.m2_pitch == t.site_width
    for pitch in (t.site_width - t.grid, t.site_width + t.grid):
        with pytest.raises(TemplateError, match="differs from the site width"):
            template.load(variant(tmp_path, r"^pitch = 0\.48", f"pitch = {number(pitch)}"))


def test_device_size_just_off_the_grid_fails(tmp_path):
    t = template.load()
    dbu = t.data["units"]["dbu"]
    pair = t.devices["pair"]
    for key, value in (("w", pair.w), ("l", pair.l)):
        pattern = rf"^{key} = {re.escape(str(value))}$"
        on = template.load(variant(tmp_path, pattern, f"{key} = {number(value + t.grid)}"))
        assert getattr(on.devices["pair"], key) == pytest.approx(value + t.grid)
        for off in (value - dbu, value + dbu):
            with pytest.raises(TemplateError, match="devices.pair has a size off the grid"):
                template.load(variant(tmp_path, pattern, f"{key} = {number(off)}"))


@pytest.mark.parametrize("short", ["lu_a", "lu_b"])
def test_slice_bound_against_the_shorter_latchup_distance(tmp_path, short):
    t = template.load()
    half = t.max_slice / 2
    long = "lu_b" if short == "lu_a" else "lu_a"
    far = (rf"^{long} = .*$", f"{long} = {number(half + 5.0)}")
    inside = template.load(variants(tmp_path, far, (rf"^{short} = .*$", f"{short} = {number(half)}")))
    assert inside.max_slice == t.max_slice
    with pytest.raises(TemplateError, match="twice the latch-up"):
        template.load(variants(tmp_path, far, (rf"^{short} = .*$", f"{short} = {number(half - t.grid)}")))


# OUTPUT WINDOW AND OUTSIDE REFERENCE
@pytest.mark.parametrize("pattern, replacement", [(r"^window_high = 0\.03", "window_high = 0.0"),
                                                  (r"^window_low = 0\.24", "window_low = 0.03"),
                                                  (r"^window_low = 0\.24", "window_low = 0.30")])
def test_window_outside_the_swing_fails(tmp_path, pattern, replacement):
    with pytest.raises(TemplateError, match="window"):
        template.load(variant(tmp_path, pattern, replacement))


def test_window_just_inside_the_swing_loads(tmp_path):
    path = variant(tmp_path, r"^window_low = 0\.24", "window_low = 0.295")
    assert template.load(path).data["operating"]["window_low"] == pytest.approx(0.295)


@pytest.mark.parametrize("replacement, message", [("vref = 0.0", "not between"), ("vref = 1.08", "not between"),
                                                  ("vref = \"0.3\"", "not a number"), ("volts = 0.3", "missing")])
def test_bad_reference_voltage_fails(tmp_path, replacement, message):
    with pytest.raises(TemplateError, match=message):
        template.load(variant(tmp_path, r"^vref = 0\.2965", replacement))


def test_reference_voltage_just_under_the_slow_supply_loads(tmp_path):
    assert template.load(variant(tmp_path, r"^vref = 0\.2965", "vref = 1.075")).data["reference"]["vref"] == 1.075


# METAL4 COLUMNS
def in_section(tmp_path, section, key, line):
    """The project template with one key of one section replaced by line, or dropped for line = ''."""
    text = template.DEFAULT.read_text()
    start = text.index(f"\n[{section}]\n")
    end = text.find("\n[", start + 1)
    body, count = re.subn(rf"^{key} = .*$", line, text[start:end], count=1, flags=re.M)
    assert count == 1, (section, key)
    path = tmp_path / "slice.toml"
    path.write_text(text[:start] + body + text[end:])
    return path


def tech_lef_metal4():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    block = re.search(r"^LAYER Metal4\n(.*?)^END Metal4", path.read_text(), flags=re.M | re.S).group(1)
    return {key: float(re.search(rf"^\s*{key}\s+([\d.]+)\s*;", block, flags=re.M).group(1)) for key in ("PITCH", "WIDTH")}


def test_metal4_follows_the_kit():
    t = template.load()
    kit = tech_lef_metal4()
    assert (t.m4_pitch, t.m4_width) == pytest.approx((kit["PITCH"], kit["WIDTH"]))
    assert t.data["metal4"]["space"] == pytest.approx(d.rule("Mn_b"))
    assert t.m4_width >= d.rule("Mn_a")
    assert t.m4_x(3) == pytest.approx(t.m4_offset + 3 * t.m4_pitch)


def test_missing_or_wrong_metal4_layer_fails(tmp_path):
    with pytest.raises(TemplateError, match="metal4.layer is missing"):
        template.load(in_section(tmp_path, "metal4", "layer", ""))
    with pytest.raises(TemplateError, match="go on Metal4"):
        template.load(in_section(tmp_path, "metal4", "layer", 'layer = "Metal3"'))
    with pytest.raises(TemplateError, match=r"\[metal4\]"):
        template.load(variant(tmp_path, r"^\[metal4\]", "[metal_4]"))


def test_metal4_pitch_just_under_width_plus_space_fails(tmp_path):
    t = template.load()
    least = t.m4_width + t.data["metal4"]["space"]
    assert template.load(in_section(tmp_path, "metal4", "pitch", f"pitch = {number(least)}")).m4_pitch == pytest.approx(least)
    with pytest.raises(TemplateError, match="under width"):
        template.load(in_section(tmp_path, "metal4", "pitch", f"pitch = {number(least - t.grid)}"))


def test_metal4_offset_just_past_the_slice_edge_fails(tmp_path):
    t = template.load()
    half = t.m4_width / 2
    assert template.load(in_section(tmp_path, "metal4", "offset", f"offset = {number(half)}")).m4_x(0) == pytest.approx(half)
    with pytest.raises(TemplateError, match="past the left edge"):
        template.load(in_section(tmp_path, "metal4", "offset", f"offset = {number(half - t.grid)}"))


@pytest.mark.parametrize("key", ["pitch", "offset", "width", "space"])
def test_metal4_value_off_the_grid_fails(tmp_path, key):
    t = template.load()
    value = t.data["metal4"][key] + t.data["units"]["dbu"]
    with pytest.raises(TemplateError, match=f"metal4.{key} = .* is off the"):
        template.load(in_section(tmp_path, "metal4", key, f"{key} = {number(value)}"))


@pytest.mark.parametrize("key", ["width", "space"])
def test_metal4_width_or_space_of_zero_fails(tmp_path, key):
    t = template.load()
    assert template.load(in_section(tmp_path, "metal4", key, f"{key} = {number(t.grid)}"))
    with pytest.raises(TemplateError, match="must be positive"):
        template.load(in_section(tmp_path, "metal4", key, f"{key} = 0.0"))


def test_every_pair_of_columns_is_on_neighbouring_tracks():
    t = template.load()
    pairs = [name for name in t.columns if f"{name}_N" in t.columns]
    assert pairs
    for name in pairs:
        assert t.columns[f"{name}_N"] == t.columns[name] + 1, name


def test_rail_driven_controls_take_one_column_each():
    # RESET_B and SCE run up the slices as CMOS signals and each cell makes its own complement; SLEEP
    # reaches only the bias cell.
    columns = template.load().columns
    assert {"RESET_B", "SCE"} <= set(columns)
    assert not {"RESET_B_N", "SCE_N", "RST", "RST_N", "SE", "SE_N", "SLEEP"} & set(columns)


def test_columns_sharing_a_track_fail(tmp_path):
    t = template.load()
    with pytest.raises(TemplateError, match="columns CLK and CLK_N share track"):
        template.load(variant(tmp_path, r"^CLK_N = .*$", f"CLK_N = {t.columns['CLK']}"))
    with pytest.raises(TemplateError, match="columns CLK and OUT_TC share track"):
        template.load(variant(tmp_path, r"^OUT_TC = .*$", f"OUT_TC = {t.columns['CLK']}"))


@pytest.mark.parametrize("positive, negative, clean", [(27, 26, False),     # N one track left of P
                                                       (26, 28, False),     # N two tracks right
                                                       (26, 27, True)])
def test_n_column_must_be_next_right_of_its_p(tmp_path, positive, negative, clean):
    path = variants(tmp_path, (r"^Q3 = .*$", f"Q3 = {positive}"), (r"^Q3_N = .*$", f"Q3_N = {negative}"))
    if clean:
        assert template.load(path).columns["Q3_N"] == negative
    else:
        with pytest.raises(TemplateError, match="Q3_N .* is not the next track right of Q3"):
            template.load(path)


def test_n_column_without_its_p_fails(tmp_path):
    with pytest.raises(TemplateError, match="column CE_N has no column CE"):
        template.load(variant(tmp_path, r"^CE = ", "CLOCK_ENABLE = "))


def test_column_one_track_past_the_widest_slice_fails(tmp_path):
    t = template.load()
    sites = math.floor(t.max_slice / t.site_width + 1e-9)
    last = max(k for k in range(2 * sites) if t.m4_x(k) + t.m4_width / 2 <= sites * t.site_width + 1e-9)
    assert template.load(variant(tmp_path, r"^OUT_TC = .*$", f"OUT_TC = {last}")).columns["OUT_TC"] == last
    with pytest.raises(TemplateError, match="outside a slice of at most"):
        template.load(variant(tmp_path, r"^OUT_TC = .*$", f"OUT_TC = {last + 1}"))


@pytest.mark.parametrize("value", ['"zero"', "0.0", "-1", "true"])
def test_garbled_column_fails(tmp_path, value):
    with pytest.raises(TemplateError, match="columns.CLK = .* is not a track index"):
        template.load(variant(tmp_path, r"^CLK = .*$", f"CLK = {value}"))


# TAP TRACKS
def test_tap_keeps_its_strap_tracks():
    t = template.load()
    assert t.tap_straps == {"VRFN": 1, "VRFP": 3}
    assert set(t.drop_tracks).isdisjoint(t.tap_straps.values())


def test_strap_one_track_past_the_tap_fails(tmp_path):
    t = template.load()
    last = t.tap_sites - 1
    assert template.load(in_section(tmp_path, "tap", "vrfp_strap", f"vrfp_strap = {last}")).tap_straps["VRFP"] == last
    with pytest.raises(TemplateError, match=f"vrfp_strap = {last + 1} is not a track of the {t.tap_sites}-site tap"):
        template.load(in_section(tmp_path, "tap", "vrfp_strap", f"vrfp_strap = {last + 1}"))


def test_drop_track_one_past_the_tap_fails(tmp_path):
    t = template.load()
    last = t.tap_sites - 1
    moved = (r"^vrfp_strap = .*$", "vrfp_strap = 2")
    path = variants(tmp_path, moved, (r"^drop_tracks = .*$", f"drop_tracks = [0, {last}]"))
    assert template.load(path).drop_tracks == (0, last)
    with pytest.raises(TemplateError, match=f"drop_tracks = {last + 1} is not a track of the {t.tap_sites}-site tap"):
        template.load(variants(tmp_path, moved, (r"^drop_tracks = .*$", f"drop_tracks = [0, {last + 1}]")))


@pytest.mark.parametrize("key, line", [("vrfp_strap", "vrfp_strap = 1"), ("vrfn_strap", "vrfn_strap = 3")])
def test_straps_sharing_a_track_fail(tmp_path, key, line):
    with pytest.raises(TemplateError, match="straps share a track"):
        template.load(in_section(tmp_path, "tap", key, line))


@pytest.mark.parametrize("line", ["drop_tracks = [0, 1]", "drop_tracks = [3]"])
def test_drop_track_on_a_strap_fails(tmp_path, line):
    with pytest.raises(TemplateError, match="takes a strap track"):
        template.load(in_section(tmp_path, "tap", "drop_tracks", line))


@pytest.mark.parametrize("key, line, message", [("vrfn_strap", 'vrfn_strap = "one"', "not a track index"),
                                                ("vrfn_strap", "", "tap.vrfn_strap is missing"),
                                                ("drop_tracks", "drop_tracks = []", "at least one track"),
                                                ("drop_tracks", "drop_tracks = 0", "at least one track"),
                                                ("drop_tracks", "drop_tracks = [0.5]", "not a track index")])
def test_garbled_tap_tracks_fail(tmp_path, key, line, message):
    with pytest.raises(TemplateError, match=message):
        template.load(in_section(tmp_path, "tap", key, line))

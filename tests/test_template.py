import re

import pytest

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


def test_sites_round_up_to_multiple():
    t = template.load()
    assert t.sites_for(0.96) == 2
    assert t.sites_for(0.97) == 4
    assert t.sites_for(1.44) == 4


# NWELL AND TRACKS
def test_nwell_just_under_minimum_fails(tmp_path):
    with pytest.raises(TemplateError, match="min_height"):
        template.load(variant(tmp_path, r"^height = 2\.10", "height = 1.695"))


def test_nwell_at_minimum_loads(tmp_path):
    assert template.load(variant(tmp_path, r"^height = 2\.10", "height = 1.70")).nwell_height == pytest.approx(1.70)


def test_bias_track_on_rail_fails(tmp_path):
    with pytest.raises(TemplateError, match="rail"):
        template.load(variant(tmp_path, r"^vrfn_track = 2", "vrfn_track = 0"))


def test_column_on_cell_track_fails(tmp_path):
    with pytest.raises(TemplateError, match="column track"):
        template.load(variant(tmp_path, r"^CLK = 2", "CLK = 3"))


def test_columns_sharing_a_track_fail(tmp_path):
    with pytest.raises(TemplateError, match="share"):
        template.load(variant(tmp_path, r"^CLK_N = 4", "CLK_N = 2"))


def test_metal2_tracks_and_parity():
    t = template.load()
    assert t.m2_x(0) == pytest.approx(0.24)
    assert t.m2_index(1.68) == 3
    assert t.free_track(3) and not t.free_track(2)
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


def test_tiler_keeps_cells_off_the_column_tracks(tmp_path):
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

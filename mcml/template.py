import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "tech" / "slice.toml"
RESISTORS = ("rppd", "rhigh")


class TemplateError(ValueError):
    pass


def _on(value, step, eps=1e-6):
    return abs(value / step - round(value / step)) < eps


def _number(table, key, where):
    if key not in table:
        raise TemplateError(f"{where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TemplateError(f"{where}.{key} is not a number: {value!r}")
    return float(value)


def _track(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise TemplateError(f"{where} = {value!r} is not a track index")
    return value


def _section(data, name):
    if not isinstance(data.get(name), dict):
        raise TemplateError(f"section [{name}] is missing")
    return data[name]


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    ng: int
    scale: str = "width"
    legs: int = 1                       # equal resistor legs in series


@dataclass(frozen=True)
class Template:
    data: dict
    grid: float
    site_name: str
    site_width: float
    height: float
    track_pitch: float
    tracks: int
    rail_width: float
    nwell_height: float
    nwell_overhang: float
    nwell_private_space: float
    bias_width: float
    vrfn_track: int
    vrfp_track: int
    m2_pitch: float
    m2_offset: float
    m2_width: float
    m2_end_inset: float
    m4_layer: str
    m4_pitch: float
    m4_offset: float
    m4_width: float
    columns: dict
    tap_straps: dict                    # bias net -> Metal2 track of the tap
    drop_tracks: tuple                  # tap tracks kept empty for the stripe drops
    width_multiple: int
    tap_sites: int
    fill_sites: tuple
    max_slice: float
    devices: dict

    # TRACKS
    def track_y(self, index):
        return round(index * self.track_pitch, 6)

    def m2_x(self, index):
        return round(self.m2_offset + index * self.m2_pitch, 6)

    def m2_index(self, x):
        index = (x - self.m2_offset) / self.m2_pitch
        if not _on(x - self.m2_offset, self.m2_pitch):
            raise TemplateError(f"x = {x} is off the Metal2 tracks")
        return round(index)

    def m4_x(self, index):
        """Centre of a Metal4 track, counted from the left edge of a slice."""
        return round(self.m4_offset + index * self.m4_pitch, 6)

    @property
    def first_row(self):
        first = self.data.get("rows", {}).get("first")
        if first not in ("R0", "MX"):
            raise TemplateError(f"rows.first = {first!r} is neither R0 nor MX")
        return first

    @property
    def tiler_orients(self):
        orients = self.data.get("rows", {}).get("tiler_orients")
        if not isinstance(orients, list) or not orients or not set(orients) <= {"R0", "MX"}:
            raise TemplateError(f"rows.tiler_orients = {orients!r} must list R0 and MX only")
        return tuple(orients)

    @property
    def nwell_bottom(self):
        return round(self.height - self.nwell_height, 6)

    @property
    def vrfn_y(self):
        return self.track_y(self.vrfn_track)

    @property
    def vrfp_y(self):
        return self.track_y(self.vrfp_track)

    # WIDTHS
    def sites_for(self, width):
        """Sites that hold a drawing this wide, rounded up to the width multiple."""
        sites = math.ceil(width / self.site_width - 1e-9)
        return sites + (-sites) % self.width_multiple

    def check_cell_width(self, width):
        if width <= 0 or not _on(width, self.site_width):
            raise TemplateError(f"cell width {width} is not a multiple of the site width {self.site_width}")
        return round(width / self.site_width)

    def check_slice_width(self, width):
        self.check_cell_width(width)
        if width > self.max_slice + 1e-9:
            raise TemplateError(f"slice width {width} is over the latch-up bound {self.max_slice}")
        return width

    def device(self, role, drive=1):
        base = self.devices[role]
        fingers = base.ng * drive if base.scale == "fingers" else base.ng
        return Device(base.model, round(base.w * drive, 6), base.l, fingers, base.scale, base.legs)


def load(path=None):
    path = Path(path or DEFAULT)
    if not path.is_file() and path == DEFAULT:
        raise TemplateError(f"{path} is missing; mcml reads tech/slice.toml of its checkout, so install it "
                            "with pip install -e . from the checkout")
    if not path.is_file():
        raise TemplateError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path} does not parse: {error}") from None

    units, site = _section(data, "units"), _section(data, "site")
    grid = _number(units, "grid", "units")
    site_width = _number(site, "width", "site")
    pitch = _number(site, "track_pitch", "site")
    tracks = int(_number(site, "tracks", "site"))
    height = _number(site, "height", "site")

    # GRID AND SITE
    for where, value in (("site.width", site_width), ("site.height", height), ("site.track_pitch", pitch)):
        if value <= 0 or not _on(value, grid):
            raise TemplateError(f"{where} = {value} is off the {grid} grid")
    if not _on(height, pitch):
        raise TemplateError(f"site.height = {height} is not a multiple of the track pitch {pitch}")
    if abs(height - tracks * pitch) > 1e-6:
        raise TemplateError(f"site.height = {height} is not tracks * track_pitch = {tracks * pitch:g}")

    rails, nwell, bias = _section(data, "rails"), _section(data, "nwell"), _section(data, "bias")
    metal2, widths, latchup = _section(data, "metal2"), _section(data, "widths"), _section(data, "latchup")

    # NWELL
    nwell_height = _number(nwell, "height", "nwell")
    if nwell_height < _number(nwell, "min_height", "nwell") - 1e-9:
        raise TemplateError(f"nwell.height = {nwell_height} is under nwell.min_height")
    if nwell_height >= height:
        raise TemplateError("nwell.height fills the whole row")

    # BIAS TRACKS
    vrfn, vrfp = int(_number(bias, "vrfn_track", "bias")), int(_number(bias, "vrfp_track", "bias"))
    for name, track in (("vrfn_track", vrfn), ("vrfp_track", vrfp)):
        if not 0 < track < tracks:
            raise TemplateError(f"bias.{name} = {track} is on a rail or outside the row")
    if vrfn == vrfp:
        raise TemplateError("VRFN and VRFP share a track")

    # METAL2
    m2_pitch = _number(metal2, "pitch", "metal2")
    if abs(m2_pitch - site_width) > 1e-9:
        raise TemplateError(f"metal2.pitch = {m2_pitch} differs from the site width {site_width}")

    # OUTPUT WINDOW
    operating = _section(data, "operating")
    high, low = _number(operating, "window_high", "operating"), _number(operating, "window_low", "operating")
    if not 0 < high < low < _number(operating, "swing", "operating"):
        raise TemplateError(f"operating window {high} / {low} V below VDD is not inside the swing")

    # OUTSIDE REFERENCE
    vref = _number(_section(data, "reference"), "vref", "reference")
    if not 0 < vref < _number(operating, "vdd_slow", "operating"):
        raise TemplateError(f"reference.vref = {vref} is not between 0 and the slow corner's VDD")

    # WIDTHS AND LATCH-UP
    max_slice = _number(latchup, "max_slice", "latchup")
    if max_slice > 2 * min(_number(latchup, "lu_a", "latchup"), _number(latchup, "lu_b", "latchup")) + 1e-9:
        raise TemplateError(f"latchup.max_slice = {max_slice} is more than twice the latch-up distance")
    tap_sites = int(_number(widths, "tap", "widths"))

    # METAL4
    metal4 = _section(data, "metal4")
    if "layer" not in metal4:
        raise TemplateError("metal4.layer is missing")
    if metal4["layer"] != "Metal4":
        raise TemplateError(f"metal4.layer = {metal4['layer']!r}, but the columns and stripes go on Metal4")
    m4 = {key: _number(metal4, key, "metal4") for key in ("pitch", "offset", "width", "space")}
    for key, value in m4.items():
        if not _on(value, grid):
            raise TemplateError(f"metal4.{key} = {value} is off the {grid} grid")
    if m4["width"] <= 0 or m4["space"] <= 0:
        raise TemplateError("metal4.width and metal4.space must be positive")
    if m4["pitch"] < m4["width"] + m4["space"] - 1e-9:
        raise TemplateError(f"metal4.pitch = {m4['pitch']} is under width + space")
    if m4["offset"] < m4["width"] / 2 - 1e-9:
        raise TemplateError(f"metal4.offset = {m4['offset']} puts track 0 past the left edge of the slice")

    # THROUGH COLUMNS
    columns = {name: _track(track, f"columns.{name}") for name, track in _section(data, "columns").items()}
    owner = {}
    for name, track in columns.items():
        if track in owner:
            raise TemplateError(f"columns {owner[track]} and {name} share track {track}")
        owner[track] = name
        right = m4["offset"] + track * m4["pitch"] + m4["width"] / 2
        if math.ceil(right / site_width - 1e-9) * site_width > max_slice + 1e-9:
            raise TemplateError(f"column {name} on track {track} lies outside a slice of at most {max_slice}")
    for name, track in columns.items():
        if not name.endswith("_N"):
            continue
        positive = name[:-2]
        if positive not in columns:
            raise TemplateError(f"column {name} has no column {positive}")
        if track != columns[positive] + 1:
            raise TemplateError(f"column {name} = {track} is not the next track right of {positive} = {columns[positive]}")

    # TAP TRACKS
    tap = _section(data, "tap")
    straps = {}
    for net in ("VRFN", "VRFP"):
        key = f"{net.lower()}_strap"
        if key not in tap:
            raise TemplateError(f"tap.{key} is missing")
        straps[net] = _track(tap[key], f"tap.{key}")
    if not isinstance(tap.get("drop_tracks"), list) or not tap["drop_tracks"]:
        raise TemplateError("tap.drop_tracks must list at least one track")
    drops = tuple(_track(track, "tap.drop_tracks") for track in tap["drop_tracks"])
    named = [(f"tap.{net.lower()}_strap", track) for net, track in straps.items()]
    for where, track in named + [("tap.drop_tracks", track) for track in drops]:
        if track >= tap_sites:
            raise TemplateError(f"{where} = {track} is not a track of the {tap_sites}-site tap")
    if straps["VRFN"] == straps["VRFP"]:
        raise TemplateError("the VRFN and VRFP straps share a track")
    if set(drops) & set(straps.values()):
        raise TemplateError(f"tap.drop_tracks {list(drops)} takes a strap track")

    # DEVICES
    devices = {}
    for role, table in data.get("devices", {}).items():
        w, l = _number(table, "w", f"devices.{role}"), _number(table, "l", f"devices.{role}")
        if not _on(w, grid) or not _on(l, grid) or w <= 0 or l <= 0:
            raise TemplateError(f"devices.{role} has a size off the grid")
        if table.get("model") in RESISTORS and "legs" not in table:
            raise TemplateError(f"devices.{role}.legs is missing")
        for key in ("ng", "legs"):
            count = table.get(key, 1)
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise TemplateError(f"devices.{role}.{key} = {count!r} is not a positive whole number")
        scale = table.get("scale", "width")
        if scale not in ("width", "fingers"):
            raise TemplateError(f"devices.{role}.scale = {scale!r} is neither width nor fingers")
        devices[role] = Device(str(table.get("model", "")), w, l, table.get("ng", 1), scale, table.get("legs", 1))

    template = Template(
        data=data, grid=grid, site_name=str(site.get("name", "")), site_width=site_width, height=height,
        track_pitch=pitch, tracks=tracks, rail_width=_number(rails, "width", "rails"),
        nwell_height=nwell_height, nwell_overhang=_number(nwell, "overhang", "nwell"),
        nwell_private_space=_number(nwell, "private_space", "nwell"),
        bias_width=_number(bias, "width", "bias"), vrfn_track=vrfn, vrfp_track=vrfp,
        m2_pitch=m2_pitch, m2_offset=_number(metal2, "offset", "metal2"), m2_width=_number(metal2, "width", "metal2"),
        m2_end_inset=_number(metal2, "end_inset", "metal2"), m4_layer=metal4["layer"], m4_pitch=m4["pitch"],
        m4_offset=m4["offset"], m4_width=m4["width"], columns=columns, tap_straps=straps, drop_tracks=drops,
        width_multiple=int(_number(widths, "multiple", "widths")), tap_sites=tap_sites,
        fill_sites=tuple(int(n) for n in widths.get("fills", [])), max_slice=max_slice, devices=devices)
    template.check_cell_width(template.tap_sites * site_width)
    return template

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
    column_parity: int
    columns: dict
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

    def free_track(self, index):
        """Whether a cell may draw Metal2 on this track."""
        return index % 2 != self.column_parity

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
    columns = data.get("columns", {})
    parity = int(_number(metal2, "column_parity", "metal2"))
    for name, track in columns.items():
        if isinstance(track, bool) or not isinstance(track, int) or track < 0 or track % 2 != parity:
            raise TemplateError(f"column {name} = {track!r} is not a column track")
    if len(set(columns.values())) != len(columns):
        raise TemplateError("two columns share a track")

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
        m2_end_inset=_number(metal2, "end_inset", "metal2"), column_parity=parity, columns=dict(columns),
        width_multiple=int(_number(widths, "multiple", "widths")), tap_sites=int(_number(widths, "tap", "widths")),
        fill_sites=tuple(int(n) for n in widths.get("fills", [])), max_slice=max_slice, devices=devices)
    template.check_cell_width(template.tap_sites * site_width)
    return template

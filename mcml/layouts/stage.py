from dataclasses import dataclass, field

import klayout.db as db

from mcml import devices as d
from mcml.layouts.place import Drawing, LayoutError, mos_unit
from mcml.layouts.route import finish

SHIFT = 0.1                             # farthest a unit's first strip sits off its track, left first


@dataclass(frozen=True)
class Unit:
    """Devices side by side on one Activ, in strip order, with their first strip off the rail on a
    Metal2 track; over names the units it stands on, else it sits as low as the rail allows."""
    parts: tuple
    column: int                         # None: the first track where it fits
    over: tuple = ()
    spread: bool = False                # strips of a gate shared by all fingers a whole track pitch apart


@dataclass(frozen=True)
class Stage:
    """The placement description of one cell: its devices, units in columns and nets on tracks."""
    name: str
    parts: tuple                        # Part of every device, as the schematic wires it
    units: tuple
    pins: dict                          # pin net -> Metal2 track of its stub
    rows: dict = field(default_factory=dict)    # net -> Metal3 track of its own
    drive: int = 1


# DESCRIPTION
def check(stage, t):
    """Faults of the description itself, before anything is drawn."""
    names = [part.name for part in stage.parts]
    if len(set(names)) != len(names):
        raise LayoutError(f"{stage.name}: two devices share a name")
    placed = [name for unit in stage.units for name in unit.parts]
    for name in placed:
        if name not in names:
            raise LayoutError(f"{stage.name}: unit device {name} is not among the devices")
    if sorted(placed) != sorted(names):
        left = sorted(set(names) - set(placed)) or sorted({n for n in placed if placed.count(n) > 1})
        raise LayoutError(f"{stage.name}: device {', '.join(left)} is not placed exactly once")
    units = [unit.parts for unit in stage.units]
    for unit in stage.units:
        for below in unit.over:
            if below not in units[:units.index(unit.parts)]:
                raise LayoutError(f"{stage.name}: unit {'+'.join(unit.parts)} stands on {below!r}, no unit placed before it")
    for kind, table in (("Metal2 track", stage.pins), ("Metal3 track", stage.rows)):
        seen = {}
        for net, track in table.items():
            if track is None and table is stage.pins:
                continue
            if isinstance(track, bool) or not isinstance(track, int) or track < 0:
                raise LayoutError(f"{stage.name}: net {net} is on {kind} {track!r}")
            if track in seen:
                raise LayoutError(f"{stage.name}: nets {seen[track]} and {net} are both on {kind} {track}")
            seen[track] = net
    for net, track in stage.rows.items():
        if track in (t.vrfn_track, t.vrfp_track) or not 0 < track < t.tracks:
            raise LayoutError(f"{stage.name}: net {net} is on Metal3 track {track}, a rail or a bias line")
    nets = {net for part in stage.parts for net in (part.drain, part.gate, part.source)}
    for net in list(stage.pins) + list(stage.rows):
        if net not in nets:
            raise LayoutError(f"{stage.name}: net {net} reaches no device")


# DRAWING
def draw(layout, t, stage):
    check(stage, t)
    parts = {part.name: part for part in stage.parts}
    drawing = Drawing(layout, t, stage.name)
    tops = {}
    band = db.DBox(-1e4, t.nwell_bottom, 1e4, t.height + t.nwell_overhang)

    # UNITS
    for unit in stage.units:
        what = "+".join(unit.parts)
        floor = max([tops[below] for below in unit.over], default=0.0)
        builder = mos_unit(t, [parts[name] for name in unit.parts], floor, t.m2_pitch if unit.spread else 0, stage.drive)
        columns = [x for k in (range(200) if unit.column is None else [unit.column]) for x in _near(t, k)]
        try:
            drawing.place(builder, columns, what, merged=band)
        except LayoutError as error:
            raise LayoutError(f"{stage.name}: {what} does not fit at track {unit.column}: "
                              f"{str(error).split(': ', 1)[-1]}") from None
        tops[unit.parts] = _unit_top(drawing, what)
    implant = drawing.region(drawing.cell, "pSD") & db.Region(band.to_itype(layout.dbu))
    if not implant.is_empty():
        d.draw(drawing.cell, "pSD", implant.bbox().to_dtype(layout.dbu))

    # WIDTH
    sites = t.sites_for(drawing.right())
    last = max([k for k in stage.pins.values() if k is not None], default=0)
    sites = max(sites, t.sites_for(t.m2_x(last) + t.m2_pitch / 2))

    # ROUTES
    places = {net: None if k is None else t.m2_x(k) for net, k in stage.pins.items()}
    return finish(layout, t, stage.name, drawing, sites, list(stage.pins), places, stage.rows)


def _unit_top(drawing, what):
    box = drawing.boxes[what]
    return d.snap_up(box.top + d.rule("M1_e"))


def _near(t, track):
    """Anchor positions for a unit on a track, leftmost first, within the shift that its Via1 allows."""
    steps = round(SHIFT / t.grid)
    return [d.snap(t.m2_x(track) + step * t.grid) for step in range(-steps, steps + 1)]

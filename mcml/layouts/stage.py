from dataclasses import dataclass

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
    column: int
    over: tuple = ()


@dataclass(frozen=True)
class Stage:
    """The placement description of one cell: its devices, units in columns and nets on tracks."""
    name: str
    sites: int                          # cell width, which every unit column and pin track stays below
    parts: tuple                        # Part of every device, as the schematic wires it
    units: tuple
    pins: dict                          # pin net -> Metal2 track of its stub
    drive: int = 1


# DESCRIPTION
def check(stage):
    """Faults of the description itself, before anything is drawn."""
    sites = stage.sites
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise LayoutError(f"{stage.name}: a width of {sites!r} sites is not a positive whole number")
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
    seen = {}
    for net, track in stage.pins.items():
        if isinstance(track, bool) or not isinstance(track, int) or track < 0:
            raise LayoutError(f"{stage.name}: net {net} is on Metal2 track {track!r}")
        if track >= sites:
            raise LayoutError(f"{stage.name}: net {net} is on Metal2 track {track}, past the last site {sites - 1}")
        if track in seen:
            raise LayoutError(f"{stage.name}: nets {seen[track]} and {net} are both on Metal2 track {track}")
        seen[track] = net
    for unit in stage.units:
        if isinstance(unit.column, bool) or not isinstance(unit.column, int) or unit.column < 0:
            raise LayoutError(f"{stage.name}: unit {'+'.join(unit.parts)} is on Metal2 track {unit.column!r}")
        if unit.column >= sites:
            raise LayoutError(f"{stage.name}: unit {'+'.join(unit.parts)} is on Metal2 track {unit.column}, "
                              f"past the last site {sites - 1}")
    nets = {net for part in stage.parts for net in (part.drain, part.gate, part.source)}
    for net in stage.pins:
        if net not in nets:
            raise LayoutError(f"{stage.name}: net {net} reaches no device")


# DRAWING
def draw(layout, t, stage):
    check(stage)
    parts = {part.name: part for part in stage.parts}
    drawing = Drawing(layout, t, stage.name)
    tops = {}
    band = db.DBox(-1e4, t.nwell_bottom, 1e4, t.height + t.nwell_overhang)

    # UNITS
    for unit in stage.units:
        what = "+".join(unit.parts)
        floor = max([tops[below] for below in unit.over], default=0.0)
        builder = mos_unit(t, [parts[name] for name in unit.parts], floor, 0, stage.drive)
        columns = _near(t, unit.column)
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
    last = max(stage.pins.values(), default=0)
    sites = max(sites, t.sites_for(t.m2_x(last) + t.m2_pitch / 2))
    if sites > stage.sites:
        raise LayoutError(f"{stage.name}: the units need {sites} sites, more than the cell's {stage.sites}")

    # ROUTES
    places = {net: t.m2_x(k) for net, k in stage.pins.items()}
    return finish(layout, t, stage.name, drawing, sites, list(stage.pins), places, stage.sites)


def _unit_top(drawing, what):
    box = drawing.boxes[what]
    return d.snap_up(box.top + d.rule("M1_e"))


def _near(t, track):
    """Anchor positions for a unit on a track, leftmost first, within the shift that its Via1 allows."""
    steps = round(SHIFT / t.grid)
    return [d.snap(t.m2_x(track) + step * t.grid) for step in range(-steps, steps + 1)]

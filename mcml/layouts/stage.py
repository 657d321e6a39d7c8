import time
from dataclasses import dataclass

import klayout.db as db

from mcml import devices as d
from mcml.layouts import pack, route
from mcml.layouts.place import Drawing, LayoutError, Part, mos_unit

# SETTINGS
PLACEMENTS = 4                          # placements the router tries at each width, in the placer's order
SPREAD = 2                              # Metal2 tracks put between unit groups, one more at each try, where packed units do not route
SEARCHES = {}                           # cell -> the count at which each bound of its search was met


@dataclass(frozen=True)
class Unit:
    """Devices side by side on one Activ, in strip order; over names the units it stands on, else it
    sits as low as the rail allows."""
    parts: tuple
    over: tuple = ()


@dataclass(frozen=True)
class Stage:
    """The description of one cell: its devices, the units they form, placed in this order, and its pins."""
    name: str
    parts: tuple                        # Part of every device, as the schematic wires it
    units: tuple
    pins: tuple                         # pin nets; X and X_N take neighbouring tracks
    drive: int = 1
    spread: bool = False                # routes only with its unit groups apart, so the packed widths are not tried


# DESCRIPTION
FRAME_NETS = ("VDD", "VSS", "VRFP", "VRFN")       # pins that the frame draws


def check(stage):
    """Faults of the description itself, before anything is drawn."""
    name = stage.name
    if not isinstance(stage.parts, tuple) or not all(isinstance(part, Part) for part in stage.parts):
        raise LayoutError(f"{name}: the devices are not a tuple of Part")
    if not isinstance(stage.units, tuple) or not all(isinstance(unit, Unit) for unit in stage.units):
        raise LayoutError(f"{name}: the units are not a tuple of Unit")
    drive = stage.drive
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise LayoutError(f"{name}: a drive of {drive!r} is not a positive whole number")
    if not isinstance(stage.spread, bool):
        raise LayoutError(f"{name}: spread = {stage.spread!r} is not true or false")
    names = [part.name for part in stage.parts]
    if len(set(names)) != len(names):
        raise LayoutError(f"{name}: two devices share a name")
    placed = [device for unit in stage.units for device in unit.parts]
    for device in placed:
        if device not in names:
            raise LayoutError(f"{name}: unit device {device!r} is not among the devices")
    if sorted(placed) != sorted(names):
        left = sorted(set(names) - set(placed)) or sorted({n for n in placed if placed.count(n) > 1})
        raise LayoutError(f"{name}: device {', '.join(left)} is not placed exactly once")
    units = [unit.parts for unit in stage.units]
    for unit in stage.units:
        for below in unit.over:
            if below not in units[:units.index(unit.parts)]:
                raise LayoutError(f"{name}: unit {'+'.join(unit.parts)} stands on {below!r}, no unit placed before it")
    pins = stage.pins
    if not isinstance(pins, tuple) or not all(isinstance(net, str) and net for net in pins):
        raise LayoutError(f"{name}: the pins {pins!r} are not a tuple of net names")
    if len(set(pins)) != len(pins):
        raise LayoutError(f"{name}: a pin is listed twice")
    nets = {net for part in stage.parts for net in (part.drain, part.gate, part.source)}
    for net in pins:
        if net in FRAME_NETS:
            raise LayoutError(f"{name}: {net} is a pin of the frame, not of the devices")
        if net not in nets:
            raise LayoutError(f"{name}: net {net} reaches no device")


# DRAWING
def draw(layout, t, stage):
    """Pack the units into the fewest sites, route the placements in search order and draw the first
    that routes; prints the search's counts and time."""
    check(stage)
    began = time.monotonic()
    parts = {part.name: part for part in stage.parts}
    band = db.DBox(-1e4, t.nwell_bottom, 1e4, t.height + t.nwell_overhang)

    # UNITS
    # A unit's height does not depend on where it stands along the row, so the floor of a unit that
    # stands on others is known before any is placed.
    tops, units = {}, []
    for unit in stage.units:
        what = "+".join(unit.parts)
        floor = max([tops[below] for below in unit.over], default=0.0)
        try:
            builder = mos_unit(t, [parts[name] for name in unit.parts], floor, 0, stage.drive)
        except d.DeviceError as error:
            raise LayoutError(f"{stage.name}: {what} cannot be drawn: {error}") from None
        tops[unit.parts] = d.snap_up(pack.home(layout, t, builder).box.top + d.rule("M1_e"))
        units.append((what, builder))
    order = [unit.parts for unit in stage.units]
    over = [[order.index(below) for below in unit.over] for unit in stage.units]
    placer = pack.Placer(layout, t, stage.name, units, merged=band, over=over)
    for index, (what, _) in enumerate(units):
        faults = placer.alone(index)
        if faults:
            raise LayoutError(f"{stage.name}: {what} fits nowhere in the row: {', '.join(faults)}")

    # LEAST WIDTH
    # The first placement packs every unit leftmost. Below its width each site fewer is searched in
    # full, down to the bound that the Activ of units side by side sets, or until NARROWING is spent;
    # the narrowest placement found stands.
    first = next(placer.placements(None), None)
    if first is None:
        reasons = ", ".join(sorted(placer.reasons.get(placer.stuck, ())))
        raise LayoutError(f"{stage.name}: {placer.stuck} fits nowhere beside the units before it: {reasons}")
    least, bound = t.sites_for(first.right), placer.least_sites()
    greedy, placing = least, placer.budget
    narrowing = placer.budget = pack.Budget(stage.name, "unit positions", pack.NARROWING)
    try:
        while least > bound and next(placer.placements(least - 1), None) is not None:
            least -= 1
        stopped = ""
    except pack.Spent:
        stopped = f", search of {least - 1} stopped by NARROWING"
    placer.budget = placing

    # ROUTES
    # Packed placements first, at the least width and up to WIDER sites past it. Then the least placement
    # with its groups (a unit on the rail or alone in the band, and every unit that stands on it) moved
    # apart by one more track at each try, since dense cells run out of room for Via2 and vertical
    # Metal2 between units before they run out of Metal3 rows.
    failure = "no placement"
    tries = [] if stage.spread else [(sites, 0) for sites in range(least, least + route.WIDER + 1)]
    tries += [(least, gap) for gap in range(1, SPREAD + 1)]
    groups = _groups(over)
    for sites, gap in tries:
        if gap:
            first = next(placer.placements(least), None)
            if first is None:
                break
            placements = [_apart(t, first, groups, gap)]
        else:
            placements = placer.placements(sites)
        for number, placement in enumerate(placements, 1):
            if number > PLACEMENTS:
                break
            width = t.sites_for(placement.right) if gap else sites
            drawing = Drawing(layout, t, stage.name)
            try:
                for (what, builder), x in zip(units, placement.xs):
                    drawing.place(builder, [x], what, merged=band)
            except LayoutError as error:
                failure = str(error)
                layout.delete_cell(drawing.cell.cell_index())
                continue
            implant = drawing.region(drawing.cell, "pSD") & db.Region(band.to_itype(layout.dbu))
            if not implant.is_empty():
                d.draw(drawing.cell, "pSD", implant.bbox().to_dtype(layout.dbu))
            try:
                routed = route.route_cell(t, drawing.accesses, round(width * t.site_width, 6), list(stage.pins))
            except LayoutError as error:
                failure = str(error)
                layout.delete_cell(drawing.cell.cell_index())
                continue
            cell = route.draw_cell(layout, t, stage.name, drawing, width, routed)
            counts = dict(routed.counts, NARROWING=narrowing.used, POSITIONS=placer.budget.used, PLACEMENTS=number,
                          WIDER=0 if gap else sites - least, SPREAD=gap)
            SEARCHES[stage.name] = counts
            spread = f"groups {gap} tracks apart" if gap else f"placement {number}"
            print(f"{stage.name}: {width} sites, first placement {greedy}, least placement {least}{stopped}, "
                  f"Activ bound {bound}; {narrowing.used} unit positions narrowing, {placer.budget.used} placing, "
                  f"{spread}, pin rows {counts['PIN_ROW_CHOICES']}, pin set {counts['PIN_SETS']}, "
                  f"net order {counts['ATTEMPTS']}, {counts['RIPS']} rip-ups, {routed.passes} routing passes; "
                  f"{time.monotonic() - began:.1f} s")
            return cell
    packed = "" if stage.spread else f"within {route.WIDER} sites past its least placement of {least} or "
    raise LayoutError(f"{stage.name} does not route {packed}with its groups up to {SPREAD} tracks apart: {failure}")


def _groups(over):
    """For each unit, the first unit under it that stands on none."""
    roots = []
    for index, below in enumerate(over):
        roots.append(roots[below[0]] if below else index)
    return roots


def _apart(t, placement, roots, gap):
    """The placement with its groups moved apart, gap tracks between neighbours, in the order of their roots."""
    order = sorted(set(roots), key=lambda root: (placement.xs[root], root))
    shift = {root: rank * gap * t.m2_pitch for rank, root in enumerate(order)}
    xs = tuple(d.snap(x + shift[root]) for x, root in zip(placement.xs, roots))
    return pack.Placement(xs, round(placement.right + shift[order[-1]], 6))

from dataclasses import dataclass

import klayout.db as db

from mcml import devices as d
from mcml.layouts.place import LAYERS, LayoutError, clashes, regions, right_edge
from mcml.layouts.tap import ACTIV_INSET

# SETTINGS
POSITIONS = 20000                       # unit positions the placer checks for the placements it hands the router
NARROWING = 6000                        # unit positions searched below the first placement's width; the narrowest found stands
STEP = 4                                # grid steps between the first positions tried; the leftmost fit is then found on the grid
HOME = 6                                # track on which a unit is drawn once for each offset, clear of the left edge


class Budget:
    """A count that a search spends; once it is gone the search stops with one line."""

    def __init__(self, name, what, limit):
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 0:
            raise LayoutError(f"{name}: a bound of {limit!r} {what} is not a whole number")
        self.name, self.what, self.limit, self.used = name, what, limit, 0

    def spend(self):
        if self.used >= self.limit:
            raise Spent(f"{self.name}: nothing found within {self.limit} {self.what}")
        self.used += 1


class Spent(LayoutError):
    pass


class Shapes:
    """One unit drawn at one position: its layers as merged regions, its Via1 accesses and its extent."""

    def __init__(self, layout, draw, x):
        cell = layout.create_cell("mcml_pack_trial")
        try:
            self.accesses = draw(cell, x)
            self.fault = None
        except (d.DeviceError, LayoutError) as error:
            self.accesses, self.fault = [], str(error).split(": ", 1)[-1]
        self.regions = regions(layout, cell)
        self.box = cell.dbbox()
        layout.delete_cell(cell.cell_index())

    def moved(self, layout, dx):
        other = object.__new__(Shapes)
        shift = round(dx / layout.dbu)
        other.accesses = [(net, round(x + dx, 6), y) for net, x, y in self.accesses]
        other.fault = self.fault
        other.regions = {name: region.moved(shift, 0) for name, region in self.regions.items()}
        other.box = self.box.moved(db.DVector(dx, 0))
        return other


@dataclass(frozen=True)
class Placement:
    xs: tuple                           # anchor x of each unit, in the order placed
    right: float                        # least cell width that holds them


def home(layout, t, draw):
    """The unit drawn on the HOME track at the first offset along the grid where it draws at all."""
    for step in range(round(t.m2_pitch / t.grid)):
        shapes = Shapes(layout, draw, d.snap(t.m2_x(HOME) + step * t.grid))
        if not shapes.fault:
            break
    return shapes


class Placer:
    """Packs units into the fewest sites: each unit at the leftmost position clear of those before it,
    then, on backtracking, at the leftmost position a site further right. A unit that stands on others
    keeps its Activ over theirs.

    units: (name, draw) in the order they are placed; draw(cell, x) draws the unit with its anchor at x.
    over: for each unit, the indices of the units it stands on.
    """

    def __init__(self, layout, t, name, units, merged=None, budget=None, over=None):
        self.layout, self.t, self.name = layout, t, name
        self.units = list(units)
        self.over = [tuple(below) for below in over] if over is not None else [()] * len(self.units)
        self.merged = merged
        self.budget = budget or Budget(name, "unit positions", POSITIONS)
        self.variants = {}                  # (unit, grid offset from HOME) -> Shapes
        self.reasons = {}                   # unit -> faults seen
        self.stuck = None                   # the last unit that found no position at all

    # POSITIONS
    def shapes(self, index, x):
        t, grid = self.t, self.t.grid
        steps = round((x - t.m2_x(HOME)) / grid)
        pitch = round(t.m2_pitch / grid)
        whole, part = divmod(steps, pitch)
        key = (index, part)
        if key not in self.variants:
            self.variants[key] = Shapes(self.layout, self.units[index][1], d.snap(t.m2_x(HOME) + part * grid))
        shapes = self.variants[key].moved(self.layout, round(whole * t.m2_pitch, 6))
        # Near the left edge a unit may reach for a track left of the first; drawn there it picks
        # another track or fails on its own.
        if any(ax < t.m2_x(0) - 1e-6 for _, ax, _ in shapes.accesses):
            shapes = Shapes(self.layout, self.units[index][1], d.snap(x))
        return shapes

    def fits(self, index, x, placed, width):
        """The unit's shapes at x when they clear the units placed and the cell's right edge, else None."""
        self.budget.spend()
        shapes = self.shapes(index, x)
        name = self.units[index][0]
        if shapes.fault:
            self.reasons.setdefault(name, set()).add(shapes.fault)
            return None
        found = clashes(self.t, self.layout, shapes.regions, placed, self.merged)
        if width is not None and right_edge(self.layout, shapes.regions) > width + 1e-9:
            found.append("the right edge")
        if found:
            self.reasons.setdefault(name, set()).update(found)
            return None
        return shapes

    def leftmost(self, index, start, placed, width, base=None):
        """The leftmost position at or past start where the unit fits inside the width, on the grid;
        base is the x span of the Activ it stands on, which its own Activ must overlap."""
        t = self.t
        grid, step = t.grid, STEP * t.grid
        x, last = d.snap(start), None
        if width is None:
            # Past everything placed a unit is as free as anywhere further right.
            size = home(self.layout, t, self.units[index][1]).box.width()
            taken = max([region.bbox().to_dtype(self.layout.dbu).right for region in placed.values()
                         if not region.is_empty()], default=0.0)
            limit = taken + t.m2_x(HOME) + size + t.m2_pitch
        else:
            limit = width
        while x <= limit + 1e-9:
            side = self._beside(index, x, base)
            if side > 0:
                return None
            shapes = self.fits(index, x, placed, width) if side == 0 else None
            if shapes is not None:
                # Back along the grid to the leftmost fit
                best = (x, shapes)
                for back in range(STEP - 1, 0, -1):
                    earlier = d.snap(x - back * grid)
                    if last is not None and earlier <= last + 1e-9 or earlier < start - 1e-9:
                        continue
                    if self._beside(index, earlier, base):
                        continue
                    found = self.fits(index, earlier, placed, width)
                    if found is not None:
                        best = (earlier, found)
                        break
                return best
            last, x = x, d.snap(x + step)
        return None

    def _beside(self, index, x, base):
        """-1 while the unit's Activ lies wholly left of its base, 1 once wholly right, else 0."""
        if base is None:
            return 0
        activ = self.shapes(index, x).regions["Activ"].bbox().to_dtype(self.layout.dbu)
        if activ.right <= base[0] + 1e-9:
            return -1
        return 1 if activ.left >= base[1] - 1e-9 else 0

    def _base(self, index, chosen):
        """The x span of the Activ of the units this one stands on, once they are placed."""
        below = self.over[index]
        if not below or any(i >= len(chosen) for i in below):
            return None
        boxes = [chosen[i][1].regions["Activ"].bbox().to_dtype(self.layout.dbu) for i in below]
        return (min(box.left for box in boxes), max(box.right for box in boxes))

    # PLACEMENTS
    def placements(self, sites):
        """Every placement inside this many sites in search order, or for None the one that packs each
        unit leftmost."""
        width = None if sites is None else round(sites * self.t.site_width, 6)
        yield from self._extend([], self._empty(), width, {})

    def _extend(self, chosen, placed, width, floors):
        """floors: for units still to come, a position left of which they fit nowhere beside those placed.
        Placing more units only moves a unit's leftmost fit right, so each search starts there."""
        index = len(chosen)
        if index == len(self.units):
            right = max(right_edge(self.layout, shapes.regions) for _, shapes in chosen)
            yield Placement(tuple(x for x, _ in chosen), right)
            return
        start = floors.get(index, 0.0)
        while True:
            found = self.leftmost(index, start, placed, width, self._base(index, chosen))
            if found is None:
                if start == floors.get(index, 0.0):
                    self.stuck = self.units[index][0]
                return
            x, shapes = found
            merged = {name: (placed[name] + shapes.regions[name]).merged() for name in placed}
            after = chosen + [(x, shapes)]
            if width is None:
                # Any width: past everything placed each unit fits, so the first placement is the only one.
                yield from self._extend(after, merged, width, {})
                return
            # Every unit still to come must fit somewhere beside those placed, or the branch is dead.
            later_floors = {}
            for later in range(index + 1, len(self.units)):
                fit = self.leftmost(later, floors.get(later, 0.0), merged, width, self._base(later, after))
                if fit is None:
                    self.stuck = self.units[later][0]
                    break
                later_floors[later] = fit[0]
            else:
                yield from self._extend(after, merged, width, later_floors)
            start = d.snap(x + self.t.m2_pitch)

    def least_sites(self):
        """Sites that no placement can go below: units whose Activ share a height stand side by side,
        an Activ space apart and inset from both edges. Heights do not depend on x, so each unit's
        Activ is taken from its drawing on the HOME track."""
        dbu = self.layout.dbu
        boxes = [home(self.layout, self.t, draw).regions["Activ"].bbox().to_dtype(dbu) for _, draw in self.units]
        widest = 0.0
        for level in (box.bottom for box in boxes):
            row = [box.width() for box in boxes if box.bottom <= level + 1e-9 and level < box.top - 1e-9]
            widest = max(widest, sum(row) + (len(row) - 1) * d.rule("Act_b") + 2 * ACTIV_INSET)
        return self.t.sites_for(widest)

    def alone(self, index):
        """Faults of a unit on its own at every offset along one pitch, which no position mends: those
        that every offset it can be drawn at shows, else all. Empty once one offset is clean."""
        t = self.t
        drawn, failed = [], set()
        for step in range(round(t.m2_pitch / t.grid)):
            shapes = self.shapes(index, d.snap(t.m2_x(HOME) + step * t.grid))
            if shapes.fault:
                failed.add(f"cannot be drawn: {shapes.fault}")
                continue
            found = clashes(t, self.layout, shapes.regions, self._empty(), self.merged)
            if not found:
                return []
            drawn.append(set(found))
        if not drawn:
            return sorted(failed)
        return sorted(set.intersection(*drawn) or set.union(*drawn))

    def _empty(self):
        return {name: db.Region() for name in LAYERS}

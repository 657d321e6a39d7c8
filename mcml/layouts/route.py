import heapq
import math
import random
from dataclasses import dataclass, field

import klayout.db as db

from mcml import devices as d
from mcml.layouts import VIA_HALF as HALF_PAD
from mcml.layouts import access_tracks, metal3_tracks
from mcml.layouts.frame import frame
from mcml.layouts.place import LayoutError, tracks

NARROW = d.snap(d.rule("Vn_a") / 2 + d.rule("Mn_c"))     # half width of a Via2's Metal3 pad drawn across the row

# SETTINGS
PAD = " pad"                            # marks the rows beside a pad across its row, kept clear for any net
ATTEMPTS = 4                            # net orders tried for each choice of pin rows
PIN_ROW_CHOICES = 8                     # pin row pairs tried, from the middle of the cell outward
RIPS = 60                               # rip-ups allowed in one routing pass
WIDER = 2                               # sites tried past the placement's width when the nets do not route
VIA_COST, METAL2_COST, METAL3_COST, RIP_COST, HISTORY_COST = 0.6, 1.2, 1.0, 8.0, 1.0


# GRID
# Metal2 runs on the tracks and Metal3 on the row tracks. Each piece of metal is kept as an
# interval with its net; locked pieces (Via1 pads, pin stubs) stay, routed ones can be ripped up.
@dataclass
class Grid:
    t: object
    columns: list                           # x of the Metal2 tracks inside the cell
    rows: list                              # Metal3 tracks open to routing
    fixed: dict                             # net -> Metal3 line that the frame draws across the cell
    width: float
    m2: dict = field(default_factory=dict)  # column x -> [(low, high, net, locked)]
    m3: dict = field(default_factory=dict)  # row -> [(left, right, net, locked)]
    wires: list = field(default_factory=list)
    history: dict = field(default_factory=dict)     # metal bucket -> times it was fought over

    @property
    def lines(self):
        return set(self.fixed.values())

    def inside(self, x, half=HALF_PAD):
        """Whether a Via2 pad on this track keeps its Metal3 half a space from both sides."""
        space = d.rule("Mn_b") / 2
        return space - 1e-9 <= x - half and x + half <= self.width - space + 1e-9

    def reach(self, x):
        """Half width of Metal3 at a track: a pad along the row, or one across it near a side, or None."""
        return HALF_PAD if self.inside(x) else NARROW if self.inside(x, NARROW) else None

    def beside(self, row, x):
        """The Metal3 that a pad across the row at a side track keeps clear on the rows next to it."""
        return [(self.m3, other, x - NARROW, x + NARROW) for other in (row - 1, row + 1)]

    def buckets(self, table, key, low, high):
        layer = "2" if table is self.m2 else "3"
        size = 2 * HALF_PAD
        return [(layer, key, i) for i in range(math.floor(low / size), math.floor(high / size) + 1)]

    def penalty(self, table, key, low, high):
        return sum(self.history.get(bucket, 0) for bucket in self.buckets(table, key, low, high))

    def blocked(self, table, key, low, high, net, strict=False):
        """Whether a locked piece of another net is too close, and which routed nets are. Strict counts
        the net's own metal too, and a pad across a row blocks every net on the rows beside it."""
        gap = d.rule("Mn_b")
        hard, soft = False, set()
        for first, last, other, locked in table.get(key, []):
            if (other == net and not strict) or high + gap <= first + 1e-9 or last + gap <= low + 1e-9:
                continue
            if locked or other == net or other.endswith(PAD):
                hard = True
            else:
                soft.add(other)
        return hard, soft

    def lock(self, table, key, low, high, net):
        table.setdefault(key, []).append((low, high, net, True))

    def unroute(self, net):
        for table in (self.m2, self.m3):
            for key in table:
                table[key] = [entry for entry in table[key] if entry[3] or entry[2] not in (net, net + PAD)]
        self.wires = [wire for wire in self.wires if wire[-1] or wire[1] != net]


def route(grid, nets):
    """Route the nets in order. A net that finds no free path takes the cheapest path through routed
    nets, which are ripped up and queued again. Returns the nets left unrouted."""
    points = dict(nets)
    queue = [net for net, _ in nets]
    rips = 0
    while queue:
        net = queue.pop(0)
        if _route_net(grid, net, points[net], soft=False) is not None:
            continue
        grid.unroute(net)
        found = _route_net(grid, net, points[net], soft=True)
        if found is None or rips >= RIPS:
            grid.unroute(net)
            return [net] + queue
        victims, fought = found
        for table, key, low, high in fought:
            for bucket in grid.buckets(table, key, low, high):
                grid.history[bucket] = grid.history.get(bucket, 0) + 1
        for victim in sorted(victims):
            grid.unroute(victim)
            if victim not in queue:
                queue.append(victim)
        rips += 1
    return []


def _route_net(grid, net, points, soft):
    t = grid.t
    if net in grid.fixed:
        tree = {("3", x, grid.fixed[net]) for x in grid.columns}
    else:
        tree = {("2", x, y) for x, y in points[:1]}
    targets = [("2", x, y) for x, y in points if ("2", x, y) not in tree]
    rows = set(grid.rows) | ({grid.fixed[net]} if net in grid.fixed else set())
    levels = {t.track_y(row) for row in list(grid.rows) + list(grid.fixed.values())}
    stops = {x: sorted(levels | {y for px, y in points if px == x}) for x in grid.columns}
    victims, fought = set(), []
    while targets:
        found = _search(grid, net, tree, set(targets), stops, rows, soft)
        if found is None:
            return None
        path, hit, trail = found
        victims |= hit
        fought.extend(trail)
        _commit(grid, net, path)
        if not _settle(grid, net, {node[1] for node in path}):
            return None
        tree |= set(path)
        targets = [point for point in targets if point not in tree]
    return (victims, fought) if soft else victims


def _neighbours(grid, node, stops, rows):
    """Next nodes, each with its step length (None for a Via2) and the metal the step takes, as
    (table, key, low, high, strict) spans."""
    t = grid.t
    layer, x, where = node
    lines = grid.lines
    if layer == "2":
        levels = stops[x]
        i = levels.index(where)
        for j in (i - 1, i + 1):
            if 0 <= j < len(levels):
                low, high = sorted((where, levels[j]))
                yield ("2", x, levels[j]), high - low, [(grid.m2, x, low - HALF_PAD, high + HALF_PAD, False)]
        # Metal3 keeps half a space from the cell's sides, except on the bias lines that run across. Near
        # a side the pad stands across its row, and the rows beside it stay clear there.
        for row in rows:
            if abs(t.track_y(row) - where) > 1e-6:
                continue
            if row in lines:
                yield ("3", x, row), None, [(grid.m3, row, x - HALF_PAD, x + HALF_PAD, False)]
            elif _pad(grid, x, row, lines):
                yield ("3", x, row), None, _pad(grid, x, row, lines)
    else:
        i = grid.columns.index(x)
        here = grid.reach(x) or HALF_PAD
        for j in (i - 1, i + 1):
            if 0 <= j < len(grid.columns) and grid.reach(grid.columns[j]):
                there = grid.reach(grid.columns[j])
                left, right = sorted(((x, here), (grid.columns[j], there)))
                yield (("3", grid.columns[j], where), right[0] - left[0],
                       [(grid.m3, where, left[0] - left[1], right[0] + right[1], False)])
        y = t.track_y(where)
        spans = [(grid.m2, x, y - HALF_PAD, y + HALF_PAD, False)]
        if where not in lines:
            pad = _pad(grid, x, where, lines)
            if not pad:
                return
            spans += pad[1:]
        yield ("2", x, y), None, spans


def _pad(grid, x, row, lines):
    """The Metal3 of a Via2 pad off the bias lines, or None where none fits.

    A pad across its row stays off the rows beside a bias line, which no interval records, and takes
    even rows only, so that one path never stacks two such pads a row apart on one track.
    """
    half = grid.reach(x)
    if half is None or half == NARROW and ({row - 1, row + 1} & lines or row % 2):
        return None
    spans = [(grid.m3, row, x - half, x + half, False)]
    if half == NARROW:
        spans += [(table, key, low, high, True) for table, key, low, high in grid.beside(row, x)]
    return spans


def _search(grid, net, tree, targets, stops, rows, soft):
    queue = [(0.0, i, node) for i, node in enumerate(sorted(tree))]
    heapq.heapify(queue)
    best = {node: 0.0 for node in tree}
    parent, hits, trails = {}, {node: frozenset() for node in tree}, {node: () for node in tree}
    count = len(queue)
    while queue:
        cost, _, node = heapq.heappop(queue)
        if cost > best.get(node, 1e9) + 1e-12:
            continue
        if node in targets:
            path = [node]
            while path[-1] in parent:
                path.append(parent[path[-1]])
            return path, set(hits[node]), list(trails[node])
        for after, step, spans in _neighbours(grid, node, stops, rows):
            hard, others, penalty, fought = False, set(), 0.0, ()
            for table, key, low, high, strict in spans:
                stop, near = grid.blocked(table, key, low, high, net, strict)
                hard = hard or stop
                others |= near
                penalty += grid.penalty(table, key, low, high)
                fought += ((table, key, low, high),) if near else ()
            if hard or (others and not soft):
                continue
            weight = VIA_COST if step is None else step * (METAL3_COST if after[0] == "3" else METAL2_COST)
            total = cost + weight + RIP_COST * len(others - hits[node]) + HISTORY_COST * penalty
            if total < best.get(after, 1e9) - 1e-12:
                best[after] = total
                parent[after] = node
                hits[after] = hits[node] | others
                trails[after] = trails[node] + fought
                count += 1
                heapq.heappush(queue, (total, count, after))
    return None


def _commit(grid, net, path):
    lines = grid.lines
    for a, b in zip(path, path[1:]):
        if a[0] == b[0] == "2":
            low, high = sorted((a[2], b[2]))
            grid.m2.setdefault(a[1], []).append((low - HALF_PAD, high + HALF_PAD, net, False))
            grid.wires.append(("Metal2", net, a[1], low, high, False))
        elif a[0] == b[0] == "3":
            left, right = sorted((a[1], b[1]))
            grid.m3.setdefault(a[2], []).append((left - grid.reach(left), right + grid.reach(right), net, False))
            grid.wires.append(("Metal3", net, a[2], left, right, False))
        else:
            lower, upper = (a, b) if a[0] == "2" else (b, a)
            x, row = lower[1], upper[2]
            half = HALF_PAD if row in lines else grid.reach(x)
            grid.m2.setdefault(x, []).append((lower[2] - HALF_PAD, lower[2] + HALF_PAD, net, False))
            grid.m3.setdefault(row, []).append((x - half, x + half, net, False))
            if half == NARROW:
                for table, key, low, high in grid.beside(row, x):
                    table.setdefault(key, []).append((low, high, net + PAD, False))
            grid.wires.append(("Via2", net, x, lower[2], row, False))


def _merge(spans):
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1] + 1e-9:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def _least_metal2(t):
    return d.snap_up(d.rule("Mn_d") / t.m2_width)


def _settle(grid, net, columns):
    """Stretch this net's short Metal2 pieces on the given tracks to the minimum area, where there is room."""
    t = grid.t
    least, gap = _least_metal2(t), d.rule("Mn_b")
    for x in columns:
        mine = _merge([(low, high) for low, high, other, _ in grid.m2.get(x, []) if other == net])
        others = [(low, high) for low, high, other, _ in grid.m2.get(x, []) if other != net]
        for low, high in mine:
            short = least - (high - low)
            if short <= 1e-9:
                continue
            below = min([low - last - gap for first, last in others if last <= low + 1e-9] + [low - t.m2_end_inset])
            above = min([first - high - gap for first, last in others if first >= high - 1e-9]
                        + [t.height - t.m2_end_inset - high])
            drop = max(0.0, min(short, below))
            if short - drop > above + 1e-9:
                return False
            low, high = d.snap_down(low - drop), d.snap_up(high + short - drop)
            grid.m2[x].append((low, high, net, False))
            grid.wires.append(("Metal2", net, x, low + HALF_PAD, high - HALF_PAD, False))
    return True


def _pin_row_choices(t, free_rows):
    """Neighbouring free rows for the pin stubs, from the middle of the cell outward."""
    least = int(t.data["pins"]["min_access"])
    runs = [free_rows[i:i + least] for i in range(len(free_rows) - least + 1)]
    runs = [run for run in runs if run[-1] - run[0] == least - 1]
    return sorted(runs, key=lambda run: abs(sum(run) / least - t.tracks / 2))[:PIN_ROW_CHOICES]


def _pin_stubs(grid, nets, reserved, pins, places):
    """A locked Metal2 stub across the reserved rows for each pin net, on its given track or on the
    free track nearest its accesses."""
    t = grid.t
    low, high = t.track_y(reserved[0]), t.track_y(reserved[-1])
    stubs = {}
    for net in pins:
        if places.get(net) is not None:
            choices = [places[net]]
        else:
            centre = sum(x for x, _ in nets[net]) / len(nets[net])
            choices = sorted(grid.columns, key=lambda column: abs(column - centre))
        for x in choices:
            if grid.blocked(grid.m2, x, low - HALF_PAD, high + HALF_PAD, net) == (False, set()):
                grid.lock(grid.m2, x, low - HALF_PAD, high + HALF_PAD, net)
                grid.wires.append(("Metal2", net, x, low, high, True))
                stubs[net] = (x, low, high)
                break
        else:
            return None
    return stubs


def route_cell(t, accesses, width, pins, places=None):
    """Route every net, trying the pin rows from the middle outward and a few net orders for each.

    pins: nets that get a pin stub, at the track x that places gives or else where the router finds room.
    """
    places = dict(places or {})
    nets = {}
    for net, x, y in accesses:
        nets.setdefault(net, []).append((x, y))
    missing = [net for net in pins if net not in nets]
    if missing:
        raise LayoutError(f"no device reaches the pin {', '.join(missing)}")
    fixed = {"VRFN": t.vrfn_track, "VRFP": t.vrfp_track}
    free_rows = [row for row in range(1, t.tracks) if row not in fixed.values()]
    columns = [x for x in tracks(t, width)]
    shuffle = random.Random(1)
    failed = []
    for reserved in _pin_row_choices(t, free_rows):
        order = sorted(nets, key=lambda net: (net not in fixed, -len(nets[net]), net))
        for _ in range(ATTEMPTS):
            grid = Grid(t, columns, [row for row in free_rows if row not in reserved], fixed, width)
            for net, x, y in accesses:
                grid.lock(grid.m2, x, y - HALF_PAD, y + HALF_PAD, net)
            stubs = _pin_stubs(grid, nets, reserved, pins, places)
            if stubs is None:
                break
            ends = {net: [(x, low), (x, high)] for net, (x, low, high) in stubs.items()}
            failed = route(grid, [(net, nets[net] + ends.get(net, [])) for net in order])
            if not failed:
                return grid, stubs
            rest = [net for net in order if net not in failed]
            shuffle.shuffle(rest)
            order = failed + rest
    raise LayoutError(f"the nets do not route ({', '.join(failed) or 'no room for the pin stubs'})")


def draw_routes(cell, t, grid, accesses, pins):
    half = t.m2_width / 2
    spans = {}
    for net, x, y in accesses:
        spans.setdefault((net, x), []).append((y - HALF_PAD, y + HALF_PAD))
    for kind, net, key, first, last, _ in grid.wires:
        if kind == "Metal2":
            spans.setdefault((net, key), []).append((first - HALF_PAD, last + HALF_PAD))
        elif kind == "Metal3":
            y = t.track_y(key)
            d.rect(cell, "Metal3", first - grid.reach(first), y - half, last + grid.reach(last), y + half)
        else:
            across = last not in grid.lines and grid.reach(key) == NARROW
            d.via2(cell, key, first, m3="v" if across else "h")
            spans.setdefault((net, key), []).append((first - HALF_PAD, first + HALF_PAD))

    # METAL2
    least = _least_metal2(t)
    for (net, x), pieces in spans.items():
        for low, high in _merge(pieces):
            if high - low < least - 1e-9:
                raise LayoutError(f"the Metal2 of {net} at x = {x} is under the minimum area")
            d.rect(cell, "Metal2", x - half, d.snap(low), x + half, d.snap(high))

    # PINS
    # Only the stub is the pin, so that the two wires of a pair show equal pins whatever the router
    # added to either.
    for net, (x, low, high) in pins.items():
        d.pin(cell, "Metal2", db.DBox(x - half, d.snap(low - HALF_PAD), x + half, d.snap(high + HALF_PAD)), net)


# CELL
def finish(layout, t, name, drawing, sites, pins, places=None, most=None):
    """Route the placed units at the least width that routes, up to WIDER sites past the given one and
    never past most sites, and draw the cell with its frame, units, routes and pin stubs."""
    widest = sites + WIDER if most is None else min(sites + WIDER, most)
    failure = f"the placement needs {sites} sites"
    for extra in range(widest - sites + 1):
        width = round((sites + extra) * t.site_width, 6)
        try:
            grid, stubs = route_cell(t, drawing.accesses, width, pins, places)
        except LayoutError as error:
            failure = error
            continue
        break
    else:
        if widest < sites + WIDER:
            raise LayoutError(f"{name} does not route within {most} sites: {failure}")
        raise LayoutError(f"{name} does not route within {WIDER} sites more: {failure}")

    cell = frame(layout, name, sites + extra, t).cell
    cell.copy_shapes(drawing.cell)
    layout.delete_cell(drawing.cell.cell_index())
    draw_routes(cell, t, grid, drawing.accesses, stubs)

    # PIN ACCESS
    used = metal3_tracks(layout, cell, t)
    for net, (x, low, high) in stubs.items():
        stub = db.DBox(x - t.m2_width / 2, low - HALF_PAD, x + t.m2_width / 2, high + HALF_PAD)
        if len(access_tracks(t, stub, used)) < t.data["pins"]["min_access"]:
            raise LayoutError(f"{name}: the pin {net} crosses too few free Metal3 tracks")
    return cell

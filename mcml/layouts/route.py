import heapq
import math
import random
import time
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
ATTEMPTS = 4                            # net orders tried for each set of pin tracks
PIN_ROW_CHOICES = 8                     # pin row pairs tried, those most tracks cross clear of Via1 first
PIN_SETS = 4                            # pin track sets tried for each choice of pin rows, nearest their nets first
RIPS = 1000                             # rip-ups allowed in one routing pass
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
    rips: int = 0                           # rip-ups of the last routing pass
    stubs: dict = field(default_factory=dict)       # pin net -> (x, low, high) of its locked stub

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
        the net's own metal too. A pad across a row keeps the rows beside it clear of every net, and
        another net's such pad goes with that net when it is ripped up."""
        gap = d.rule("Mn_b")
        hard, soft = False, set()
        for first, last, other, locked in table.get(key, []):
            if (other == net and not strict) or high + gap <= first + 1e-9 or last + gap <= low + 1e-9:
                continue
            owner = other[:-len(PAD)] if other.endswith(PAD) else other
            if locked or owner == net:
                hard = True
            else:
                soft.add(owner)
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
    nets, which are ripped up and queued again. Returns the nets left unrouted; grid.rips counts the
    rip-ups."""
    points = dict(nets)
    queue = [net for net, _ in nets]
    rips = 0
    while queue:
        grid.rips = rips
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
    victims, fought = set(), []
    if not targets and net not in grid.fixed:
        # A lone Via1, such as a gate left open, still needs its Metal2 at the minimum area.
        crowded = _settle(grid, net, {x for x, _ in points}, soft)
        if crowded is None:
            return None
        victims |= set(crowded)
        fought.extend(crowded.values())
    rows = set(grid.rows) | ({grid.fixed[net]} if net in grid.fixed else set())
    levels = {t.track_y(row) for row in list(grid.rows) + list(grid.fixed.values())}
    stops = {x: sorted(levels | {y for px, y in points if px == x}) for x in grid.columns}
    while targets:
        found = _search(grid, net, tree, set(targets), stops, rows, soft)
        if found is None:
            return None
        path, hit, trail = found
        victims |= hit
        fought.extend(trail)
        _commit(grid, net, path)
        crowded = _settle(grid, net, {node[1] for node in path}, soft)
        if crowded is None:
            return None
        victims |= set(crowded)
        fought.extend(crowded.values())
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


def _settle(grid, net, columns, soft=False):
    """Stretch this net's short Metal2 pieces on the given tracks to the minimum area, where there is room.
    Soft makes room through routed nets, which it returns to be ripped up with the metal fought over; None
    where locked metal leaves no room."""
    t = grid.t
    least, gap = _least_metal2(t), d.rule("Mn_b")
    victims = {}
    for x in columns:
        mine = _merge([(low, high) for low, high, other, _ in grid.m2.get(x, []) if other == net])
        pieces = [(low, high, other) for low, high, other, locked in grid.m2.get(x, [])
                  if other != net and (locked or not soft)]
        for low, high in mine:
            short = least - (high - low)
            if short <= 1e-9:
                continue
            below = min([low - last - gap for first, last, _ in pieces if last <= low + 1e-9] + [low - t.m2_end_inset])
            above = min([first - high - gap for first, last, _ in pieces if first >= high - 1e-9]
                        + [t.height - t.m2_end_inset - high])
            drop = max(0.0, min(short, below))
            if short - drop > above + 1e-9:
                return None
            low, high = d.snap_down(low - drop), d.snap_up(high + short - drop)
            if soft:
                for first, last, other, locked in grid.m2.get(x, []):
                    if other != net and not locked and first < high + gap - 1e-9 and low - gap < last - 1e-9:
                        victims[other] = (grid.m2, x, low, high)
            grid.m2[x].append((low, high, net, False))
            grid.wires.append(("Metal2", net, x, low + HALF_PAD, high - HALF_PAD, False))
    return victims


def _pin_row_choices(t, free_rows, accesses, width):
    """Neighbouring free rows for the pin stubs: those that most tracks cross clear of every Via1
    first, then from the middle of the cell outward."""
    least = int(t.data["pins"]["min_access"])
    runs = [free_rows[i:i + least] for i in range(len(free_rows) - least + 1)]
    runs = [run for run in runs if run[-1] - run[0] == least - 1]
    gap = d.rule("Mn_b")

    def clear(run):
        low, high = t.track_y(run[0]) - HALF_PAD, t.track_y(run[-1]) + HALF_PAD
        return sum(all(abs(x - ax) > 1e-6 or ay + HALF_PAD + gap <= low + 1e-9 or high + gap <= ay - HALF_PAD + 1e-9
                       for _, ax, ay in accesses) for x in tracks(t, width))

    return sorted(runs, key=lambda run: (-clear(run), abs(sum(run) / least - t.tracks / 2)))[:PIN_ROW_CHOICES]


def pin_groups(pins):
    """Pin nets that take tracks together: a pair X and X_N, or a net alone."""
    groups = []
    for net in pins:
        if net.endswith("_N") and net[:-2] in pins:
            continue
        groups.append((net, f"{net}_N") if f"{net}_N" in pins else (net,))
    return groups


def _pin_sets(t, grid, nets, reserved, pins):
    """Sets of pin tracks, as net -> x, least total distance from each net's nearest Via1 first. A pair
    takes neighbouring tracks, P on the left; a stub's track is free of other nets' Via1 across the
    pin rows."""
    gap = int(t.data["pins"]["pair_gap_tracks"])
    low, high = t.track_y(reserved[0]) - HALF_PAD, t.track_y(reserved[-1]) + HALF_PAD
    free = {(net, x) for net in pins for x in grid.columns
            if grid.blocked(grid.m2, x, low, high, net) == (False, set())}
    options = []
    for group in pin_groups(pins):
        choices = []
        for k in range(len(grid.columns) - gap * (len(group) - 1)):
            xs = [grid.columns[k + gap * i] for i in range(len(group))]
            if all((net, x) in free for net, x in zip(group, xs)):
                reach = sum(min(abs(x - px) for px, _ in nets[net]) for net, x in zip(group, xs))
                choices.append((reach, k, dict(zip(group, xs))))
        if not choices:
            return
        options.append(sorted(choices, key=lambda choice: choice[:2]))

    # Best-first over the product of each group's choices
    first = (0,) * len(options)
    queue, seen = [(_cost(options, first), first)], {first}
    while queue:
        _, picks = heapq.heappop(queue)
        places = {}
        for choice, pick in zip(options, picks):
            places.update(choice[pick][2])
        if len(set(places.values())) == len(places):
            yield places
        for i in range(len(picks)):
            after = picks[:i] + (picks[i] + 1,) + picks[i + 1:]
            if after[i] < len(options[i]) and after not in seen:
                seen.add(after)
                heapq.heappush(queue, (_cost(options, after), after))


def _cost(options, picks):
    return (round(sum(choice[pick][0] for choice, pick in zip(options, picks)), 6), picks)


def _pinned(t, columns, rows, fixed, width, accesses, reserved, places):
    """A grid with every Via1 locked and a locked Metal2 stub across the reserved rows for each pin."""
    grid = Grid(t, columns, rows, fixed, width)
    for net, x, y in accesses:
        grid.lock(grid.m2, x, y - HALF_PAD, y + HALF_PAD, net)
    low, high = t.track_y(reserved[0]), t.track_y(reserved[-1])
    for net, x in places.items():
        grid.lock(grid.m2, x, low - HALF_PAD, high + HALF_PAD, net)
        grid.wires.append(("Metal2", net, x, low, high, True))
        grid.stubs[net] = (x, low, high)
    return grid


def _escapes(grid, net, x, y, points):
    """Whether Metal2 from a point of the net can run along its track, past no other net's locked
    metal, to a row where a Via2 fits or to another point of the net."""
    t = grid.t
    levels = sorted({t.track_y(row) for row in grid.rows} | {t.track_y(row) for row in grid.fixed.values()}
                    | {py for px, py in points if abs(px - x) < 1e-6} | {y})
    rows = {t.track_y(row): row for row in grid.rows}
    start = levels.index(y)
    for step in (-1, 1):
        j = start + step
        while 0 <= j < len(levels):
            low, high = sorted((y, levels[j]))
            if grid.blocked(grid.m2, x, low - HALF_PAD, high + HALF_PAD, net)[0]:
                break
            level = levels[j]
            if any(abs(px - x) < 1e-6 and abs(py - level) < 1e-6 for px, py in points):
                return True
            if abs(level - t.track_y(grid.fixed.get(net, -1))) < 1e-6:
                return True
            if level in rows and _pad(grid, x, rows[level], grid.lines):
                return True
            j += step
    return False


@dataclass
class Routed:
    grid: Grid
    counts: dict                            # search bound -> the count at which the nets routed
    passes: int                             # routing passes run


def route_cell(t, accesses, width, pins):
    """Route every net, trying the pin rows that most tracks cross clear of Via1 first, the pin track
    sets nearest their nets first for each, and a few net orders for each set."""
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
    failed, passes = ["no set of pin tracks leaves every Via1 a way out"], 0
    for row_count, reserved in enumerate(_pin_row_choices(t, free_rows, accesses, width), 1):
        open_rows = [row for row in free_rows if row not in reserved]
        empty = Grid(t, columns, open_rows, fixed, width)
        for net, x, y in accesses:
            empty.lock(empty.m2, x, y - HALF_PAD, y + HALF_PAD, net)
        set_count = 0
        for places in _pin_sets(t, empty, nets, reserved, pins):
            grid = _pinned(t, columns, open_rows, fixed, width, accesses, reserved, places)
            ends = {net: [(x, low), (x, high)] for net, (x, low, high) in grid.stubs.items()}
            points = {net: nets[net] + ends.get(net, []) for net in nets}
            if not all(_escapes(grid, net, x, y, points[net]) for net in points for x, y in points[net]):
                continue
            set_count += 1
            if set_count > PIN_SETS:
                break
            order = sorted(nets, key=lambda net: (net not in fixed, -len(nets[net]), net))
            for attempt in range(1, ATTEMPTS + 1):
                grid = _pinned(t, columns, open_rows, fixed, width, accesses, reserved, places)
                passes += 1
                failed = route(grid, [(net, nets[net] + ends.get(net, [])) for net in order])
                if not failed:
                    counts = {"PIN_ROW_CHOICES": row_count, "PIN_SETS": set_count, "ATTEMPTS": attempt,
                              "RIPS": grid.rips}
                    return Routed(grid, counts, passes)
                rest = [net for net in order if net not in failed]
                shuffle.shuffle(rest)
                order = failed + rest
    raise LayoutError(f"the nets do not route ({', '.join(failed)})")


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
def draw_cell(layout, t, name, drawing, sites, routed):
    """The cell of this many sites with its frame, the placed units, the routes and the pin stubs."""
    cell = frame(layout, name, sites, t).cell
    cell.copy_shapes(drawing.cell)
    layout.delete_cell(drawing.cell.cell_index())
    draw_routes(cell, t, routed.grid, drawing.accesses, routed.grid.stubs)

    # PIN ACCESS
    used = metal3_tracks(layout, cell, t)
    for net, (x, low, high) in routed.grid.stubs.items():
        stub = db.DBox(x - t.m2_width / 2, low - HALF_PAD, x + t.m2_width / 2, high + HALF_PAD)
        if len(access_tracks(t, stub, used)) < t.data["pins"]["min_access"]:
            raise LayoutError(f"{name}: the pin {net} crosses too few free Metal3 tracks")
    return cell


def finish(layout, t, name, drawing, sites, pins):
    """Route the placed units at the least width that routes, up to WIDER sites past the given one,
    and draw the cell."""
    failure = f"the placement needs {sites} sites"
    for extra in range(WIDER + 1):
        try:
            routed = route_cell(t, drawing.accesses, round((sites + extra) * t.site_width, 6), pins)
        except LayoutError as error:
            failure = error
            continue
        cell = draw_cell(layout, t, name, drawing, sites + extra, routed)
        counts = routed.counts
        print(f"{name}: {sites + extra} sites, placement {sites}; {drawing.trials} unit positions, "
              f"pin rows {counts['PIN_ROW_CHOICES']}, pin set {counts['PIN_SETS']}, net order {counts['ATTEMPTS']}, "
              f"{counts['RIPS']} rip-ups, {routed.passes} routing passes; {time.monotonic() - drawing.began:.1f} s")
        return cell
    raise LayoutError(f"{name} does not route within {WIDER} sites more: {failure}")

import heapq
import math
import random
from dataclasses import dataclass, field

import klayout.db as db

from mcml import devices as d
from mcml import resistor
from mcml.layouts import access_tracks, metal3_tracks
from mcml.layouts.frame import frame
from mcml.layouts.tap import ACTIV_INSET, IMPLANT_INSET

NAME = "mcml_sleepbias"

# DEVICES
# Names, roles and nets (d, g, s, b) as mcml/schematics/bias.py writes them.
DEVICES = {
    "INVP": ("switch_p", "SLEEP_N", "SLEEP", "VDD", "VDD"),
    "INVN": ("switch_n", "SLEEP_N", "SLEEP", "VSS", "VSS"),
    "DIODE": ("tail", "IREF", "IREF", "VSS", "VSS"),
    "CLAMP": ("switch_n", "IREF", "SLEEP", "VSS", "VSS"),
    "PASS": ("pass", "VRFN", "SLEEP", "IREF", "VRFN"),
    "VRFNOFF": ("switch_n", "VRFN", "SLEEP", "VSS", "VSS"),
    "RLOAD": ("load", "RLOW", "VRFP", "VDD", "VDD"),
    "RPAIR": ("pair", "RLOW", "SLEEP_N", "RTAIL", "VSS"),
    "RTAIL": ("tail", "RTAIL", "IREF", "VSS", "VSS"),
    "FPAIR": ("pair", "VREF", "SLEEP_N", "FTAIL", "VSS"),
    "FTAIL": ("tail", "FTAIL", "IREF", "VSS", "VSS"),
    "AIN": ("amp_in", "AP1", "RLOW", "ACS", "VSS"),
    "AREF": ("amp_in", "AP2", "VREF", "ACS", "VSS"),
    "ATAIL": ("amp_tail", "ACS", "IREF", "VSS", "VSS"),
    "AP1": ("amp_p", "AP1", "AP1", "VDD", "VDD"),
    "AP2": ("amp_p", "AP2", "AP2", "VDD", "VDD"),
    "AUP": ("amp_p", "VRFP", "AP1", "VDD", "VDD"),
    "AP3": ("amp_p", "AN1", "AP2", "VDD", "VDD"),
    "AN1": ("amp_n", "AN1", "AN1", "VSS", "VSS"),
    "ADOWN": ("amp_n", "VRFP", "AN1", "VSS", "VSS"),
    "CAP": ("comp_cap", "VDD", "VRFP", "VDD", "VDD"),
    "VRFPOFF": ("switch_n", "VRFP", "SLEEP", "VSS", "VSS"),
}
PASS_DEVICE = "PASS"
DIVIDER = "ref_res"                     # equal legs in series from VDD down to VREF

# UNITS
# One device, or two that share their middle region. The rail row sits on the VSS rail, the upper row
# above it beside the divider, and the band units in the NWell band.
RAIL_UNITS = [("DIODE", "RTAIL", "FTAIL"), ("ATAIL",), ("AN1", "ADOWN"), ("INVN", "CLAMP"), ("VRFNOFF", "VRFPOFF")]
UPPER_UNITS = [("RPAIR",), ("FPAIR",), ("AIN", "AREF")]
BAND_UNITS = [("AP1", "AUP"), ("AP2", "AP3"), ("INVP",), ("RLOAD",), ("CAP",)]
PIN_NETS = ("IREF", "SLEEP")

# ROUTER SETTINGS
HALF_PAD = 0.145                        # half length of a lone via's Metal2 along its track
GATE_REACH = 1.5                        # farthest a gate head runs to a track of its own
OVERLAP = 0.05                          # least overlap of a Via1 pad on the strip it lands on
ATTEMPTS = 4                            # net orders tried for each choice of pin rows
PIN_ROW_CHOICES = 4                     # pin row pairs tried, from the middle of the cell outward
RIPS = 60                               # rip-ups allowed in one routing pass
VIA_COST, METAL2_COST, METAL3_COST, RIP_COST, HISTORY_COST = 0.6, 1.2, 1.0, 8.0, 1.0

# Layer pairs that any two units keep apart, with the kit rule that gives the space.
SPACING = [
    ("Activ", "Activ", "Act_b"), ("GatPoly", "GatPoly", "Gat_b"), ("GatPoly", "Activ", "Gat_d"),
    ("Metal1", "Metal1", "M1_e"), ("Metal2", "Metal2", "Mn_b"), ("pSD", "pSD", "pSD_b"),
    ("pSD", "nactiv", "pSD_d"), ("pSD", "ngate", "pSD_j"), ("SalBlock", "Activ", "Sal_d"),
    ("SalBlock", "GatPoly", "Sal_d"), ("NWell", "nactiv", "NW_d"), ("EXTBlock", "pSD", "EXTB_c"),
]


class LayoutError(ValueError):
    pass


def _device(t, role):
    if role not in t.devices:
        raise LayoutError(f"the template has no [devices.{role}]")
    return t.device(role)


def legs(t):
    return _device(t, DIVIDER).legs


def private_space(t):
    """PWell kept around the pass PMOS NWell: the template's space, never under the kit's NW.b1."""
    return max(t.nwell_private_space, d.rule("NW_b1"))


def pass_margin(t):
    """Room between the pass PMOS NWell and the cell edges, half the private space, so that any neighbour
    in any flip keeps it all."""
    return d.snap_up(private_space(t) / 2)


# PLACEMENT
class Drawing:
    """The units placed so far, drawn flat into a scratch cell, and the Via1 each left on a Metal2 track."""

    def __init__(self, layout, t):
        self.layout = layout
        self.t = t
        self.cell = layout.create_cell(f"{NAME}_body")
        self.accesses = []                  # (net, x, y)

    def region(self, cell, name):
        if name == "nactiv":
            return self.region(cell, "Activ") - self.region(cell, "pSD")
        if name == "ngate":
            return (self.region(cell, "GatPoly") & self.region(cell, "Activ")) - self.region(cell, "pSD")
        index = self.layout.layer(*resistor.LAYERS[name]) if name in resistor.LAYERS else d.layer(self.layout, name)
        return db.Region(cell.begin_shapes_rec(index)).merged()

    def top(self, names):
        return max(self.region(self.cell, name).bbox().to_dtype(self.layout.dbu).top for name in names)

    def clashes(self, trial, merged=None):
        """Faults between a trial unit and the units placed; pSD inside the merged box is joined later."""
        dbu = self.layout.dbu
        found = []
        for first, second, rule in SPACING:
            space = round(d.rule(rule) / dbu)
            for new_layer, old_layer in ((first, second), (second, first)):
                new, old = self.region(trial, new_layer), self.region(self.cell, old_layer)
                if merged is not None and new_layer == old_layer == "pSD":
                    old -= db.Region(merged.to_itype(dbu))
                if new.is_empty() or old.is_empty():
                    continue
                if not (new & old).is_empty() or new.separation_check(old, space).count():
                    found.append(f"{new_layer} to {old_layer}")
                if first == second:
                    break
        metal = self.region(trial, "Metal1")
        if metal.space_check(round(d.rule("M1_b") / dbu)).count() or metal.width_check(round(d.rule("M1_a") / dbu)).count():
            found.append("Metal1 inside the unit")

        # RAILS AND LEFT EDGE
        t = self.t
        half, height = round(t.rail_width / 2 / dbu), round(t.height / dbu)
        rails = db.Region(db.Box(-10 ** 7, -half, 10 ** 7, half)) + db.Region(db.Box(-10 ** 7, height - half, 10 ** 7, height + half))
        loose = metal.not_interacting(rails)
        keep = round((t.rail_width / 2 + d.rule("M1_e")) / dbu)
        if not loose.is_empty() and (loose.bbox().bottom < keep or loose.bbox().top > height - keep):
            found.append("Metal1 near a rail")
        for name, inset in (("Activ", ACTIV_INSET), ("pSD", IMPLANT_INSET), ("GatPoly", d.rule("Gat_b") / 2),
                            ("Metal1", d.rule("M1_b") / 2)):
            shapes = self.region(trial, name)
            if not shapes.is_empty() and shapes.bbox().left < round(inset / dbu):
                found.append(f"{name} near the left edge")
        return found

    def place(self, draws, columns, what, merged=None):
        """Draw a unit at the first Metal2 track that gives no fault, trying each variant in turn.

        draws: one drawing function or a list of variants; each draw(cell, x) returns its accesses.
        """
        reasons = set()
        for draw in draws if isinstance(draws, (list, tuple)) else [draws]:
            for x in columns:
                trial = self.layout.create_cell(f"{NAME}_trial")
                try:
                    accesses = draw(trial, x)
                    found = self.clashes(trial, merged)
                except (d.DeviceError, LayoutError) as error:
                    accesses, found = [], [str(error)]
                if not found:
                    self.cell.copy_shapes(trial)
                    self.accesses.extend(accesses)
                self.layout.delete_cell(trial.cell_index())
                if not found:
                    return
                reasons.update(found)
        raise LayoutError(f"{what} finds no place: {', '.join(sorted(reasons))}")


# ACCESS
def _columns(t, count=200):
    return [t.m2_x(k) for k in range(count) if t.free_track(k)]


def _pad_half():
    """Half length and half width of a lone Via1's Metal1 along a horizontal wire."""
    return d.snap(d.rule("V1_a") / 2 + d.rule("V1_c1")), d.snap(d.rule("V1_a") / 2 + d.rule("V1_c"))


def _strip_access(cell, t, strip, y, side, net):
    """A Via1 on the free track nearest a strip, reached by a Metal1 jog outward when the track misses it."""
    long, short = _pad_half()
    columns = _columns(t)
    centre = strip.center().x
    x = min(columns, key=lambda column: abs(column - centre))
    if abs(x - centre) > long + strip.width() / 2 - OVERLAP:
        if side == "left":
            x = max(column for column in columns if column <= centre)
            d.rect(cell, "Metal1", x, y - short, strip.right, y + short)
        elif side == "right":
            x = min(column for column in columns if column >= centre)
            d.rect(cell, "Metal1", strip.left, y - short, x, y + short)
        else:
            raise LayoutError(f"an inner strip of {net} misses the Metal2 tracks")
    d.via1(cell, x, y, m1="h")
    return (net, x, y)


def _head_access(cell, head, column, net, flush=None):
    """A Via1 on a gate head's track, joined by Metal1; flush sets the pad level with the head's bottom or top."""
    long, short = _pad_half()
    if flush == "bottom":
        y = d.snap(head.bottom + short)
    elif flush == "top":
        y = d.snap(head.top - short)
    else:
        y = d.snap(head.center().y)
    d.rect(cell, "Metal1", min(head.left, column - long), y - short, max(head.right, column + long), y + short)
    d.via1(cell, column, y, m1="h")
    return (net, column, y)


def _gate_column(t, head, taken):
    """A track of its own within reach of a gate head, so that the strips below it can leave both ways."""
    centre = head.center().x
    free = [column for column in _columns(t) if column not in taken and abs(column - centre) <= GATE_REACH]
    return min(free, key=lambda column: abs(column - centre)) if free else None


# MOS UNITS
def _spread(t, device, width, fingers, head):
    """The inner region width that puts strips a whole free-track pitch apart: the first two strips for
    two fingers, the inner strips for more."""
    pitch = 2 * t.m2_pitch
    least = d.mos_length(device.l, 2) - d.mos_length(device.l, 1) - device.l
    if fingers > 2:
        return d.snap(pitch * math.ceil((device.l + least) / pitch - 1e-6) - device.l)
    shape = d.probe(device.model, width, device.l, fingers, head=head, nwell=False)
    step = shape.regions[1].center().x - shape.regions[0].center().x
    return d.snap(least + 2 * (pitch * math.ceil(step / pitch - 1e-6) - step))


def _unit_nets(names, device):
    """Strip nets left to right and gate nets of a unit: devices of two fingers on one gate and source
    side by side, or one or two devices of one finger that share the middle strip."""
    nets = [DEVICES[name] for name in names]
    if device.ng == 2:
        if len({(gate, source) for _, _, gate, source, _ in nets}) != 1:
            raise LayoutError(f"{names} share no gate and source")
        source = nets[0][3]
        return [source] + [net for _, drain, *_ in nets for net in (drain, source)], [nets[0][2]]
    if device.ng != 1 or len(names) > 2:
        raise LayoutError(f"{names}: a unit of one-finger devices holds one or two")
    if len(names) == 1:
        _, drain, gate, source, _ = nets[0]
        return [source, drain], [gate]
    if nets[0][3] != nets[1][3]:
        raise LayoutError(f"{names} share no source")
    return [nets[0][1], nets[0][3], nets[1][1]], [nets[0][2], nets[1][2]]


def mos_unit(t, names, floor=0.0):
    """NMOS on the VSS rail with heads on top, or PMOS under the VDD rail with heads below."""
    devices = {_device(t, DEVICES[name][0]) for name in names}
    if len(devices) != 1:
        raise LayoutError(f"{names} differ in size")
    device = devices.pop()
    regions, gates = _unit_nets(names, device)
    fingers = len(regions) - 1
    width = device.w * len(names)
    joined = len(set(gates)) == 1
    pmos = device.model == "sg13_lv_pmos"
    head = "bottom" if pmos else "top"
    rail = "VDD" if pmos else "VSS"
    if any(DEVICES[name][4] != rail for name in names):
        raise LayoutError(f"{names}: a body off {rail} needs a well of its own")
    # Fingers on one gate with rail and drain strips in turn are spread a free-track pitch apart, so that
    # the gate's Via1 sits over a rail strip's track and every drain can leave up or down.
    on_rail = [net == rail for net in regions]
    alternate = all(first != second for first, second in zip(on_rail, on_rail[1:]))
    inner = _spread(t, device, width, fingers, head) if joined and fingers > 1 and alternate else None
    shape = d.probe(device.model, width, device.l, fingers, head=head, joined=joined, inner=inner, nwell=False)

    # HEIGHT
    keep = d.snap(t.rail_width / 2 + d.rule("M1_e"))
    loose = [strip for strip, net in zip(shape.regions, regions) if net != rail] + list(shape.heads)
    if pmos:
        y = d.snap_down(min(t.height - keep - max(box.top for box in loose),
                            t.height - IMPLANT_INSET - shape.implant.top))
        if y + shape.activ.bottom < t.nwell_bottom + d.rule("NW_c") - 1e-9:
            raise LayoutError(f"{names} do not fit in the NWell band")
    else:
        y = d.snap_up(max(keep - min(box.bottom for box in loose), ACTIV_INSET - shape.activ.bottom,
                          floor - shape.extent.bottom))
    anchor = next((index for index, net in enumerate(regions) if net != rail), None)
    offset = shape.heads[0].center().x if anchor is None else shape.regions[anchor].center().x

    def draw(cell, column):
        mos = d.mos(cell, device.model, width, device.l, fingers, at=(d.snap(column - offset), y), head=head,
                    joined=joined, inner=inner, nwell=False)
        accesses, used = [], {}
        middle = d.snap(mos.activ.center().y)
        for index, (strip, net) in enumerate(zip(mos.regions, regions)):
            if net == rail:
                d.rect(cell, "Metal1", strip.left, strip.top if pmos else 0, strip.right, t.height if pmos else strip.bottom)
                continue
            side = "left" if index == 0 else "right" if index == len(regions) - 1 else None
            access = _strip_access(cell, t, strip, middle, side, net)
            if access[1] in used:
                raise LayoutError(f"{names}: two strips on one track")
            used[access[1]] = index
            accesses.append(access)

        # GATES
        taken = set(used)
        for index, (pad, net) in enumerate(zip(mos.heads, gates)):
            column = _gate_column(t, pad, taken)
            if column is None and len(mos.heads) == 1:
                column = min(taken, key=lambda x: abs(x - pad.center().x))
            elif column is None:
                outer = 0 if index == 0 else len(regions) - 1
                column = next(x for x, strip in used.items() if strip == outer)
            taken.add(column)
            flush = ("top" if pmos else "bottom") if pad.height() < _pad_half()[1] * 2 else None
            accesses.append(_head_access(cell, pad, column, net, flush))
        return accesses

    return draw


def pass_unit(t, name, floor):
    """The sleep pass PMOS in an NWell of its own from floor up, with an NWell tie on its drain."""
    _, drain, gate, source, body = DEVICES[name]
    if body != drain:
        raise LayoutError(f"{name} has its body on {body}, not on its drain")
    device = _device(t, DEVICES[name][0])
    if device.ng > 2:
        raise LayoutError(f"{name} has more than two fingers")
    regions = [drain, source] if device.ng == 1 else [drain, source, drain]
    margin = pass_margin(t)

    # Two fingers are spread so that the middle strip lands on the next free track.
    inner = _spread(t, device, device.w, 2, "top") if device.ng == 2 else None
    shape = d.probe(device.model, device.w, device.l, device.ng, head="top", inner=inner, nwell=False)
    tie_width = d.snap_up(d.rule("Cnt_a") + 2 * d.rule("Cnt_c"))
    tie_gap = d.snap_up(d.rule("pSD_c") + d.rule("pSD_d"))
    well_top = d.snap_down(t.nwell_bottom - private_space(t))
    y = d.snap_up(max(margin, floor) + d.rule("NW_c"))
    if y + shape.activ.top + d.rule("NW_c") > well_top + 1e-9:
        raise LayoutError(f"{name} is too tall for the room under the NWell band")

    def draw(cell, column):
        x = d.snap(column - shape.regions[0].center().x)
        tie_left = d.snap(x - tie_gap - tie_width)
        if tie_left - d.rule("NW_e") < margin - 1e-9:
            raise LayoutError("the pass PMOS NWell reaches the left edge")
        mos = d.mos(cell, device.model, device.w, device.l, device.ng, at=(x, y), head="top", inner=inner, nwell=False)
        tie = d.ntap(cell, db.DBox(tie_left, mos.activ.bottom, tie_left + tie_width, mos.activ.top), nwell=False)
        well = d.draw(cell, "NWell", d.bounds([d.grow(mos.activ, d.rule("NW_c")), d.grow(tie.activ, d.rule("NW_e"))]))
        if well.top > well_top + 1e-9 or well.bottom < margin - 1e-9:
            raise LayoutError("the pass PMOS NWell is too close to the band or the bottom edge")

        # TIE AND STRIPS
        middle = d.snap(mos.activ.center().y)
        short = _pad_half()[1]
        d.rect(cell, "Metal1", tie.metal.left, middle - short, mos.regions[0].right, middle + short)
        accesses = []
        for index, (strip, net) in enumerate(zip(mos.regions, regions)):
            side = "right" if index == len(regions) - 1 else None
            accesses.append(_strip_access(cell, t, strip, middle, side, net))

        # GATE
        bar = mos.heads[0]
        used = {access[1] for access in accesses}
        column = _gate_column(t, bar, used) or min(used, key=lambda x: abs(x - bar.center().x))
        accesses.append(_head_access(cell, bar, column, gate, "bottom" if bar.height() < 2 * short else None))
        return accesses

    return draw


def well_tie_unit(t):
    """An NWell tie under the VDD rail, so that the band's PMOS bodies are on VDD within the cell too."""
    size = d.snap_up(d.rule("Cnt_a") + 2 * d.rule("Cnt_c"))
    length = d.snap_up(max(size, d.rule("Act_d") / size))
    top = d.snap_down(t.height - max(ACTIV_INSET, IMPLANT_INSET + d.rule("pSD_c1")))

    def draw(cell, column):
        left = d.snap(column - length / 2)
        tie = d.ntap(cell, db.DBox(left, top - size, left + length, top), nwell=False)
        d.rect(cell, "Metal1", tie.metal.left, tie.metal.bottom, tie.metal.right, t.height)
        if tie.activ.bottom - t.nwell_bottom < d.rule("NW_e"):
            raise LayoutError("the NWell tie does not fit in the band")
        return []

    return draw


def divider_unit(t):
    """The reference divider: straight rppd legs stacked under the band, in series at alternate ends."""
    device = _device(t, DIVIDER)
    if device.model not in resistor.MODELS:
        raise LayoutError(f"devices.{DIVIDER} is {device.model!r}, not a poly resistor")
    count = legs(t)
    pitch = d.snap(device.w + d.rule("Gat_b"))
    first = d.snap_down(t.nwell_bottom - d.rule("NW_d") - d.rule("Sal_c") - device.w)

    def draw(cell, column):
        x = d.snap(column + d.rule("Sal_e") + d.rule("Cnt_a") / 2)
        bodies = [resistor.rppd(cell, device.w, device.l, at=(x, d.snap(first - i * pitch))) for i in range(count)]
        for i in range(count - 1):
            upper, lower = bodies[i].heads[1 - i % 2], bodies[i + 1].heads[1 - i % 2]
            d.rect(cell, "Metal1", upper.left, lower.top, upper.right, upper.bottom)

        # ENDS
        # The top leg's free head climbs to the VDD rail, the bottom leg's becomes VREF.
        top_head, bottom_head = bodies[0].heads[0], bodies[-1].heads[count % 2]
        d.rect(cell, "Metal1", top_head.left, top_head.top, top_head.right, t.height)
        return [_strip_access(cell, t, bottom_head, d.snap(bottom_head.center().y), "left", "VREF")]

    return draw


# ROUTING
# Metal2 runs on the free tracks and Metal3 on the row tracks. Each piece of metal is kept as an
# interval with its net; locked pieces (Via1 pads, pin stubs) stay, routed ones can be ripped up.
@dataclass
class Grid:
    t: object
    columns: list                           # x of the free Metal2 tracks inside the cell
    rows: list                              # Metal3 tracks open to routing
    fixed: dict                             # net -> Metal3 track that the frame draws for it
    width: float
    m2: dict = field(default_factory=dict)  # column x -> [(low, high, net, locked)]
    m3: dict = field(default_factory=dict)  # row -> [(left, right, net, locked)]
    wires: list = field(default_factory=list)
    history: dict = field(default_factory=dict)     # metal bucket -> times it was fought over

    def buckets(self, table, key, low, high):
        layer = "2" if table is self.m2 else "3"
        size = 2 * HALF_PAD
        return [(layer, key, i) for i in range(math.floor(low / size), math.floor(high / size) + 1)]

    def penalty(self, table, key, low, high):
        return sum(self.history.get(bucket, 0) for bucket in self.buckets(table, key, low, high))

    def blocked(self, table, key, low, high, net):
        """Whether a locked piece of another net is too close, and which routed nets are."""
        gap = d.rule("Mn_b")
        hard, soft = False, set()
        for first, last, other, locked in table.get(key, []):
            if other == net or high + gap <= first + 1e-9 or last + gap <= low + 1e-9:
                continue
            if locked:
                hard = True
            else:
                soft.add(other)
        return hard, soft

    def lock(self, table, key, low, high, net):
        table.setdefault(key, []).append((low, high, net, True))

    def unroute(self, net):
        for table in (self.m2, self.m3):
            for key in table:
                table[key] = [entry for entry in table[key] if entry[3] or entry[2] != net]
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
    """Next nodes, each with its step length (None for a Via2) and the metal interval the step takes."""
    t = grid.t
    layer, x, where = node
    if layer == "2":
        levels = stops[x]
        i = levels.index(where)
        for j in (i - 1, i + 1):
            if 0 <= j < len(levels):
                low, high = sorted((where, levels[j]))
                yield ("2", x, levels[j]), high - low, (grid.m2, x, low - HALF_PAD, high + HALF_PAD)
        if x + HALF_PAD > grid.width - d.rule("Mn_b") / 2 + 1e-9:
            return
        for row in rows:
            if abs(t.track_y(row) - where) < 1e-6:
                yield ("3", x, row), None, (grid.m3, row, x - HALF_PAD, x + HALF_PAD)
    else:
        i = grid.columns.index(x)
        for j in (i - 1, i + 1):
            if 0 <= j < len(grid.columns) and grid.columns[j] + HALF_PAD <= grid.width - d.rule("Mn_b") / 2 + 1e-9:
                left, right = sorted((x, grid.columns[j]))
                yield ("3", grid.columns[j], where), right - left, (grid.m3, where, left - HALF_PAD, right + HALF_PAD)
        y = t.track_y(where)
        yield ("2", x, y), None, (grid.m2, x, y - HALF_PAD, y + HALF_PAD)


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
        for after, step, (table, key, low, high) in _neighbours(grid, node, stops, rows):
            hard, others = grid.blocked(table, key, low, high, net)
            if hard or (others and not soft):
                continue
            weight = VIA_COST if step is None else step * (METAL3_COST if after[0] == "3" else METAL2_COST)
            total = cost + weight + RIP_COST * len(others - hits[node]) + HISTORY_COST * grid.penalty(table, key, low, high)
            if total < best.get(after, 1e9) - 1e-12:
                best[after] = total
                parent[after] = node
                hits[after] = hits[node] | others
                trails[after] = trails[node] + (((table, key, low, high),) if others else ())
                count += 1
                heapq.heappush(queue, (total, count, after))
    return None


def _commit(grid, net, path):
    for a, b in zip(path, path[1:]):
        if a[0] == b[0] == "2":
            low, high = sorted((a[2], b[2]))
            grid.m2.setdefault(a[1], []).append((low - HALF_PAD, high + HALF_PAD, net, False))
            grid.wires.append(("Metal2", net, a[1], low, high, False))
        elif a[0] == b[0] == "3":
            left, right = sorted((a[1], b[1]))
            grid.m3.setdefault(a[2], []).append((left - HALF_PAD, right + HALF_PAD, net, False))
            grid.wires.append(("Metal3", net, a[2], left, right, False))
        else:
            lower, upper = (a, b) if a[0] == "2" else (b, a)
            grid.m2.setdefault(lower[1], []).append((lower[2] - HALF_PAD, lower[2] + HALF_PAD, net, False))
            grid.m3.setdefault(upper[2], []).append((lower[1] - HALF_PAD, lower[1] + HALF_PAD, net, False))
            grid.wires.append(("Via2", net, lower[1], lower[2], upper[2], False))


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


def _pin_stubs(grid, nets, reserved):
    """A locked Metal2 stub across the reserved rows for each pin net, on the free track nearest its accesses."""
    t = grid.t
    low, high = t.track_y(reserved[0]), t.track_y(reserved[-1])
    pins = {}
    for net in PIN_NETS:
        centre = sum(x for x, _ in nets[net]) / len(nets[net])
        for x in sorted(grid.columns, key=lambda column: abs(column - centre)):
            if grid.blocked(grid.m2, x, low - HALF_PAD, high + HALF_PAD, net) == (False, set()):
                grid.lock(grid.m2, x, low - HALF_PAD, high + HALF_PAD, net)
                grid.wires.append(("Metal2", net, x, low, high, True))
                pins[net] = (x, low, high)
                break
        else:
            return None
    return pins


def route_cell(t, accesses, width):
    """Route every net, trying the pin rows from the middle outward and a few net orders for each."""
    nets = {}
    for net, x, y in accesses:
        nets.setdefault(net, []).append((x, y))
    missing = [net for net in PIN_NETS if net not in nets]
    if missing:
        raise LayoutError(f"no device reaches the pin {', '.join(missing)}")
    fixed = {"VRFN": t.vrfn_track, "VRFP": t.vrfp_track}
    free_rows = [row for row in range(1, t.tracks) if row not in fixed.values()]
    columns = [x for x in _columns(t) if x <= width - t.m2_offset + 1e-9]
    shuffle = random.Random(1)
    failed = []
    for reserved in _pin_row_choices(t, free_rows):
        order = sorted(nets, key=lambda net: (net not in fixed, -len(nets[net]), net))
        for _ in range(ATTEMPTS):
            grid = Grid(t, columns, [row for row in free_rows if row not in reserved], fixed, width)
            for net, x, y in accesses:
                grid.lock(grid.m2, x, y - HALF_PAD, y + HALF_PAD, net)
            pins = _pin_stubs(grid, nets, reserved)
            if pins is None:
                break
            stubs = {net: [(x, low), (x, high)] for net, (x, low, high) in pins.items()}
            failed = route(grid, [(net, nets[net] + stubs.get(net, [])) for net in order])
            if not failed:
                return grid, pins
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
            d.rect(cell, "Metal3", first - HALF_PAD, y - half, last + HALF_PAD, y + half)
        else:
            d.via2(cell, key, first)
            spans.setdefault((net, key), []).append((first - HALF_PAD, first + HALF_PAD))

    # METAL2
    least = _least_metal2(t)
    for (net, x), pieces in spans.items():
        for low, high in _merge(pieces):
            if high - low < least - 1e-9:
                raise LayoutError(f"the Metal2 of {net} at x = {x} is under the minimum area")
            box = d.rect(cell, "Metal2", x - half, d.snap(low), x + half, d.snap(high))
            stub = pins.get(net)
            if stub and abs(stub[0] - x) < 1e-6 and low - 1e-6 <= stub[1] <= high + 1e-6:
                d.pin(cell, "Metal2", box, net)


# CELL
def sleepbias(layout, t):
    """Place and route the cell; when a plan does not route, the next one moves the divider or the pass PMOS."""
    failures = []
    for divider_last, corner in ((True, False), (False, False), (True, True), (False, True)):
        try:
            return _sleepbias(layout, t, divider_last, corner)
        except LayoutError as error:
            failures.append(str(error))
            scratch = [cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(f"{NAME}_")]
            for index in scratch:
                layout.delete_cell(index)
    raise LayoutError("; ".join(failures))


def _sleepbias(layout, t, divider_last, corner):
    columns = _columns(t)
    margin = pass_margin(t)

    # RAIL ROW
    drawing = Drawing(layout, t)
    for names in RAIL_UNITS:
        drawing.place(mos_unit(t, names), columns, "+".join(names))
    floor = d.snap_up(drawing.top(("Metal1", "GatPoly", "Activ")) + d.rule("M1_e"))

    # The pass PMOS goes above the rail row where its NWell fits there, else first into the lower left
    # corner, and the upper units may then also sit on top of it.
    try:
        upper_pass = pass_unit(t, PASS_DEVICE, d.snap_up(drawing.top(("nactiv",)) + d.rule("NW_d")))
        if corner:
            raise LayoutError("the pass PMOS goes into the corner")
    except LayoutError:
        upper_pass = None
        layout.delete_cell(drawing.cell.cell_index())
        drawing = Drawing(layout, t)
        drawing.place(pass_unit(t, PASS_DEVICE, 0.0), columns, PASS_DEVICE)
        for names in RAIL_UNITS:
            drawing.place(mos_unit(t, names), columns, "+".join(names))
    floors = sorted({floor, d.snap_up(drawing.top(("Metal1", "GatPoly", "Activ")) + d.rule("M1_e"))})

    # UPPER ROW
    if not divider_last:
        drawing.place(divider_unit(t), columns, "the divider")
    for names in UPPER_UNITS:
        drawing.place([mos_unit(t, names, level) for level in floors], columns, "+".join(names))
    if divider_last:
        drawing.place(divider_unit(t), columns, "the divider")
    if upper_pass:
        drawing.place(upper_pass, columns, PASS_DEVICE)

    # NWELL BAND
    # The PMOS units share one pSD box, so they keep only the Activ and Metal1 spaces. The NWell tie goes
    # in first, on the left, so that the box stays clear of it.
    band = db.DBox(0, t.nwell_bottom, 1e4, t.height + t.nwell_overhang)
    drawing.place(well_tie_unit(t), columns, "the NWell tie")
    for names in BAND_UNITS:
        drawing.place(mos_unit(t, names), columns, "+".join(names), merged=band)
    implant = drawing.region(drawing.cell, "pSD") & db.Region(band.to_itype(layout.dbu))
    if not implant.is_empty():
        d.draw(drawing.cell, "pSD", implant.bbox().to_dtype(layout.dbu))

    # WIDTH
    right = 0.0
    for name, inset in (("Activ", ACTIV_INSET), ("pSD", IMPLANT_INSET), ("GatPoly", d.rule("Gat_b") / 2),
                        ("Metal1", d.rule("M1_b") / 2), ("NWell", margin), ("EXTBlock", d.rule("EXTB_b") / 2)):
        shapes = drawing.region(drawing.cell, name)
        if not shapes.is_empty():
            right = max(right, shapes.bbox().to_dtype(layout.dbu).right + inset)
    sites = t.sites_for(right)

    # ROUTES
    # The narrowest width that routes wins; each step adds one free track on the right.
    for extra in range(0, 3 * t.width_multiple, t.width_multiple):
        width = round((sites + extra) * t.site_width, 6)
        try:
            grid, pins = route_cell(t, drawing.accesses, width)
        except LayoutError as error:
            failure = error
            continue
        sites += extra
        break
    else:
        raise LayoutError(f"{NAME} does not route: {failure}")

    cell = frame(layout, NAME, sites, t).cell
    cell.copy_shapes(drawing.cell)
    layout.delete_cell(drawing.cell.cell_index())
    draw_routes(cell, t, grid, drawing.accesses, pins)

    # PIN ACCESS
    used = metal3_tracks(layout, cell, t)
    for net, (x, low, high) in pins.items():
        stub = db.DBox(x - t.m2_width / 2, low - HALF_PAD, x + t.m2_width / 2, high + HALF_PAD)
        if len(access_tracks(t, stub, used)) < t.data["pins"]["min_access"]:
            raise LayoutError(f"the pin {net} crosses too few free Metal3 tracks")
    return cell


def cells(template):
    return {NAME: sleepbias}

import math
import time
from dataclasses import dataclass

import klayout.db as db

from mcml import devices as d
from mcml import resistor
from mcml.layouts.tap import ACTIV_INSET, IMPLANT_INSET

GATE_REACH = 1.5                        # farthest a gate head runs to a track of its own
OVERLAP = 0.05                          # least overlap of a Via1 pad on the strip it lands on
ALTERNATE_FROM = 2                      # NMOS units of more fingers than this on separate gates alternate their heads

# Layer pairs that any two units keep apart, with the kit rule that gives the space.
SPACING = [
    ("Activ", "Activ", "Act_b"), ("GatPoly", "GatPoly", "Gat_b"), ("GatPoly", "Activ", "Gat_d"),
    ("Metal1", "Metal1", "M1_e"), ("Metal2", "Metal2", "Mn_b"), ("pSD", "pSD", "pSD_b"),
    ("pSD", "nactiv", "pSD_d"), ("pSD", "ngate", "pSD_j"), ("SalBlock", "Activ", "Sal_d"),
    ("SalBlock", "GatPoly", "Sal_d"), ("NWell", "nactiv", "NW_d"), ("EXTBlock", "pSD", "EXTB_c"),
]
INSETS = [("Activ", ACTIV_INSET), ("pSD", IMPLANT_INSET), ("GatPoly", d.rule("Gat_b") / 2),
          ("Metal1", d.rule("M1_b") / 2)]
LAYERS = sorted({name for first, second, _ in SPACING for name in (first, second)} | {name for name, _ in INSETS})


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    """One MOS device of a cell, named and wired as its schematic writes it."""
    name: str
    role: str
    drain: str
    gate: str
    source: str
    body: str


def role_device(t, role, drive=1):
    if role not in t.devices:
        raise LayoutError(f"the template has no [devices.{role}]")
    return t.device(role, drive)


def tracks(t, width=None):
    """x of every Metal2 track, inside a cell of this width when given."""
    count = 200 if width is None else round(width / t.m2_pitch)
    return [t.m2_x(k) for k in range(count)]


def pad_half():
    """Half length and half width of a lone Via1's Metal1 along a horizontal wire."""
    return d.snap(d.rule("V1_a") / 2 + d.rule("V1_c1")), d.snap(d.rule("V1_a") / 2 + d.rule("V1_c"))


# CLASHES
def region(layout, cell, name):
    if name == "nactiv":
        return region(layout, cell, "Activ") - region(layout, cell, "pSD")
    if name == "ngate":
        return (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")) - region(layout, cell, "pSD")
    index = layout.layer(*resistor.LAYERS[name]) if name in resistor.LAYERS else d.layer(layout, name)
    return db.Region(cell.begin_shapes_rec(index)).merged()


def regions(layout, cell):
    """Every layer that the clash rules read, merged."""
    return {name: region(layout, cell, name) for name in LAYERS}


def clashes(t, layout, new, old, merged=None):
    """Faults between a unit's layers and those of the units placed, both as tables of merged regions."""
    dbu = layout.dbu
    found = []
    for first, second, rule in SPACING:
        space = round(d.rule(rule) / dbu)
        for new_layer, old_layer in ((first, second), (second, first)):
            mine, theirs = new[new_layer], old[old_layer]
            if merged is not None and new_layer == old_layer == "pSD":
                theirs = theirs - db.Region(merged.to_itype(dbu))
            if mine.is_empty() or theirs.is_empty():
                continue
            if not (mine & theirs).is_empty() or mine.separation_check(theirs, space).count():
                found.append(f"{new_layer} to {old_layer}")
            if first == second:
                break
    metal = new["Metal1"]
    if metal.space_check(round(d.rule("M1_b") / dbu)).count() or metal.width_check(round(d.rule("M1_a") / dbu)).count():
        found.append("Metal1 inside the unit")

    # RAILS AND LEFT EDGE
    half, height = round(t.rail_width / 2 / dbu), round(t.height / dbu)
    rails = db.Region(db.Box(-10 ** 7, -half, 10 ** 7, half)) + db.Region(db.Box(-10 ** 7, height - half, 10 ** 7, height + half))
    loose = metal.not_interacting(rails)
    keep = round((t.rail_width / 2 + d.rule("M1_e")) / dbu)
    if not loose.is_empty() and (loose.bbox().bottom < keep or loose.bbox().top > height - keep):
        found.append("Metal1 near a rail")
    band = db.Region(db.DBox(-1e4, t.nwell_bottom, 1e4, t.height + t.nwell_overhang).to_itype(dbu))
    nactiv = new["nactiv"].not_inside(band)
    if not nactiv.is_empty() and nactiv.bbox().top > round((t.nwell_bottom - d.rule("NW_d")) / dbu):
        found.append("N+ Activ near the NWell band")
    for name, inset in INSETS:
        shapes = new[name]
        if not shapes.is_empty() and shapes.bbox().left < round(inset / dbu):
            found.append(f"{name} near the left edge")
    return found


def right_edge(layout, table, extra=()):
    """The least cell width that keeps every layer of a region table its inset from the right edge."""
    right = 0.0
    for name, inset in list(INSETS) + list(extra):
        shapes = table[name]
        if not shapes.is_empty():
            right = max(right, shapes.bbox().to_dtype(layout.dbu).right + inset)
    return right


# PLACEMENT
class Drawing:
    """The units placed so far, drawn flat into a scratch cell, and the Via1 each left on a Metal2 track."""

    def __init__(self, layout, t, name):
        self.layout = layout
        self.t = t
        self.name = name
        self.cell = layout.create_cell(f"{name}_body")
        self.accesses = []                  # (net, x, y)
        self.boxes = {}                     # unit name -> extent
        self.trials = 0                     # unit positions tried
        self.began = time.monotonic()

    def region(self, cell, name):
        return region(self.layout, cell, name)

    def top(self, names, cell=None):
        return max(self.region(cell or self.cell, name).bbox().to_dtype(self.layout.dbu).top for name in names)

    def clashes(self, trial, merged=None):
        """Faults between a trial unit and the units placed; pSD inside the merged box is joined later."""
        return clashes(self.t, self.layout, regions(self.layout, trial), regions(self.layout, self.cell), merged)

    def place(self, draws, columns, what, merged=None):
        """Draw a unit at the first Metal2 track that gives no fault, trying each variant in turn.

        draws: one drawing function or a list of variants; each draw(cell, x) returns its accesses.
        """
        reasons = set()
        for draw in draws if isinstance(draws, (list, tuple)) else [draws]:
            for x in columns:
                self.trials += 1
                trial = self.layout.create_cell(f"{self.name}_trial")
                try:
                    accesses = draw(trial, x)
                    found = self.clashes(trial, merged)
                except (d.DeviceError, LayoutError) as error:
                    accesses, found = [], [str(error)]
                if not found:
                    self.boxes[what] = trial.dbbox()
                    self.cell.copy_shapes(trial)
                    self.accesses.extend(accesses)
                self.layout.delete_cell(trial.cell_index())
                if not found:
                    return x
                reasons.update(found)
        raise LayoutError(f"{what} finds no place: {', '.join(sorted(reasons))}")

    def right(self, extra=()):
        """The least cell width that keeps every layer its inset from the right edge."""
        table = {name: self.region(self.cell, name) for name, _ in list(INSETS) + list(extra)}
        return right_edge(self.layout, table, extra)


# ACCESS
def strip_access(cell, t, strip, y, side, net):
    """A Via1 on the track nearest a strip, reached by a Metal1 jog outward when the track misses it."""
    long, short = pad_half()
    columns = tracks(t)
    centre = strip.center().x
    x = min(columns, key=lambda column: abs(column - centre))
    if abs(x - centre) > long + strip.width() / 2 - OVERLAP:
        if side == "left":
            if centre < columns[0]:
                raise LayoutError(f"a strip of {net} lies left of the first track")
            x = max(column for column in columns if column <= centre)
            d.rect(cell, "Metal1", x, y - short, strip.right, y + short)
        elif side == "right":
            if centre > columns[-1]:
                raise LayoutError(f"a strip of {net} lies right of the last track")
            x = min(column for column in columns if column >= centre)
            d.rect(cell, "Metal1", strip.left, y - short, x, y + short)
        else:
            raise LayoutError(f"an inner strip of {net} misses the Metal2 tracks")
    d.via1(cell, x, y, m1="h")
    return (net, x, y)


def head_access(cell, head, column, net, flush=None):
    """A Via1 on a gate head's track, joined by Metal1; flush sets the pad level with the head's bottom or top."""
    long, short = pad_half()
    if flush == "bottom":
        y = d.snap(head.bottom + short)
    elif flush == "top":
        y = d.snap(head.top - short)
    else:
        y = d.snap(head.center().y)
    d.rect(cell, "Metal1", min(head.left, column - long), y - short, max(head.right, column + long), y + short)
    d.via1(cell, column, y, m1="h")
    return (net, column, y)


def joined_nets(cell, accesses, what):
    """Fail when one piece of Metal1 holds the Via1 of two nets."""
    layout = cell.layout()
    metal = db.Region(cell.begin_shapes_rec(d.layer(layout, "Metal1"))).merged()
    for polygon in metal.each():
        nets = {net for net, x, y in accesses if polygon.inside(db.DPoint(x, y).to_itype(layout.dbu))}
        if len(nets) > 1:
            raise LayoutError(f"{what}: Metal1 joins {' and '.join(sorted(nets))}")


def gate_column(t, head, taken):
    """A track of its own within reach of a gate head, so that the strips below it can leave both ways."""
    centre = head.center().x
    free = [column for column in tracks(t) if column not in taken and abs(column - centre) <= GATE_REACH]
    return min(free, key=lambda column: abs(column - centre)) if free else None


# MOS UNITS
def spread(t, device, width, fingers, head, pitch=None):
    """The inner region width that puts strips a whole number of pitches apart: the first two strips for
    two fingers, the inner strips for more."""
    pitch = pitch or 2 * t.m2_pitch
    least = d.mos_length(device.l, 2) - d.mos_length(device.l, 1) - device.l
    if fingers > 2:
        return d.snap(pitch * math.ceil((device.l + least) / pitch - 1e-6) - device.l)
    shape = d.probe(device.model, width, device.l, fingers, head=head, nwell=False)
    step = shape.regions[1].center().x - shape.regions[0].center().x
    return d.snap(least + 2 * (pitch * math.ceil(step / pitch - 1e-6) - step))


def unit_nets(parts, device):
    """Strip nets left to right and gate nets of a unit: devices of an even finger count on one gate and
    source side by side, or a chain of one-finger devices in which neighbours share a strip."""
    names = [part.name for part in parts]
    if device.ng % 2 == 0:
        if len({(part.gate, part.source) for part in parts}) != 1:
            raise LayoutError(f"{names} share no gate and source")
        source = parts[0].source
        return [source] + [net for part in parts for _ in range(device.ng // 2) for net in (part.drain, source)], [parts[0].gate]
    if device.ng != 1:
        raise LayoutError(f"{names}: a unit holds one-finger devices or devices of an even finger count")
    ends = [(part.source, part.drain) for part in parts]
    if len(parts) == 1:
        return list(ends[0]), [parts[0].gate]
    # The first device turns so that its right strip is one that the second has.
    first = ends[0] if ends[0][1] in ends[1] else ends[0][::-1]
    regions = list(first)
    for names_pair, (source, drain) in zip(zip(names, names[1:]), ends[1:]):
        if regions[-1] == source:
            regions.append(drain)
        elif regions[-1] == drain:
            regions.append(source)
        else:
            raise LayoutError(f"{names_pair[0]} and {names_pair[1]} share no strip")
    return regions, [part.gate for part in parts]


def mos_unit(t, parts, floor=0.0, pitch=None, drive=1):
    """NMOS on the VSS rail with heads on top, or PMOS under the VDD rail with heads below.

    An NMOS unit whose strips all leave the rail sits on floor, or as low as the rail allows. pitch 0
    keeps the kit's least spacing between fingers.
    """
    names = [part.name for part in parts]
    devices = {role_device(t, part.role, drive) for part in parts}
    if len(devices) != 1:
        raise LayoutError(f"{names} differ in size")
    device = devices.pop()
    regions, gates = unit_nets(parts, device)
    fingers = len(regions) - 1
    width = device.w * len(parts)
    joined = len(set(gates)) == 1
    pmos = device.model == "sg13_lv_pmos"
    head = "bottom" if pmos else "alternate" if not joined and fingers > ALTERNATE_FROM else "top"
    rail = "VDD" if pmos else "VSS"
    if any(part.body != rail for part in parts):
        raise LayoutError(f"{names}: a body off {rail} needs a well of its own")
    # Fingers on one gate with rail and drain strips in turn are spread a whole pitch apart, so that
    # the gate's Via1 sits over a rail strip's track and every drain can leave up or down.
    on_rail = [net == rail for net in regions]
    alternate = all(first != second for first, second in zip(on_rail, on_rail[1:]))
    inner = spread(t, device, width, fingers, head, pitch) if pitch != 0 and joined and fingers > 1 and alternate else None
    shape = d.probe(device.model, width, device.l, fingers, head=head, joined=joined, inner=inner, nwell=False)

    # HEIGHT
    keep = d.snap(t.rail_width / 2 + d.rule("M1_e"))
    loose = [strip for strip, net in zip(shape.regions, regions) if net != rail] + list(shape.heads)
    # GatPoly keeps half its space from the edge too, for the row mirrored across the rail.
    poly_inset = d.rule("Gat_b") / 2
    if pmos:
        y = d.snap_down(min(t.height - keep - max(box.top for box in loose),
                            t.height - IMPLANT_INSET - shape.implant.top, t.height - poly_inset - shape.poly.top))
        if y + shape.activ.bottom < t.nwell_bottom + d.rule("NW_c") - 1e-9:
            raise LayoutError(f"{names} do not fit in the NWell band")
    else:
        y = d.snap_up(max(keep - min(box.bottom for box in loose), ACTIV_INSET - shape.activ.bottom,
                          poly_inset - shape.poly.bottom, floor - shape.extent.bottom))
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
            access = strip_access(cell, t, strip, middle, side, net)
            if access[1] in used:
                raise LayoutError(f"{names}: two strips on one track")
            used[access[1]] = index
            accesses.append(access)

        # GATES
        # A head's Metal1 runs to its track and must stay clear of the heads beside it.
        taken, heads = set(used), set()
        long, short = pad_half()
        spans = [(pad.left, pad.right) for pad in mos.heads]
        for index, (pad, net) in enumerate(zip(mos.heads, gates)):
            others = [span for number, (span, other) in enumerate(zip(spans, mos.heads))
                      if number != index and other.top > pad.bottom and pad.top > other.bottom]

            def clear(column):
                left, right = min(pad.left, column - long), max(pad.right, column + long)
                return all(right + d.rule("M1_b") <= first + 1e-9 or last + d.rule("M1_b") <= left + 1e-9
                           for first, last in others)

            # Alternate heads stand beside the Activ, so a strip's track is free at their height.
            blocked = (heads if head == "alternate" else taken) | {x for x in tracks(t) if not clear(x)}
            column = gate_column(t, pad, blocked)
            if column is None and len(mos.heads) == 1:
                column = min(taken, key=lambda x: abs(x - pad.center().x))
            elif column is None:
                outer = 0 if index == 0 else len(regions) - 1
                near = [x for x, strip in used.items() if strip == outer and clear(x)]
                near = near or [x for x in tracks(t) if clear(x) and abs(x - pad.center().x) <= GATE_REACH]
                if not near:
                    raise LayoutError(f"{names}: gate {net} finds no track clear of the heads beside it")
                column = min(near, key=lambda x: abs(x - pad.center().x))
            taken.add(column)
            heads.add(column)
            spans[index] = (min(pad.left, column - long), max(pad.right, column + long))
            above = pad.center().y > mos.activ.center().y
            flush = ("bottom" if above else "top") if pad.height() < short * 2 else None
            accesses.append(head_access(cell, pad, column, net, flush))
        joined_nets(cell, accesses, names)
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

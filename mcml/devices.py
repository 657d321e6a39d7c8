import json
import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from mcml import kit

KIT = kit.NAME
RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "prBoundary": (189, 4),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class DeviceError(ValueError):
    pass


# KIT RULES
@lru_cache(maxsize=None)
def rules(path=None):
    """Design-rule values of the kit's own KLayout deck, keyed by rule name (Cnt_a for Cnt.a)."""
    if path is None:
        path = kit.folder(DeviceError, "the kit's rule values") / RULES_FILE
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path} is missing")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise DeviceError(f"{path} does not hold the kit's rules: {error}") from None
    return values


def rule(name):
    values = rules()
    if name not in values:
        raise DeviceError(f"the kit's rule file has no {name}")
    return float(values[name])


def grid():
    return rule("grid")


def on_grid(value):
    step = grid()
    return abs(value / step - round(value / step)) < 1e-6


def snap(value):
    step = grid()
    return round(round(value / step) * step, 6)


def snap_down(value):
    step = grid()
    return round(math.floor(value / step + 1e-6) * step, 6)


def snap_up(value):
    step = grid()
    return round(math.ceil(value / step - 1e-6) * step, 6)


def check_grid(*values, what="coordinate"):
    for value in values:
        if not on_grid(value):
            raise DeviceError(f"{what} {round(value, 6)} is off the {grid():g} um grid")


# SHAPES
def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x0, y0, x1, y1, purpose=None):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    check_grid(x0, y0, x1, y1, what=f"{name} edge")
    box = db.DBox(x0, y0, x1, y1)
    cell.shapes(layer(cell.layout(), name, purpose)).insert(box)
    return box


def draw(cell, name, box, purpose=None):
    return rect(cell, name, box.left, box.bottom, box.right, box.top, purpose)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(snap(box.left - dx), snap(box.bottom - dy), snap(box.right + dx), snap(box.top + dy))


def pin(cell, metal, box, net):
    """Pin shape and text label of a net on Metal1, Metal2 or Metal3."""
    draw(cell, metal, box, PIN_PURPOSE)
    number = LAYERS[metal][0]
    text = db.DText(net, db.DTrans(box.center().x, box.center().y))
    cell.shapes(cell.layout().layer(number, TEXT_PURPOSE)).insert(text)
    return box


# CUT ARRAYS
def _fit(low, high, size, space):
    """Start and count of cuts of a size that fit between low and high, centred on the grid."""
    count = int(math.floor((high - low + space) / (size + space) + 1e-6))
    if count < 1:
        return low, 0
    span = count * size + (count - 1) * space
    return snap_down(low + (high - low - span) / 2), count


def cuts(cell, name, box, size, space, big_space=None, big_count=None):
    """Fill a box with square cuts; returns the cut boxes, or fails when none fits."""
    nx = _fit(box.left, box.right, size, space)[1]
    ny = _fit(box.bottom, box.top, size, space)[1]
    if big_space is not None and nx > big_count and ny > big_count:
        space = big_space
    x0, nx = _fit(box.left, box.right, size, space)
    y0, ny = _fit(box.bottom, box.top, size, space)
    if nx < 1 or ny < 1:
        raise DeviceError(f"no {name} fits in {box}")
    placed = []
    for i in range(nx):
        for j in range(ny):
            x = snap(x0 + i * (size + space))
            y = snap(y0 + j * (size + space))
            placed.append(rect(cell, name, x, y, x + size, y + size))
    return placed


def bounds(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def enclose(inner, side, end, along):
    """Metal around a cut array: side enclosure across the wire, end enclosure along it ("h" or "v")."""
    if along == "h":
        return grow(inner, end, side)
    return grow(inner, side, end)


@dataclass
class Via:
    cuts: list
    lower: db.DBox
    upper: db.DBox


def _via(cell, cut, lower, upper, x, y, nx, ny, lower_dir, upper_dir, prefix, lower_enc, upper_enc, area):
    size = rule(f"{prefix}_a")
    space = rule(f"{prefix}_b")
    if nx > rule(f"{prefix}_b1_nr") and ny > rule(f"{prefix}_b1_nr"):
        space = rule(f"{prefix}_b1")
    check_grid(x, y, what=f"{cut} centre")
    width = nx * size + (nx - 1) * space
    height = ny * size + (ny - 1) * space
    x0, y0 = snap_down(x - width / 2), snap_down(y - height / 2)
    placed = []
    for i in range(nx):
        for j in range(ny):
            left, bottom = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
            placed.append(rect(cell, cut, left, bottom, left + size, bottom + size))
    array = bounds(placed)
    low = enclose(array, lower_enc[0], lower_enc[1], lower_dir)
    high = enclose(array, upper_enc[0], upper_enc[1], upper_dir)
    if area:
        low = min_area(low, rule("M1_d" if lower == "Metal1" else "Mn_d"), lower_dir)
        high = min_area(high, rule("Mn_d"), upper_dir)
    return Via(placed, draw(cell, lower, low), draw(cell, upper, high))


def via1(cell, x, y, nx=1, ny=1, m1="h", m2="v", area=False):
    """Via1 array centred on (x, y) with its Metal1 and Metal2 enclosures.

    m1 and m2 give each wire's direction ("h" or "v"), which takes the end enclosure. With area, both
    metals are stretched along their direction to the minimum area.
    """
    return _via(cell, "Via1", "Metal1", "Metal2", x, y, nx, ny, m1, m2, "V1",
                (rule("V1_c"), rule("V1_c1")), (rule("Vn_c"), rule("Vn_c1")), area)


def via2(cell, x, y, nx=1, ny=1, m2="v", m3="h", area=False):
    """Via2 array centred on (x, y) with its Metal2 and Metal3 enclosures."""
    return _via(cell, "Via2", "Metal2", "Metal3", x, y, nx, ny, m2, m3, "Vn",
                (rule("Vn_c"), rule("Vn_c1")), (rule("Mn_c"), rule("Vn_c1")), area)


def contacts(cell, box, along="v"):
    """Cont array inside a box of Activ or GatPoly (the box is where cuts may go), with its Metal1."""
    placed = cuts(cell, "Cont", box, rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_b1"), rule("Cnt_b1_nr"))
    metal = enclose(bounds(placed), rule("M1_c"), rule("M1_c1"), along)
    return placed, draw(cell, "Metal1", min_area(metal, rule("M1_d"), along))


def min_area(box, area, along):
    """Stretch a box evenly along its direction until it meets a minimum area."""
    if box.area() >= area - 1e-9:
        return box
    if along == "h":
        return grow(box, snap_up((area / box.height() - box.width()) / 2), 0)
    return grow(box, 0, snap_up((area / box.width() - box.height()) / 2))


# TRANSISTORS
@dataclass
class Mos:
    model: str
    w: float
    l: float
    ng: int
    activ: db.DBox
    regions: list                       # Metal1 over each source/drain region, left to right
    gates: list                         # GatPoly over Activ, one per finger
    heads: list                         # Metal1 over the gate contacts
    poly: db.DBox = None                # all GatPoly
    implant: db.DBox = None
    nwell: db.DBox = None
    extent: db.DBox = field(default_factory=db.DBox)

    @property
    def sources(self):
        return self.regions[0::2]

    @property
    def drains(self):
        return self.regions[1::2]


def mos_length(l, ng, inner=None):
    """Activ length of a device along x, for planning a placement."""
    end = rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f")
    inner = inner if inner is not None else 2 * rule("Cnt_f") + rule("Cnt_a")
    return snap(2 * end + ng * l + (ng - 1) * inner)


def head_reach():
    """How far the gate contact's Metal1 reaches past the Activ edge on the head side."""
    bottom = max(rule("Cnt_e"), rule("M1_c1") - rule("Cnt_c") + rule("M1_b"))
    return snap_up(bottom + _head_pad_height())


def _head_pad_height():
    width = rule("Cnt_a") + 2 * rule("M1_c1")
    return snap_up(max(rule("Cnt_a"), rule("M1_d") / width))


def check_size(model, w, l, ng):
    if model not in MODELS:
        raise DeviceError(f"unknown model {model}")
    if not isinstance(ng, int) or ng < 1:
        raise DeviceError(f"ng = {ng!r} is not a finger count")
    check_grid(w, l, what="size")
    finger = w / ng
    if not on_grid(finger):
        raise DeviceError(f"w / ng = {finger:g} is off the grid")
    l_min = rule("Gat_a1" if model == "sg13_lv_nmos" else "Gat_a2")
    if l < l_min - 1e-9:
        raise DeviceError(f"l = {l:g} is under the kit minimum {l_min:g}")
    if finger < rule("Act_a") - 1e-9:
        raise DeviceError(f"finger width {finger:g} is under the kit minimum {rule('Act_a'):g}")
    contacted = rule("Cnt_a") + 2 * rule("Cnt_c")
    if finger < contacted - 1e-9:
        raise DeviceError(f"finger width {finger:g} is under {contacted:g}, the narrowest that takes a contact")
    return snap(finger)


def mos(cell, model, w, l, ng=1, at=(0.0, 0.0), head="top", joined=True, inner=None, nwell=True, stretch=True):
    """Draw a contacted multi-finger sg13_lv_nmos or sg13_lv_pmos with its Activ's lower-left corner at `at`.

    Fingers are vertical and share their diffusion. head is "top", "bottom" or None for the gate contacts;
    joined=True ties every finger to one gate bar, a number ties them in groups of that many, and False
    gives each finger its own contact. inner widens the source/drain regions between fingers. A PMOS
    gets pSD and, with nwell, its own NWell. With stretch, a source/drain strip under the minimum Metal1
    area is lengthened away from the head; leave it off where other metal joins every strip.
    """
    finger = check_size(model, w, l, ng)
    x, y = at
    check_grid(x, y)
    if head not in ("top", "bottom", "alternate", None):
        raise DeviceError(f"head = {head!r}")
    # Alternate heads put the even fingers' contacts on top and the odd ones' below, so that fingers on
    # separate gates keep a whole finger pitch between the heads on each side.
    alternate = head == "alternate"
    if alternate and joined is not False:
        raise DeviceError("alternate heads need a gate of its own on every finger")
    contact, enclosure, to_gate = rule("Cnt_a"), rule("Cnt_c"), rule("Cnt_f")
    end = enclosure + contact + to_gate
    least = 2 * to_gate + contact
    inner = least if inner is None else inner
    if inner < least - 1e-9 or not on_grid(inner):
        raise DeviceError(f"inner = {round(inner, 6)} is under {least:g} or off the grid")
    length = mos_length(l, ng, inner)

    # LOCAL FRAME
    # Shapes are laid out with the head on top and mirrored for a bottom head.
    flip = head == "bottom"

    def place(box, flipped=flip):
        if flipped:
            box = db.DBox(box.left, finger - box.top, box.right, finger - box.bottom)
        return db.DBox(snap(box.left + x), snap(box.bottom + y), snap(box.right + x), snap(box.top + y))

    activ = draw(cell, "Activ", place(db.DBox(0, 0, length, finger)))

    # SOURCE AND DRAIN
    lefts = [snap(end + i * (l + inner)) for i in range(ng)]
    centres = [end - to_gate - contact / 2] + [g + l + inner / 2 for g in lefts[:-1]] + [length - end + to_gate + contact / 2]
    regions = []
    for centre in centres:
        left = snap_down(centre - contact / 2)
        column = cuts(cell, "Cont", place(db.DBox(left, enclosure, left + contact, finger - enclosure)),
                      contact, rule("Cnt_b"))
        strip = enclose(bounds(column), rule("M1_c"), rule("M1_c1"), "v")
        if stretch and strip.area() < rule("M1_d") - 1e-9:
            if alternate:
                raise DeviceError(f"finger width {finger:g} needs longer strips, which alternate heads leave no room for")
            extra = snap_up(rule("M1_d") / strip.width() - strip.height())
            if head == "bottom":
                strip = db.DBox(strip.left, strip.bottom, strip.right, strip.top + extra)
            else:
                strip = db.DBox(strip.left, strip.bottom - extra, strip.right, strip.top)
        regions.append(draw(cell, "Metal1", strip))

    # GATES
    endcap = rule("Gat_c")
    pad_bottom = finger + max(rule("Cnt_e"), rule("M1_c1") - enclosure + rule("M1_b"))
    pad_bottom = snap_up(pad_bottom)
    poly_enclosure = rule("Cnt_d")
    gates, heads, polys = [], [], []
    for index, left in enumerate(lefts):
        top = finger + endcap if head is None else pad_bottom + contact + poly_enclosure
        polys.append(draw(cell, "GatPoly", place(db.DBox(left, -endcap, left + l, top), flip or alternate and index % 2 == 1)))
        gates.append(place(db.DBox(left, 0, left + l, finger)))
    if head is not None:
        size = ng if joined is True else max(1, int(joined))
        if ng % size:
            raise DeviceError(f"{ng} fingers do not split into gate groups of {size}")
        together = size > 1
        groups = [lefts[i:i + size] for i in range(0, ng, size)]
        pad_height = _head_pad_height()
        for number, group in enumerate(groups):
            flipped = flip or alternate and number % 2 == 1
            cut_boxes = []
            for left in group:
                cx = snap_down(left + l / 2 - contact / 2)
                cut_boxes.append(db.DBox(cx, pad_bottom, cx + contact, pad_bottom + contact))
                draw(cell, "Cont", place(cut_boxes[-1], flipped))
            span = bounds(cut_boxes)
            poly = db.DBox(min(group[0], span.left - poly_enclosure), pad_bottom - poly_enclosure,
                           max(group[-1] + l, span.right + poly_enclosure), pad_bottom + contact + poly_enclosure)
            polys.append(draw(cell, "GatPoly", place(poly, flipped)))
            metal = db.DBox(span.left - rule("M1_c1"), pad_bottom, span.right + rule("M1_c1"), pad_bottom + contact)
            if not together:
                metal = db.DBox(metal.left, pad_bottom, metal.right, pad_bottom + pad_height)
            heads.append(draw(cell, "Metal1", place(metal, flipped)))

    device = Mos(model, w, l, ng, activ, regions, gates, heads, bounds(polys))

    # IMPLANT AND WELL
    if model == "sg13_lv_pmos":
        device.implant = draw(cell, "pSD", grow(activ, rule("pSD_c"), rule("pSD_i")))
        if nwell:
            device.nwell = draw(cell, "NWell", grow(activ, rule("NW_c")))
    device.extent = bounds([activ, device.implant or activ, device.nwell or activ] + regions + heads
                           + ([device.poly] if alternate else [])
                           + [place(db.DBox(0, -endcap, length, finger + endcap))])
    return device


def probe(model, w, l, ng=1, **options):
    """The geometry that mos() would draw with its Activ at the origin, drawn into a scratch layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    return mos(layout.create_cell("probe"), model, w, l, ng, at=(0.0, 0.0), **options)


# TIES
@dataclass
class Tie:
    activ: db.DBox
    metal: db.DBox
    implant: db.DBox = None
    nwell: db.DBox = None


def _tie_activ(cell, box):
    check_grid(box.left, box.bottom, box.right, box.top)
    least = rule("Cnt_a") + 2 * rule("Cnt_c")
    if box.width() < least - 1e-9 or box.height() < least - 1e-9:
        raise DeviceError(f"tie {box} is narrower than {least:g}")
    if box.area() < rule("Act_d") - 1e-9:
        raise DeviceError(f"tie {box} is under the minimum Activ area {rule('Act_d'):g}")
    activ = draw(cell, "Activ", box)
    along = "h" if box.width() >= box.height() else "v"
    _, metal = contacts(cell, grow(activ, -rule("Cnt_c")), along)
    return activ, metal


def ptap(cell, box):
    """Substrate tie: P+ Activ with pSD in the PWell, contacted, with Metal1 over the contacts."""
    activ, metal = _tie_activ(cell, box)
    implant = grow(activ, max(rule("pSD_c1"), rule("Cnt_g2") - rule("Cnt_c")))
    least = rule("pSD_a")
    implant = grow(implant, snap_up(max(0.0, (least - implant.width()) / 2)),
                   snap_up(max(0.0, (least - implant.height()) / 2)))
    if implant.area() < rule("pSD_k"):
        implant = grow(implant, 0, snap_up((rule("pSD_k") / implant.width() - implant.height()) / 2))
    return Tie(activ, metal, draw(cell, "pSD", implant))


def ntap(cell, box, nwell=True):
    """NWell tie: N+ Activ in the NWell, contacted, with Metal1 over the contacts."""
    activ, metal = _tie_activ(cell, box)
    well = draw(cell, "NWell", grow(activ, rule("NW_e"))) if nwell else None
    return Tie(activ, metal, None, well)

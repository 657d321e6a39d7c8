from dataclasses import dataclass

import klayout.db as db

from mcml import devices as d

# Layers that only the poly resistor uses, as the kit's LVS decks and Magic's GDS reader name them.
LAYERS = {
    "PolyRes": (128, 0),
    "EXTBlock": (111, 0),
}
MODELS = ("rppd",)


@dataclass
class Resistor:
    model: str
    w: float
    l: float
    body: db.DBox                       # PolyRes between the SalBlock edges
    heads: list                         # Metal1 over the contacts, start then end
    implant: db.DBox
    extent: db.DBox


def _draw(cell, name, box):
    if name in LAYERS:
        d.check_grid(box.left, box.bottom, box.right, box.top, what=f"{name} edge")
        cell.shapes(cell.layout().layer(*LAYERS[name])).insert(box)
        return box
    return d.draw(cell, name, box)


def head_length():
    """How far the contact head's GatPoly reaches past the body."""
    return d.snap(d.rule("Sal_e") + d.rule("Cnt_a") + d.rule("Cnt_d"))


def implant_reach():
    """How far the pSD and EXTBlock reach past the body along it."""
    return d.snap(head_length() + d.rule("Rppd_b"))


def rppd(cell, w, l, at=(0.0, 0.0), along="h"):
    """Straight rppd with its body's lower-left corner at `at`, running along x ("h") or y ("v").

    The body is PolyRes under SalBlock, pSD and EXTBlock, which the kit's decks and Magic both read as
    rppd. Each end has a GatPoly head with its contacts exactly Sal.e past the SalBlock edge (Rppd.c).
    """
    if w < d.rule("Rppd_a") - 1e-9:
        raise d.DeviceError(f"rppd w = {w} is under the kit minimum {d.rule('Rppd_a')}")
    if l < d.rule("Rppd_e") - 1e-9:
        raise d.DeviceError(f"rppd l = {l} is under the kit minimum {d.rule('Rppd_e')}")
    if along not in ("h", "v"):
        raise d.DeviceError(f"along = {along!r}")
    d.check_grid(w, l, *at)
    x, y = at

    # Shapes are laid out along x and turned for a vertical body.
    def place(left, bottom, right, top):
        if along == "v":
            left, bottom, right, top = -top + w, left, -bottom + w, right
        return db.DBox(d.snap(left + x), d.snap(bottom + y), d.snap(right + x), d.snap(top + y))

    salblock_reach, contact = d.rule("Sal_e"), d.rule("Cnt_a")
    head = head_length()
    implant = implant_reach()
    across = d.rule("Sal_c")

    # BODY
    body = _draw(cell, "PolyRes", place(0, 0, l, w))
    _draw(cell, "SalBlock", place(0, -across, l, w + across))

    # HEADS
    heads = []
    for start, sign in ((0.0, -1), (l, 1)):
        near, far = start + sign * salblock_reach, start + sign * (salblock_reach + contact)
        near, far = sorted((near, far))
        end = start + sign * head
        _draw(cell, "GatPoly", place(min(start, end), 0, max(start, end), w))
        cut_span = place(near, d.rule("Cnt_d"), far, w - d.rule("Cnt_d"))
        placed = d.cuts(cell, "Cont", cut_span, contact, d.rule("Cnt_b"))
        metal = d.grow(d.bounds(placed), d.rule("M1_c1"))
        heads.append(_draw(cell, "Metal1", d.min_area(metal, d.rule("M1_d"), "v" if along == "h" else "h")))

    # IMPLANT
    rim = d.rule("Rppd_b")
    implant_box = _draw(cell, "pSD", place(-implant, -rim, l + implant, w + rim))
    _draw(cell, "EXTBlock", implant_box)
    _draw(cell, "EXTBlock", place(0, -across, l, w + across))
    extent = d.bounds([implant_box, place(0, -across, l, w + across)])
    return Resistor("rppd", w, l, body, heads, implant_box, extent)

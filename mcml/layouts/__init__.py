import importlib
import pkgutil

import klayout.db as db

from mcml import devices as d
from mcml import template as slice_template
from mcml.schematics import PORTS

VIA_HALF = d.snap(d.rule("Vn_a") / 2 + d.rule("Vn_c1"))    # half length of a lone Via1 or Via2 pad on Metal2 and Metal3


def generators(template=None):
    """Every cell that a module of this package draws, as name -> function(layout, template)."""
    t = template or slice_template.load()
    found = {}
    for module in pkgutil.iter_modules(__path__):
        if module.name in ("frame",) or module.name.startswith("_"):
            continue
        loaded = importlib.import_module(f"{__name__}.{module.name}")
        if hasattr(loaded, "cells"):
            found.update(loaded.cells(t))
    return dict(sorted(found.items()))


def build(name, template=None):
    """A fresh layout holding one cell drawn by its generator."""
    from mcml.layouts.frame import new_layout
    t = template or slice_template.load()
    table = generators(t)
    if name not in table:
        raise KeyError(f"no generator draws {name}")
    layout = new_layout(t)
    table[name](layout, t)
    return layout


def access_tracks(t, stub, used=()):
    """Metal3 tracks that a Metal2 stub crosses with room for a Via2, leaving out the rails and used tracks."""
    reach = VIA_HALF
    blocked = {0, t.tracks} | set(used)
    return [k for k in range(t.tracks + 1) if k not in blocked
            and stub.bottom <= t.track_y(k) - reach + 1e-9 and t.track_y(k) + reach <= stub.top + 1e-9]


def metal3_tracks(layout, cell, t):
    """Metal3 tracks that the cell's own Metal3 touches."""
    metal3 = db.Region(cell.begin_shapes_rec(layout.layer(*d.LAYERS["Metal3"])))
    used = set()
    for k in range(t.tracks + 1):
        y = t.track_y(k)
        band = db.DBox(-1.0, y - t.bias_width / 2, 1e4, y + t.bias_width / 2)
        if metal3.interacting(db.Region(band.to_itype(layout.dbu))).count():
            used.add(k)
    return used


def faults(layout, cell, template=None, ports=None):
    """Template rules that a drawn row cell breaks, as a list of sentences (empty when clean).

    The pairs come from the cell's schematic ports, or from ports for a cell that has no schematic.
    """
    t = template or slice_template.load()
    found = []
    if ports is None and cell.name not in PORTS:
        found.append(f"{cell.name}: no schematic port list, so its pairs cannot be checked")
    ports = PORTS.get(cell.name, ()) if ports is None else ports
    outline = db.Region(cell.shapes(layout.layer(*d.LAYERS["prBoundary"])))
    if outline.count() != 1:
        return found + [f"{cell.name}: no single prBoundary"]
    box = outline.bbox().to_dtype(layout.dbu)
    width = round(box.width(), 6)
    try:
        sites = t.check_cell_width(width)
    except slice_template.TemplateError as error:
        return found + [f"{cell.name}: {error}"]

    # METAL4 AND VIA3
    # Every purpose counts, so that a pin or label on these layers is caught as well.
    for name in (t.m4_layer, "Via3"):
        number = d.LAYERS[name][0]
        for index in layout.layer_indexes():
            if layout.get_info(index).layer == number and not cell.begin_shapes_rec(index).at_end():
                found.append(f"{cell.name}: draws {name}, which only the tiler draws")
                break

    # METAL2
    metal2 = [shape.to_dtype(layout.dbu) for shape in db.Region(cell.begin_shapes_rec(layout.layer(*d.LAYERS["Metal2"]))).merged().each()]
    if metal2 and sites % t.width_multiple:
        found.append(f"{cell.name}: {sites} sites with Metal2 is not a multiple of {t.width_multiple}")
    tap, fill = cell.name == "mcml_tap", cell.name.startswith("mcml_fill_")
    for polygon in metal2:
        shape = polygon.bbox()
        centre = round(shape.center().x, 6)
        if abs(shape.width() - t.m2_width) > 1e-6 or not polygon.is_box():
            found.append(f"{cell.name}: Metal2 at x = {centre} is not one {t.m2_width} wide track wire")
        try:
            index = t.m2_index(centre)
        except slice_template.TemplateError:
            found.append(f"{cell.name}: Metal2 at x = {centre} is off the tracks")
            continue
        if fill or (tap and index in t.drop_tracks):
            found.append(f"{cell.name}: Metal2 on track {index}, where a stripe drops to the rails")
        strap = tap and index in t.tap_straps.values()
        if not strap and (shape.bottom < t.m2_end_inset - 1e-9 or shape.top > t.height - t.m2_end_inset + 1e-9):
            found.append(f"{cell.name}: Metal2 on track {index} comes within {t.m2_end_inset} of the top or bottom edge")

    # PAIRS
    pins = {}
    number = d.LAYERS["Metal2"][0]
    shapes = db.Region(cell.shapes(layout.layer(number, d.PIN_PURPOSE)))
    for text in cell.shapes(layout.layer(number, d.TEXT_PURPOSE)).each():
        if text.is_text():
            point = db.Point(text.text.trans.disp.x, text.text.trans.disp.y)
            for polygon in shapes.each():
                if polygon.inside(point):
                    pins[text.text.string] = polygon.bbox().to_dtype(layout.dbu)
    used = metal3_tracks(layout, cell, t)
    least = int(t.data["pins"]["min_access"])
    for name, stub in pins.items():
        if len(access_tracks(t, stub, used)) < least:
            found.append(f"{cell.name}: pin {name} crosses fewer than {least} free Metal3 tracks")
    gap = int(t.data["pins"]["pair_gap_tracks"])
    match = float(t.data["pins"]["length_match_pitches"]) * t.track_pitch
    for name in ports:
        if f"{name}_N" not in ports:
            continue
        missing = [port for port in (name, f"{name}_N") if port not in pins]
        if missing:
            found.append(f"{cell.name}: pair {name} has no Metal2 pin labelled {' or '.join(missing)}")
            continue
        positive, negative = pins[name], pins[f"{name}_N"]
        try:
            step = t.m2_index(round(negative.center().x, 6)) - t.m2_index(round(positive.center().x, 6))
        except slice_template.TemplateError:
            found.append(f"{cell.name}: pair {name} has a pin off the Metal2 tracks")
            continue
        if step != gap:
            found.append(f"{cell.name}: {name}_N is {step} tracks right of {name}, not {gap}")
        if abs(positive.height() - negative.height()) > match + 1e-9:
            found.append(f"{cell.name}: {name} and {name}_N differ in length by more than {match:g}")
    return found

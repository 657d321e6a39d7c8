import argparse
import sys
from pathlib import Path

import klayout.db as db

from mcml import devices as d
from mcml import gds
from mcml import template as slice_template

METALS = ("Metal1", "Metal2", "Metal3")
HEADER = "# written by python3 -m mcml.lef from the cells' GDS"
OUTPUTS = {"X", "X_N", "Y", "Y_N", "Q", "Q_N"}
BIAS = ("VRFN", "VRFP")
ANALOG = ("IREF",) + BIAS               # a current input and the bias lines, INOUT like the kit's analog pad


class LefError(ValueError):
    pass


def _um(value):
    return f"{value:.3f}"


def _boxes(region, dbu):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        boxes.append(db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def read_cell(path):
    """Pins (net -> list of (metal, DBox)) and obstructions (metal -> DBoxes) of one cell's GDS."""
    path = Path(path)
    name = path.stem
    layout, cell = gds.read_cell(path, name, LefError)
    dbu = layout.dbu

    pins, obstructions = {}, {}
    for metal in METALS:
        number, datatype = d.LAYERS[metal]
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
        pin_shapes = db.Region(cell.shapes(layout.layer(number, d.PIN_PURPOSE)))
        texts = [(shape.text.string, db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y))
                 for shape in cell.shapes(layout.layer(number, d.TEXT_PURPOSE)).each() if shape.is_text()]
        covered = db.Region()
        for polygon in pin_shapes.merged().each():
            names = {text for text, point in texts if polygon.inside(point)}
            if len(names) != 1:
                raise LefError(f"{name}: a {metal} pin shape at {polygon.bbox().to_dtype(dbu)} has labels {sorted(names) or 'none'}")
            net = names.pop()
            region = db.Region(polygon)
            if not (region - drawn).is_empty():
                raise LefError(f"{name}: the {metal} pin {net} is not all drawn metal")
            pins.setdefault(net, []).extend((metal, box) for box in _boxes(region, dbu))
            covered += region
        for text, point in texts:
            if not any(polygon.inside(point) for polygon in pin_shapes.merged().each()):
                raise LefError(f"{name}: the {metal} label {text} has no pin shape")
        rest = drawn - covered
        if not rest.is_empty():
            obstructions[metal] = _boxes(rest, dbu)
    if not pins:
        raise LefError(f"{name}: no pin shapes")
    outline = db.Region(cell.shapes(layout.layer(*d.LAYERS["prBoundary"])))
    if outline.count() != 1 or not outline.is_box():
        raise LefError(f"{name}: the prBoundary is not one box")
    size = outline.bbox().to_dtype(dbu)
    if size.left != 0 or size.bottom != 0:
        raise LefError(f"{name}: the prBoundary does not start at the origin")
    return name, size, pins, obstructions


def _class(name):
    if name.startswith("mcml_fill"):
        return "CORE SPACER"
    if name == "mcml_tap":
        return "CORE WELLTAP"
    return "CORE"


def pin_kind(net):
    """DIRECTION, USE and whether the pin joins by abutment; the Verilog models take the direction too."""
    if net == "VDD":
        return "INOUT", "POWER", True
    if net == "VSS":
        return "INOUT", "GROUND", True
    if net in ANALOG:
        return "INOUT", "ANALOG", False
    return ("OUTPUT" if net in OUTPUTS else "INPUT"), "SIGNAL", False


def _check_tracks(t, name, pins):
    """Every Metal2 pin sits on a track, every bias pin on its Metal3 line or on its strap in the tap."""
    for net, shapes in pins.items():
        for metal, box in shapes:
            if metal == "Metal2":
                index = t.m2_index(round(box.center().x, 6))
                if net in BIAS and (name != "mcml_tap" or index != t.tap_straps[net]):
                    raise LefError(f"{name}: pin {net} is on Metal2 track {index}, not on the tap's {net} strap")
            if net in BIAS and metal == t.data["bias"]["layer"]:
                want = t.vrfn_y if net == "VRFN" else t.vrfp_y
                if abs(box.center().y - want) > 1e-6:
                    raise LefError(f"{name}: pin {net} is at y = {box.center().y}, off its line at {want}")


def macro_text(t, name, size, pins, obstructions):
    sites = t.check_cell_width(round(size.width(), 6))
    if abs(size.height() - t.height) > 1e-6:
        raise LefError(f"{name}: height {size.height()} is not the row height {t.height}")
    lines = [HEADER, "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             f"  CLASS {_class(name)} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_um(sites * t.site_width)} BY {_um(t.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {t.site_name} ;"]
    supplies = ("VRFP", "VRFN", "VDD", "VSS")
    order = sorted((n for n in pins if n not in supplies), key=lambda n: (n in OUTPUTS, n))
    for net in order + [n for n in supplies if n in pins]:
        direction, use, abutment = pin_kind(net)
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if abutment:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        current = None
        for metal, box in sorted(pins[net], key=lambda s: (s[0], s[1].bottom, s[1].left)):
            if metal != current:
                lines.append(f"      LAYER {metal} ;")
                current = metal
            lines.append(f"        RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
        lines += ["    END", f"  END {net}"]
    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in obstructions[metal]]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text(t):
    return "\n".join([HEADER, "VERSION 5.8 ;", "", f"SITE {t.site_name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
                      f"  SIZE {_um(t.site_width)} BY {_um(t.height)} ;", f"END {t.site_name}", "",
                      "END LIBRARY", ""])


def write(gds_dir, lef_dir, template=None):
    t = template or slice_template.load()
    gds_dir, lef_dir = Path(gds_dir), Path(lef_dir)
    if not gds_dir.is_dir():
        raise LefError(f"{gds_dir} is not a folder")
    files = sorted(gds_dir.glob("*.gds"))
    if not files:
        raise LefError(f"{gds_dir} holds no GDS")
    texts = {}
    for path in files:
        name, size, pins, obstructions = read_cell(path)
        _check_tracks(t, name, pins)
        texts[name] = macro_text(t, name, size, pins, obstructions)
    lef_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        (lef_dir / f"{name}.lef").write_text(text)
        written.append(lef_dir / f"{name}.lef")
    (lef_dir / f"{t.site_name}.lef").write_text(site_text(t))
    written.append(lef_dir / f"{t.site_name}.lef")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mcml.lef", description="Write a LEF abstract for each cell's GDS.")
    parser.add_argument("gds_dir", type=Path)
    parser.add_argument("lef_dir", type=Path)
    args = parser.parse_args(argv)
    try:
        for path in write(args.gds_dir, args.lef_dir):
            print(f"wrote {path}")
    except (LefError, slice_template.TemplateError) as error:
        print(f"mcml.lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

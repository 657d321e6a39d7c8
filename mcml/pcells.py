import json
import re
import sys
from pathlib import Path

import klayout.db as db

from mcml import devices as d
from mcml import kit
from mcml import layouts
from mcml import template as slice_template

LIBRARY = "MCML"
KIT_PARAMETERS = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
FAMILIES = {"mcml_buf": "drive"}        # row cells drawn once per value of one parameter


class PCellError(ValueError):
    pass


def kit_defaults(path=None):
    """Default sizes of the kit's own device PCells in um, keyed as in the kit (nmos_defW)."""
    if path is None:
        path = kit.folder(PCellError, "the kit's PCell defaults") / KIT_PARAMETERS
    path = Path(path)
    if not path.is_file():
        raise PCellError(f"{path} is missing")
    try:
        parameters = json.loads(path.read_text())["techParams"]
        keys = [f"{device}_def{size}" for device in ("nmos", "pmos") for size in ("W", "L", "NG")]
        keys += [f"{device}_def{size}" for device in ("ptap1", "ntap1") for size in ("W", "L")]
        values = {}
        for key in keys:
            text = str(parameters[key])
            values[key] = float(text[:-1]) if text.endswith("u") else float(text)
    except (ValueError, KeyError, TypeError) as error:
        raise PCellError(f"{path} does not hold the kit's PCell defaults: {error}") from None
    return values


# DEVICES
class Mos(db.PCellDeclarationHelper):
    def __init__(self, model, defaults):
        super().__init__()
        self.model = model
        kind = model.split("_")[-1]
        # The kit's default width takes no contact in our generator, so the default is raised to
        # the narrowest finger that does.
        contacted = d.snap(d.rule("Cnt_a") + 2 * d.rule("Cnt_c"))
        self.param("w", self.TypeDouble, "Width", unit="um", default=max(defaults[f"{kind}_defW"], contacted))
        self.param("l", self.TypeDouble, "Length", unit="um", default=defaults[f"{kind}_defL"])
        self.param("ng", self.TypeInt, "Number of gates", default=int(defaults[f"{kind}_defNG"]))

    def display_text_impl(self):
        return f"{self.model} w={self.w:g} l={self.l:g} ng={self.ng}"

    def produce_impl(self):
        d.mos(self.cell, self.model, self.w, self.l, self.ng)


class Tie(db.PCellDeclarationHelper):
    def __init__(self, draw, kit_name, defaults):
        super().__init__()
        self.draw = draw
        self.param("width", self.TypeDouble, "Width", unit="um", default=defaults[f"{kit_name}_defW"])
        self.param("height", self.TypeDouble, "Height", unit="um", default=defaults[f"{kit_name}_defL"])

    def display_text_impl(self):
        return f"{self.draw.__name__} {self.width:g} x {self.height:g}"

    def produce_impl(self):
        self.draw(self.cell, db.DBox(0, 0, self.width, self.height))


class Via(db.PCellDeclarationHelper):
    def __init__(self, draw):
        super().__init__()
        self.draw = draw
        self.param("nx", self.TypeInt, "Columns", default=1)
        self.param("ny", self.TypeInt, "Rows", default=1)

    def display_text_impl(self):
        return f"{self.draw.__name__} {self.nx} x {self.ny}"

    def produce_impl(self):
        if self.nx < 1 or self.ny < 1:
            raise PCellError(f"a {self.nx} x {self.ny} via array has no cuts")
        self.draw(self.cell, 0.0, 0.0, self.nx, self.ny)


# ROW CELLS
class RowCell(db.PCellDeclarationHelper):
    """A row cell drawn by its generator in a scratch layout and copied in whole."""

    def __init__(self, name, template, parameter=None, values=()):
        super().__init__()
        self.name_base = name
        self.template = template
        self.parameter = parameter
        self.values = sorted(values)
        if parameter:
            self.param(parameter, self.TypeInt, parameter.capitalize(), default=min(values))

    def generator_name(self):
        if not self.parameter:
            return self.name_base
        return f"{self.name_base}_{getattr(self, self.parameter)}"

    def display_text_impl(self):
        return self.generator_name()

    def cell_name_impl(self):
        return self.generator_name()

    def check_value(self, value):
        if value not in self.values:
            raise PCellError(f"{self.name_base} has no {self.parameter} = {value!r}; "
                             f"{self.parameter} is one of {', '.join(str(v) for v in self.values)}")

    def produce_impl(self):
        if self.parameter:
            self.check_value(getattr(self, self.parameter))
        name = self.generator_name()
        scratch = layouts.build(name, self.template)
        self.cell.copy_tree(scratch.cell(name))


# LIBRARY
class Library(db.Library):
    def __init__(self, template=None):
        super().__init__()
        t = template or slice_template.load()
        defaults = kit_defaults()
        self.description = "MCML devices and row cells"
        if db.Technology.has_technology("sg13g2"):
            self.technology = "sg13g2"
        layout = self.layout()
        layout.dbu = t.data["units"]["dbu"]

        for model in d.MODELS:
            layout.register_pcell(model, Mos(model, defaults))
        layout.register_pcell("ptap", Tie(d.ptap, "ptap1", defaults))
        layout.register_pcell("ntap", Tie(d.ntap, "ntap1", defaults))
        layout.register_pcell("via1", Via(d.via1))
        layout.register_pcell("via2", Via(d.via2))

        families = {}
        for name in layouts.generators(t):
            match = re.fullmatch(r"(.+)_(\d+)", name)
            if match and match.group(1) in FAMILIES:
                families.setdefault(match.group(1), []).append(int(match.group(2)))
            else:
                layout.register_pcell(name, RowCell(name, t))
        for name, values in families.items():
            layout.register_pcell(name, RowCell(name, t, FAMILIES[name], values))


_registered = []


def register():
    """The MCML library, registered with KLayout on the first call."""
    if not _registered:
        library = Library()
        library.register(LIBRARY)
        _registered.append(library)
    return _registered[0]


def create(layout, name, parameters=None):
    """A cell of the MCML library in a layout; fails where KLayout would leave an error marker instead."""
    library = register().layout()
    parameters = dict(parameters or {})
    declaration = library.pcell_declaration(name)
    if declaration is None:
        raise PCellError(f"the {LIBRARY} library has no cell {name}; "
                         f"it has {', '.join(sorted(library.pcell_names()))}")
    known = [p.name for p in declaration.get_parameters()]
    unknown = set(parameters) - set(known)
    if unknown:
        listed = f"its parameters are {', '.join(known)}" if known else "it takes no parameter"
        raise PCellError(f"{name} has no parameter {', '.join(sorted(unknown))}; {listed}")
    if isinstance(declaration, RowCell) and declaration.parameter in parameters:
        declaration.check_value(parameters[declaration.parameter])
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise PCellError(f"KLayout did not create {name} from the {LIBRARY} library")

    # KLayout catches an exception in produce_impl and leaves its message as a text on the error layer.
    marks = [shape.text_string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]
    if marks:
        layout.delete_cell(cell.cell_index())
        raise PCellError(f"{name} {parameters}: {marks[0].splitlines()[0]}")
    return cell


# SAMPLER
def sampler(layout):
    top = layout.create_cell("mcml_pcells")
    library = register().layout()
    x = 0.0
    for name in sorted(library.pcell_names()):
        declaration = library.pcell_declaration(name)
        variants = [{}]
        if isinstance(declaration, RowCell) and declaration.parameter:
            variants = [{declaration.parameter: value} for value in declaration.values]
        for parameters in variants:
            cell = create(layout, name, parameters)
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
            x = d.snap(x + box.width() + 2.0)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m mcml.pcells OUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.dbu = slice_template.load().data["units"]["dbu"]
    try:
        sampler(layout)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    Path(argv[0]).parent.mkdir(parents=True, exist_ok=True)
    layout.write(argv[0])
    print(f"wrote {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mcml import devices as d
from mcml import gds, kit

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STACK = "libs.tech/parasitics/itf/sg13g2_typ.itf"
EPSILON_0 = 8.854e-3                    # fF/um
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
POLY_FLOOR = "fox"                      # field oxide under GatPoly in the kit's stack

# A figure and its estimate must agree within this factor either way, so that a figure off by a factor
# of 2 in either sense fails while the estimate's own blind spots pass.
AGREEMENT = math.sqrt(2)


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    area_ff: float                      # per um2, to the substrate
    edge_ff: float                      # per um of edge, to the substrate
    thickness: float                    # um
    permittivity: float                 # of the oxide beside the wire


@dataclass(frozen=True)
class Estimate:
    ground_ff: float
    coupling_ff: float
    poly_ff: float

    @property
    def total_ff(self):
        return self.ground_ff + self.coupling_ff + self.poly_ff


# KIT TABLES
def kit_file(name):
    return kit.folder(WiringError, "the kit's capacitance tables") / name


def read_lef_capacitance(path):
    """{layer: (area pF/um2, edge pF/um)} of the routing layers of a tech LEF."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    found = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", path.read_text(), re.S | re.M):
        area = re.search(r"\bCAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;", body)
        edge = re.search(r"\bEDGECAPACITANCE\s+(\S+)\s*;", body)
        if area and edge:
            try:
                found[name] = (float(area[1]), float(edge[1]))
            except ValueError:
                raise WiringError(f"{path}: layer {name} has a capacitance that is no number") from None
    return found


def read_stack(path):
    """The kit's dielectric stack in order from the top: [(kind, name, {key: value})]."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    stack = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(None, 2)
        if not words or words[0] not in ("CONDUCTOR", "DIELECTRIC"):
            continue
        body = re.fullmatch(r"\s*\{(.*)\}\s*", words[2] if len(words) == 3 else "")
        if not body:
            raise WiringError(f"{path}:{number}: {line.strip()!r} is not a layer of the stack")
        values = {}
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body[1]):
            try:
                values[key] = float(value)
            except ValueError:
                values[key] = value
        stack.append((words[0], words[1], values))
    return stack


def _number(stack, kind, name, key, path):
    entry = next((values for k, n, values in stack if k == kind and n == name), None)
    value = None if entry is None else entry.get(key)
    if isinstance(value, str) or value is None or not value > 0:
        raise WiringError(f"{path} gives no {key} of {kind.lower()} {name}")
    return value


def layers(lef=None, itf=None):
    """Capacitance of each metal the cells draw, and GatPoly's capacitance per um2 to the substrate."""
    lef = Path(lef) if lef else kit_file(TECH_LEF)
    itf = Path(itf) if itf else kit_file(STACK)
    capacitance, stack = read_lef_capacitance(lef), read_stack(itf)
    table = {}
    for name in METALS:
        if name not in capacitance:
            raise WiringError(f"{lef} gives no capacitance of {name}")
        # The oxide listed right above a conductor is the one it is embedded in.
        index = next((k for k, (kind, n, _) in enumerate(stack) if kind == "CONDUCTOR" and n == name), None)
        if index is None or index == 0 or stack[index - 1][0] != "DIELECTRIC":
            raise WiringError(f"{itf} has no oxide above conductor {name}")
        oxide = stack[index - 1][1]
        area, edge = capacitance[name]
        table[name] = Layer(area * 1e3, edge * 1e3, _number(stack, "CONDUCTOR", name, "THICKNESS", itf),
                            _number(stack, "DIELECTRIC", oxide, "ER", itf))
    poly = EPSILON_0 * _number(stack, "DIELECTRIC", POLY_FLOOR, "ER", itf) \
        / _number(stack, "DIELECTRIC", POLY_FLOOR, "THICKNESS", itf)
    return table, poly


def reach():
    """Farthest facing edges that couple: under two spaces and a width on every metal, so that no
    pair is counted across a wire between them."""
    return min(2 * d.rule("M1_b") + d.rule("M1_a"), 2 * d.rule("Mn_b") + d.rule("Mn_a"))


# ESTIMATE
def estimate(layout, cell, table=None):
    """Wiring capacitance of a drawn cell by hand rules: every wire to the substrate by the tech LEF's
    area and edge capacitance, facing edges of separate wires on one metal as plates across their
    space, and GatPoly off Activ over field oxide."""
    table, poly_ff = table or layers()
    unit = layout.dbu
    top = cell.cell_index()

    def region(name):
        number, datatype = d.LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(db.RecursiveShapeIterator(layout, layout.cell(top), index)).merged()

    ground = coupling = 0.0
    farthest = round(reach() / unit)
    for name, entry in table.items():
        wires = region(name)
        ground += wires.area() * unit ** 2 * entry.area_ff + wires.perimeter() * unit * entry.edge_ff
        for pair in wires.isolated_check(farthest, False, db.Metrics.Projection).each():
            space = pair.distance() * unit
            length = (pair.first.length() + pair.second.length()) / 2 * unit
            coupling += EPSILON_0 * entry.permittivity * entry.thickness / space * length
    poly = (region("GatPoly") - region("Activ")).area() * unit ** 2 * poly_ff
    return Estimate(ground, coupling, poly)


def estimate_file(path, name, table=None):
    layout, cell = gds.read_cell(path, name, WiringError)
    return estimate(layout, cell, table)


def agrees(figure, hand):
    """A figure within AGREEMENT of the estimate either way."""
    return hand > 0 and figure > 0 and hand / AGREEMENT <= figure <= hand * AGREEMENT

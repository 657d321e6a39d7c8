from mcml import template as template_module
from mcml import write_views
from mcml.schematics.bias import sleepbias
from mcml.schematics.flop import dfr
from mcml.schematics.latch import latch
from mcml.schematics.netlist import Netlist, SchematicError

GENERATOR = "* written by mcml.schematics from tech/slice.toml"
SUPPLIES = ["VRFP", "VRFN", "VDD", "VSS"]
PORTS = {
    "mcml_tap": SUPPLIES,
    "mcml_fill_1": SUPPLIES,
    "mcml_fill_2": SUPPLIES,
    "mcml_fill_4": SUPPLIES,
    "mcml_buf_1": ["A", "A_N", "X", "X_N"] + SUPPLIES,
    "mcml_buf_2": ["A", "A_N", "X", "X_N"] + SUPPLIES,
    "mcml_sleepbias": ["IREF", "SLEEP"] + SUPPLIES,
    "mcml_dlat_1": ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N"] + SUPPLIES,
    "mcml_dfr_1": ["D", "D_N", "CLK", "CLK_N", "RESET_B", "Q", "Q_N"] + SUPPLIES,
}
CELLS = list(PORTS)
__all__ = ["CELLS", "PORTS", "SchematicError", "netlist", "write"]


# CELLS
def empty(net):
    pass


def buffer(net):
    net.mos("LX", "load", "X", "VRFP", "VDD", "VDD")
    net.mos("LXN", "load", "X_N", "VRFP", "VDD", "VDD")
    net.mos("PA", "pair", "X_N", "A", "TAIL", "VSS")
    net.mos("PAN", "pair", "X", "A_N", "TAIL", "VSS")
    net.mos("T", "tail", "TAIL", "VRFN", "VSS", "VSS")


BUILDERS = {
    "mcml_tap": (empty, 1),
    "mcml_fill_1": (empty, 1),
    "mcml_fill_2": (empty, 1),
    "mcml_fill_4": (empty, 1),
    "mcml_buf_1": (buffer, 1),
    "mcml_buf_2": (buffer, 2),
    "mcml_sleepbias": (sleepbias, 1),
    "mcml_dlat_1": (latch, 1),
    "mcml_dfr_1": (dfr, 1),
}


# WRITER
def netlist(cell, template=None):
    if cell not in BUILDERS:
        raise SchematicError(f"unknown cell {cell!r}")
    build, drive = BUILDERS[cell]
    net = Netlist(template or template_module.load(), drive)
    build(net)
    lines = [GENERATOR, f".subckt {cell} {' '.join(PORTS[cell])}", *net.lines, f".ends {cell}"]
    return "\n".join(lines) + "\n"


def write(outdir, cells=None, template_path=None):
    template = template_module.load(template_path)
    return write_views(outdir, {cell: netlist(cell, template) for cell in (cells or CELLS)}, "spice")

import argparse
import sys

from mcml import write_views
from mcml.lef import pin_kind
from mcml.schematics import PORTS

GENERATOR = "// Written by mcml.verilog"
FUNCTIONS = {
    "mcml_buf_1": ("buffer, X follows A", {"X": "A"}),
    "mcml_buf_2": ("buffer, X follows A", {"X": "A"}),
    "mcml_tap": ("tap, no logic", {}),
    "mcml_fill_1": ("fill, no logic", {}),
    "mcml_fill_2": ("fill, no logic", {}),
    "mcml_fill_4": ("fill, no logic", {}),
    "mcml_sleepbias": ("bias and sleep cell, no logic", {}),
}


class VerilogError(ValueError):
    pass


def direction(port):
    return pin_kind(port)[0].lower()


def pairs(ports, way):
    """True members of the differential pairs among the ports of one direction."""
    return [port for port in ports if f"{port}_N" in ports and direction(port) == direction(f"{port}_N") == way]


def cml_body(cell, ports, outputs):
    """Gate outputs from true inputs while every input pair is complementary, and X on any other pair.

    A pair that is equal, X or Z makes its XOR other than 1, so the legal term fails for it.
    """
    inputs, driven = pairs(ports, "input"), pairs(ports, "output")
    if sorted(outputs) != sorted(driven):
        raise VerilogError(f"{cell}: functions for {sorted(outputs)}, output pairs {sorted(driven)}")
    if not inputs:
        raise VerilogError(f"{cell}: outputs with no input pair")
    terms = [f"({name} ^ {name}_N)" for name in inputs]
    legal = terms[0] if len(terms) == 1 else f"({' & '.join(terms)})"
    lines = ["// LEGAL INPUT PAIRS", f"wire legal = {legal} === 1'b1;"]
    for name in driven:
        value = outputs[name]
        inverse = f"~{value}" if value.isidentifier() else f"~({value})"
        lines += [f"assign {name} = legal ? {value} : 1'bx;", f"assign {name}_N = legal ? {inverse} : 1'bx;"]
    return lines


def model(cell):
    if cell not in FUNCTIONS:
        raise VerilogError(f"unknown cell {cell!r}")
    summary, outputs = FUNCTIONS[cell]
    return module(cell, summary, PORTS[cell], outputs)


def module(cell, summary, ports, outputs):
    lines = [f"{GENERATOR}: {cell}, {summary}.", "`timescale 1ns/1ps", f"module {cell} ({', '.join(ports)});"]
    lines += [f"  {direction(port)} {port};" for port in ports]
    if outputs:
        lines += [f"  {line}" for line in cml_body(cell, ports, outputs)]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(outdir, cells=None):
    return write_views(outdir, {cell: model(cell) for cell in (cells or FUNCTIONS)}, "v")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mcml.verilog")
    parser.add_argument("outdir")
    parser.add_argument("--cell", action="append", dest="cells")
    args = parser.parse_args(argv)
    try:
        for path in write(args.outdir, args.cells):
            print(path)
    except VerilogError as error:
        sys.exit(f"mcml.verilog: {error}")


if __name__ == "__main__":
    main()

import argparse
import sys

from mcml import write_views
from mcml.schematics import PORTS

GENERATOR = "// Written by mcml.verilog"
SUPPLIES = ("VRFP", "VRFN", "VDD", "VSS")
FUNCTIONS = {
    "mcml_buf_1": ("buffer, X follows A", ["assign X = A;", "assign X_N = ~X;"]),
    "mcml_buf_2": ("buffer, X follows A", ["assign X = A;", "assign X_N = ~X;"]),
    "mcml_tap": ("tap, no logic", []),
    "mcml_fill_1": ("fill, no logic", []),
    "mcml_fill_2": ("fill, no logic", []),
    "mcml_fill_4": ("fill, no logic", []),
    "mcml_sleepbias": ("bias and sleep cell, no logic", []),
}
INPUTS = {"A", "A_N", "IREF", "SLEEP"}


class VerilogError(ValueError):
    pass


def model(cell):
    if cell not in FUNCTIONS:
        raise VerilogError(f"unknown cell {cell!r}")
    summary, body = FUNCTIONS[cell]
    ports = PORTS[cell]
    lines = [f"{GENERATOR}: {cell}, {summary}.", "`timescale 1ns/1ps", f"module {cell} ({', '.join(ports)});"]
    for port in ports:
        direction = "inout" if port in SUPPLIES else "input" if port in INPUTS else "output"
        lines.append(f"  {direction} {port};")
    lines += [f"  {line}" for line in body]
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

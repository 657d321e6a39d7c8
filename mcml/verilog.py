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
    "mcml_dlat_1": ("latch, Q follows D while CLK = 1 and holds while CLK = 0", {"Q": "D"}),
    "mcml_dfr_1": ("flip-flop, Q takes D at each rise of CLK and is cleared while RESET_B = 0", {"Q": "D"}),
}
LATCHES = {"mcml_dlat_1": "CLK"}        # the pair that makes the latch transparent while 1
FLOPS = {"mcml_dfr_1": ("CLK", "RESET_B")}     # clock pair, active-low CMOS reset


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


def latch_body(cell, ports, outputs, enable):
    """A level-sensitive latch with no reset, so its state starts as X.

    The state takes the data only while the enable pair is exactly 1 and 0, and X from an illegal data
    pair then. The outputs are X while the enable pair is not complementary, but the state is kept,
    because an enable pair driven by other cell models passes through equal or X levels for a delta
    cycle at each edge.
    """
    inputs, driven = pairs(ports, "input"), pairs(ports, "output")
    if enable not in inputs:
        raise VerilogError(f"{cell}: the enable {enable} is not an input pair")
    data = [name for name in inputs if name != enable]
    if not data:
        raise VerilogError(f"{cell}: no data pair besides the enable {enable}")
    if len(driven) != 1 or sorted(outputs) != driven:
        raise VerilogError(f"{cell}: functions for {sorted(outputs)}, output pairs {sorted(driven)}, not one")
    name = driven[0]
    terms = [f"({pair} ^ {pair}_N)" for pair in data]
    data_legal = terms[0] if len(terms) == 1 else f"({' & '.join(terms)})"
    return ["// STATE", "reg state;", "initial state = 1'bx;", "always @*",
            f"  if ({enable} === 1'b1 && {enable}_N === 1'b0)",
            f"    state = {data_legal} === 1'b1 ? {outputs[name]} : 1'bx;",
            "// LEGAL ENABLE PAIR", f"wire legal = ({enable} ^ {enable}_N) === 1'b1;",
            f"assign {name} = legal ? state : 1'bx;", f"assign {name}_N = legal ? ~state : 1'bx;"]


def flop_body(cell, ports, outputs, clock, reset):
    """A rising-edge master-slave flip-flop with an asynchronous active-low reset and no power-up state.

    A reset at 0 clears both states and forces the outputs whatever the CML pairs do, and a reset at X
    or Z makes both states and the outputs X. With the reset at 1, the master takes the data while the
    clock pair is exactly 0 and 1, and the slave takes the master while it is exactly 1 and 0. An illegal
    clock pair makes the outputs X but keeps both states, as in the latch.

    The states get no initial block, because a reg starts at X anyway and an initial X could land after a
    reset applied at time 0 in a simulator that starts the processes in another order.
    """
    inputs, driven = pairs(ports, "input"), pairs(ports, "output")
    if clock not in inputs:
        raise VerilogError(f"{cell}: the clock {clock} is not an input pair")
    if reset not in ports or direction(reset) != "input":
        raise VerilogError(f"{cell}: the reset {reset} is not an input port")
    if reset in inputs or reset in [f"{pair}_N" for pair in inputs]:
        raise VerilogError(f"{cell}: the reset {reset} is a member of an input pair")
    data = [name for name in inputs if name != clock]
    if not data:
        raise VerilogError(f"{cell}: no data pair besides the clock {clock}")
    if len(driven) != 1 or sorted(outputs) != driven:
        raise VerilogError(f"{cell}: functions for {sorted(outputs)}, output pairs {sorted(driven)}, not one")
    name = driven[0]
    terms = [f"({pair} ^ {pair}_N)" for pair in data]
    data_legal = terms[0] if len(terms) == 1 else f"({' & '.join(terms)})"
    return ["// STATE", "reg master, slave;", "always @*",
            f"  if ({reset} === 1'b0)", "    {master, slave} = 2'b00;",
            f"  else if ({reset} !== 1'b1)", "    {master, slave} = 2'bxx;",
            f"  else if ({clock} === 1'b0 && {clock}_N === 1'b1)",
            f"    master = {data_legal} === 1'b1 ? {outputs[name]} : 1'bx;",
            f"  else if ({clock} === 1'b1 && {clock}_N === 1'b0)", "    slave = master;",
            "// LEGAL CLOCK PAIR AND RESET", f"wire legal = ({clock} ^ {clock}_N) === 1'b1 && {reset} === 1'b1;",
            f"assign {name} = {reset} === 1'b0 ? 1'b0 : legal ? slave : 1'bx;",
            f"assign {name}_N = {reset} === 1'b0 ? 1'b1 : legal ? ~slave : 1'bx;"]


def model(cell):
    if cell not in FUNCTIONS:
        raise VerilogError(f"unknown cell {cell!r}")
    summary, outputs = FUNCTIONS[cell]
    return module(cell, summary, PORTS[cell], outputs, LATCHES.get(cell), FLOPS.get(cell))


def module(cell, summary, ports, outputs, enable=None, flop=None):
    lines = [f"{GENERATOR}: {cell}, {summary}.", "`timescale 1ns/1ps", f"module {cell} ({', '.join(ports)});"]
    lines += [f"  {direction(port)} {port};" for port in ports]
    if flop:
        lines += [f"  {line}" for line in flop_body(cell, ports, outputs, *flop)]
    elif enable:
        lines += [f"  {line}" for line in latch_body(cell, ports, outputs, enable)]
    elif outputs:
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

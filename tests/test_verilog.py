import itertools
import re
import subprocess
from pathlib import Path

import pytest

from mcml import verilog
from mcml.schematics import PORTS

ROOT = Path(__file__).resolve().parent.parent
LEVELS = "01xz"

# What each logic cell must do on a legal input, from the true inputs
TRUTH = {
    "mcml_buf_1": {"X": lambda v: v["A"]},
    "mcml_buf_2": {"X": lambda v: v["A"]},
}


def simulate(tmp_path, cell, text, inputs, outputs):
    """Output levels of the model for every combination of 0, 1, X and Z on its inputs."""
    vectors = list(itertools.product(LEVELS, repeat=len(inputs)))
    steps = []
    for vector in vectors:
        steps += [f"    {port} = 1'b{level};" for port, level in zip(inputs, vector)]
        steps.append(f"    #1 $display(\"LEVELS {' '.join(['%b'] * len(outputs))}\", {', '.join(outputs)});")
    bench = "\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        f"  reg {', '.join(inputs)};",
        f"  wire {', '.join(outputs)};",
        f"  {cell} dut ({', '.join(f'.{port}({port})' for port in inputs + outputs)});",
        "  initial begin", *steps, "    $finish;", "  end", "endmodule", ""])
    (tmp_path / "model.v").write_text(text)
    (tmp_path / "bench.v").write_text(bench)
    build = subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "model.v"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, f"iverilog refused the {cell} model: {build.stderr}"
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, f"vvp failed on the {cell} model: {run.stderr}"
    rows = re.findall(r"^LEVELS (.*)$", run.stdout, flags=re.M)
    assert len(rows) == len(vectors), run.stdout
    return {vector: dict(zip(outputs, row.split())) for vector, row in zip(vectors, rows)}


def expected(inputs, truth, vector):
    """X on every output unless each pair is 0 and 1 or 1 and 0, else the truth and its inverse."""
    levels = dict(zip(inputs, vector))
    pairs = [name for name in inputs if f"{name}_N" in levels]
    if not all({levels[name], levels[f"{name}_N"]} == {"0", "1"} for name in pairs):
        return {port: "x" for name in truth for port in (name, f"{name}_N")}
    values = {name: int(levels[name]) for name in pairs}
    found = {}
    for name, function in truth.items():
        found[name] = str(function(values))
        found[f"{name}_N"] = str(1 - function(values))
    return found


def check(tmp_path, cell, text, ports, truth):
    inputs = [port for port in ports if verilog.direction(port) == "input"]
    outputs = [port for port in ports if verilog.direction(port) == "output"]
    levels = simulate(tmp_path, cell, text, inputs, outputs)
    wrong = {vector: got for vector, got in levels.items() if got != expected(inputs, truth, vector)}
    assert not wrong, f"{cell}: {len(wrong)} of {len(levels)} vectors differ, e.g. {next(iter(wrong.items()))}"
    return levels


# MODELS OVER EVERY INPUT
def test_every_logic_cell_has_a_truth():
    logic = {cell for cell, (_, outputs) in verilog.FUNCTIONS.items() if outputs}
    assert logic == set(TRUTH)


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_model_gives_x_on_an_illegal_pair(tmp_path, cell):
    levels = check(tmp_path, cell, verilog.model(cell), PORTS[cell], TRUTH[cell])
    assert levels[("1", "0")] == {"X": "1", "X_N": "0"}
    assert levels[("0", "1")] == {"X": "0", "X_N": "1"}
    for vector in (("0", "0"), ("1", "1"), ("x", "0"), ("1", "z")):
        assert levels[vector] == {"X": "x", "X_N": "x"}, vector


def test_two_pair_rule_holds_for_a_gate_to_come(tmp_path):
    # An AND of two pairs, so the legal term spans both pairs and each pair can break it alone.
    ports = ["A", "A_N", "B", "B_N", "X", "X_N", "VRFP", "VRFN", "VDD", "VSS"]
    text = verilog.module("mcml_and_probe", "and, X = A & B", ports, {"X": "A & B"})
    levels = check(tmp_path, "mcml_and_probe", text, ports, {"X": lambda v: v["A"] & v["B"]})
    assert levels[("1", "0", "1", "0")] == {"X": "1", "X_N": "0"}
    assert levels[("1", "0", "0", "0")] == {"X": "x", "X_N": "x"}
    assert levels[("0", "0", "0", "1")] == {"X": "x", "X_N": "x"}


# GENERATOR LIMITS
def test_unknown_cell_fails():
    with pytest.raises(verilog.VerilogError, match="unknown cell"):
        verilog.model("mcml_nand9")


def test_function_for_a_missing_output_pair_fails():
    with pytest.raises(verilog.VerilogError, match="output pairs"):
        verilog.module("mcml_probe", "probe", ["A", "A_N", "X", "X_N"], {"Y": "A"})
    with pytest.raises(verilog.VerilogError, match="output pairs"):
        verilog.module("mcml_probe", "probe", ["A", "A_N", "X"], {"X": "A"})


def test_outputs_with_no_input_pair_fail():
    with pytest.raises(verilog.VerilogError, match="no input pair"):
        verilog.module("mcml_probe", "probe", ["A", "X", "X_N"], {"X": "A"})


# DIRECTIONS
def lef_directions(text):
    return {name: way.lower() for name, way in re.findall(r"^\s*PIN (\S+)\s+DIRECTION (\w+) ;", text, flags=re.M)}


def verilog_directions(text):
    return {name: way for way, name in re.findall(r"^\s*(input|output|inout) (\w+);", text, flags=re.M)}


def test_committed_lef_and_verilog_agree_on_directions():
    for cell, ports in PORTS.items():
        pins = lef_directions((ROOT / "lef" / f"{cell}.lef").read_text())
        model = verilog_directions((ROOT / "verilog" / f"{cell}.v").read_text())
        assert list(model) == ports, cell
        assert pins == model, cell


def test_analog_pins_are_inout_and_sleep_is_an_input():
    for cell, ports in PORTS.items():
        model = verilog_directions(verilog.model(cell))
        for port in set(ports) & {"IREF", "VRFP", "VRFN"}:
            assert model[port] == "inout", (cell, port)
    assert verilog_directions(verilog.model("mcml_sleepbias"))["SLEEP"] == "input"

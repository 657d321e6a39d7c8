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


def run_bench(tmp_path, cell, text, inputs, outputs, vectors):
    """Output levels of the model after each input vector in turn, one nanosecond apart."""
    # Assign only the inputs that change, because a large bench spends most of its time in iverilog.
    steps, held = [], {}
    for vector in vectors:
        changed = {port: level for port, level in zip(inputs, vector) if held.get(port) != level}
        steps += [f"    {port} = 1'b{level};" for port, level in changed.items()]
        held.update(changed)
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
    return [dict(zip(outputs, row.split())) for row in rows]


def simulate(tmp_path, cell, text, inputs, outputs):
    """Output levels of the model for every combination of 0, 1, X and Z on its inputs."""
    vectors = list(itertools.product(LEVELS, repeat=len(inputs)))
    return dict(zip(vectors, run_bench(tmp_path, cell, text, inputs, outputs, vectors)))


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
    assert logic == set(TRUTH) | set(verilog.LATCHES) | set(verilog.FLOPS)
    assert verilog.LATCHES == {"mcml_dlat_1": "CLK"}
    assert verilog.FLOPS == {"mcml_dfr_1": ("CLK", "RESET_B")}
    assert len(logic) == len(TRUTH) + len(verilog.LATCHES) + len(verilog.FLOPS)        # no cell in two tables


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


# LATCH
LATCH_INPUTS = ["D", "D_N", "CLK", "CLK_N"]
LATCH_OUTPUTS = ["Q", "Q_N"]
LOAD = {"0": ("0", "1", "1", "0"), "1": ("1", "0", "1", "0"), "x": ("1", "1", "1", "0")}
HOLD = ("0", "1", "0", "1")


def latch_next(state, vector):
    """The stored state after a vector and the outputs during it. The state takes D while CLK = 1 (X from
    an illegal D pair) and is kept otherwise. The outputs are X while the clock pair is illegal."""
    d, d_n, clk, clk_n = vector
    if (clk, clk_n) == ("1", "0"):
        state = d if {d, d_n} == {"0", "1"} else "x"
    shown = state if {clk, clk_n} == {"0", "1"} else "x"
    return state, pair_levels(shown)


def latch_run(tmp_path, vectors):
    return run_bench(tmp_path, "mcml_dlat_1", verilog.model("mcml_dlat_1"), LATCH_INPUTS, LATCH_OUTPUTS, vectors)


def pair_levels(state):
    return {"Q": state, "Q_N": {"0": "1", "1": "0", "x": "x"}[state]}


def test_latch_from_every_state_over_every_input(tmp_path):
    # Each case loads a state through the open latch, applies one vector of 0, 1, X and Z on the four
    # inputs, and then holds with a legal clock to show the state that the vector left.
    cases = [(state, vector) for state in LOAD for vector in itertools.product(LEVELS, repeat=4)]
    vectors = [step for state, vector in cases for step in (LOAD[state], vector, HOLD)]
    found = latch_run(tmp_path, vectors)
    wrong = []
    for k, (state, vector) in enumerate(cases):
        stored, during = latch_next(state, vector)
        want = [pair_levels(state), during, pair_levels(stored)]
        if found[3 * k:3 * k + 3] != want:
            wrong.append((state, vector, found[3 * k:3 * k + 3]))
    assert not wrong, f"{len(wrong)} of {len(cases)} cases differ, e.g. {wrong[0]}"


def test_latch_sequence(tmp_path):
    steps = [
        ("0", "1", "0", "1"),       # power-up in hold: no reset, so X
        ("1", "0", "1", "0"),       # transparent, Q = 1
        ("0", "1", "1", "0"),       # transparent, Q follows D to 0
        ("1", "0", "0", "1"),       # hold 0 while D goes to 1
        ("1", "1", "0", "1"),       # illegal D in hold leaves Q alone
        ("z", "x", "0", "1"),
        ("1", "0", "1", "0"),       # transparent again, Q = 1
        ("1", "1", "1", "0"),       # illegal D while transparent
        ("0", "1", "1", "0"),       # legal D restores Q
        ("1", "0", "1", "1"),       # illegal clock
        ("1", "0", "1", "0"),       # legal data through the open latch after the X
        ("0", "1", "z", "1"),       # clock pair at Z, then at X
        ("0", "1", "x", "0"),
        ("0", "1", "0", "1"),       # hold: the state from before the bad clock
    ]
    want = ["x", "1", "0", "0", "0", "0", "1", "x", "0", "x", "1", "x", "x", "1"]
    assert latch_run(tmp_path, steps) == [pair_levels(state) for state in want]


def test_latch_holds_either_level_against_illegal_data(tmp_path):
    steps, want = [], []
    for state, other in (("0", "1"), ("1", "0"), ("0", "1")):
        held = [LOAD[state], (other, state, "0", "1"), ("x", "x", "0", "1"), ("1", "1", "0", "1"), ("0", "0", "0", "1")]
        steps += held
        want += [pair_levels(state)] * len(held)
    assert latch_run(tmp_path, steps) == want


def test_latch_keeps_its_state_behind_a_buffered_clock(tmp_path):
    # Two buffer models before the clock pair make it pass through equal and X levels for a delta cycle
    # at each edge, as in a netlist of these models.
    wrapper = "\n".join([
        "module clocked (D, D_N, A, A_N, Q, Q_N);", "  input D, D_N, A, A_N;", "  output Q, Q_N;",
        "  wire B, B_N, CLK, CLK_N;", "  mcml_buf_1 first (.A(A), .A_N(A_N), .X(B), .X_N(B_N));",
        "  mcml_buf_1 second (.A(B), .A_N(B_N), .X(CLK), .X_N(CLK_N));",
        "  mcml_dlat_1 latch (.D(D), .D_N(D_N), .CLK(CLK), .CLK_N(CLK_N), .Q(Q), .Q_N(Q_N));",
        "endmodule", ""])
    text = verilog.model("mcml_buf_1") + verilog.model("mcml_dlat_1") + wrapper
    steps = [("1", "0", "1", "0"), ("1", "0", "0", "1"), ("0", "1", "0", "1"),
             ("0", "1", "1", "0"), ("0", "1", "0", "1"), ("1", "0", "0", "1")]
    found = run_bench(tmp_path, "clocked", text, ["D", "D_N", "A", "A_N"], LATCH_OUTPUTS, steps)
    assert found == [pair_levels(state) for state in ("1", "1", "1", "0", "0", "0")]


# FLIP-FLOP
FLOP_INPUTS = ["D", "D_N", "CLK", "CLK_N", "RESET_B"]
DATA = {"0": ("0", "1"), "1": ("1", "0"), "x": ("1", "1")}


def flop_next(state, vector):
    """The master and slave states after a vector and the outputs during it. RESET_B = 0 clears both
    states and shows 0, and RESET_B at X or Z makes both states and the outputs X. Otherwise the master
    takes D while CLK = 0 (X from an illegal D pair), the slave takes the master while CLK = 1, and the
    outputs show the slave unless the clock pair is illegal."""
    master, slave = state
    d, d_n, clk, clk_n, reset_b = vector
    if reset_b == "0":
        master = slave = "0"
    elif reset_b != "1":
        master = slave = "x"
    elif (clk, clk_n) == ("0", "1"):
        master = d if {d, d_n} == {"0", "1"} else "x"
    elif (clk, clk_n) == ("1", "0"):
        slave = master
    if reset_b == "0":
        shown = "0"
    elif reset_b == "1" and {clk, clk_n} == {"0", "1"}:
        shown = slave
    else:
        shown = "x"
    return (master, slave), pair_levels(shown)


def flop_run(tmp_path, vectors):
    return run_bench(tmp_path, "mcml_dfr_1", verilog.model("mcml_dfr_1"), FLOP_INPUTS, LATCH_OUTPUTS, vectors)


def flop_loads():
    """Steps that leave each master and slave state, by clocking with a legal or illegal D pair and by
    holding RESET_B at 0 or X."""
    loads = {(master, slave): [(*DATA[slave], "0", "1", "1"), (*DATA[slave], "1", "0", "1"), (*DATA[master], "0", "1", "1")]
             for master in DATA for slave in DATA}
    loads["reset 0"] = [("1", "0", "0", "1", "0")]
    loads["reset x"] = [("0", "1", "1", "0", "x")]
    return loads


def test_flop_from_every_state_over_every_input(tmp_path):
    # Each case loads a state, applies one vector of 0, 1, X and Z on the five inputs, and then takes one
    # legal step: with CLK = 0 to show the slave, or with CLK = 1 to show the master through the slave.
    reveal = [("1", "0", "0", "1", "1"), ("0", "1", "1", "0", "1")]
    cases = [(load, vector, last) for load in flop_loads().items()
             for vector in itertools.product(LEVELS, repeat=5) for last in reveal]
    vectors = [step for (_, load), vector, last in cases for step in (*load, vector, last)]
    found = flop_run(tmp_path, vectors)

    state, start, wrong = ("x", "x"), 0, []
    for (name, load), vector, last in cases:
        want = []
        for step in load:
            state, shown = flop_next(state, step)
            want.append(shown)
        assert state == {"reset 0": ("0", "0"), "reset x": ("x", "x")}.get(name, name), name
        for step in (vector, last):
            state, shown = flop_next(state, step)
            want.append(shown)
        if found[start:start + len(want)] != want:
            wrong.append((name, vector, last, found[start:start + len(want)]))
        start += len(want)
    assert not wrong, f"{len(wrong)} of {len(cases)} cases differ, e.g. {wrong[0]}"


def test_flop_sequence(tmp_path):
    steps = [
        ("1", "0", "0", "1", "1"),      # power-up: no reset, so X
        ("1", "0", "0", "1", "0"),      # reset clears the X
        ("1", "0", "0", "1", "1"),      # release with CLK = 0, master takes 1
        ("1", "0", "1", "0", "1"),      # rise captures 1
        ("0", "1", "1", "0", "1"),      # hold against D with CLK high and low
        ("0", "1", "0", "1", "1"),
        ("1", "0", "0", "1", "1"),
        ("0", "1", "0", "1", "1"),
        ("0", "1", "1", "0", "1"),      # rise captures 0
        ("1", "0", "0", "1", "1"),
        ("1", "0", "1", "0", "1"),      # rise captures 1
        ("1", "0", "1", "0", "0"),      # reset with CLK high and D opposing
        ("1", "0", "1", "0", "1"),      # release after the rise: the master was cleared
        ("1", "0", "0", "1", "1"),
        ("1", "0", "1", "0", "1"),      # next rise captures 1
        ("1", "0", "0", "1", "0"),      # reset with CLK low and D opposing
        ("1", "0", "0", "1", "1"),      # release before the rise
        ("1", "0", "1", "0", "1"),      # rise captures 1
        ("1", "0", "0", "1", "0"),      # reset across a rise
        ("1", "0", "1", "0", "0"),
        ("1", "0", "1", "0", "1"),      # release after it: Q stays 0
        ("1", "1", "0", "1", "1"),      # illegal D while CLK low
        ("1", "0", "0", "1", "1"),      # legal again before the rise
        ("1", "0", "1", "0", "1"),      # rise captures 1
        ("1", "1", "0", "1", "1"),      # illegal D at the rise gives X
        ("1", "1", "1", "0", "1"),
        ("0", "1", "1", "0", "1"),      # legal D with CLK high leaves the X
        ("0", "1", "0", "1", "1"),
        ("0", "1", "1", "0", "1"),      # rise captures 0
        ("1", "0", "0", "1", "1"),
        ("1", "0", "1", "0", "1"),      # rise captures 1
        ("x", "x", "x", "x", "0"),      # reset with D and CLK at X
        ("z", "1", "z", "x", "0"),
        ("1", "0", "1", "0", "1"),      # release with CLK high: cleared state shows
        ("1", "0", "1", "0", "x"),      # RESET_B at X or Z: X, and both states X
        ("1", "0", "1", "0", "1"),
        ("1", "0", "0", "1", "z"),
        ("1", "0", "0", "1", "1"),      # slave still X until the next rise
        ("1", "0", "1", "0", "1"),
    ]
    want = "x001111100100010010000011xxx001000xxxx1"
    assert flop_run(tmp_path, steps) == [pair_levels(state) for state in want]


def test_flop_reset_beats_a_buffered_clock(tmp_path):
    # The clock pair comes through two buffer models, so it passes through equal and X levels for a delta
    # cycle at each edge, and RESET_B arrives directly.
    wrapper = "\n".join([
        "module clocked (D, D_N, A, A_N, RESET_B, Q, Q_N);", "  input D, D_N, A, A_N, RESET_B;", "  output Q, Q_N;",
        "  wire B, B_N, CLK, CLK_N;", "  mcml_buf_1 first (.A(A), .A_N(A_N), .X(B), .X_N(B_N));",
        "  mcml_buf_1 second (.A(B), .A_N(B_N), .X(CLK), .X_N(CLK_N));",
        "  mcml_dfr_1 flop (.D(D), .D_N(D_N), .CLK(CLK), .CLK_N(CLK_N), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));",
        "endmodule", ""])
    text = verilog.model("mcml_buf_1") + verilog.model("mcml_dfr_1") + wrapper

    # reset across both edges, release with CLK high
    steps = [("1", "0", "0", "1", "0"), ("1", "0", "1", "0", "0"), ("1", "0", "0", "1", "0"),
             ("1", "0", "1", "0", "0"), ("1", "0", "1", "0", "1")]
    want = "00000"

    # capture 1, 0 and 1
    steps += [("1", "0", "0", "1", "1"), ("1", "0", "1", "0", "1"), ("0", "1", "1", "0", "1"), ("0", "1", "0", "1", "1"),
              ("0", "1", "1", "0", "1"), ("1", "0", "0", "1", "1"), ("1", "0", "1", "0", "1")]
    want += "0111001"

    # reset with the clock steady, then across both edges
    steps += [("1", "0", "1", "0", "0"), ("1", "0", "1", "0", "1"), ("1", "0", "1", "0", "0"), ("1", "0", "0", "1", "0"),
              ("1", "0", "1", "0", "0"), ("1", "0", "1", "0", "1"), ("1", "0", "0", "1", "1"), ("1", "0", "1", "0", "1")]
    want += "00000001"

    # RESET_B changing with a clock edge acts a few delta cycles before the buffered edge
    steps += [("0", "1", "0", "1", "0"), ("1", "0", "1", "0", "1"), ("1", "0", "0", "1", "0"),
              ("1", "0", "1", "0", "0"), ("1", "0", "0", "1", "1"), ("1", "0", "1", "0", "1")]
    want += "010001"

    found = run_bench(tmp_path, "clocked", text, ["D", "D_N", "A", "A_N", "RESET_B"], LATCH_OUTPUTS, steps)
    assert found == [pair_levels(state) for state in want]


# GENERATOR LIMITS
def test_unknown_cell_fails():
    with pytest.raises(verilog.VerilogError, match="unknown cell"):
        verilog.model("mcml_nand9")


def test_function_for_a_missing_output_pair_fails():
    with pytest.raises(verilog.VerilogError, match="output pairs"):
        verilog.module("mcml_probe", "probe", ["A", "A_N", "X", "X_N"], {"Y": "A"})
    with pytest.raises(verilog.VerilogError, match="output pairs"):
        verilog.module("mcml_probe", "probe", ["A", "A_N", "X"], {"X": "A"})


LATCH_PORTS = ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VRFP", "VRFN", "VDD", "VSS"]


def test_latch_enable_that_is_no_input_pair_fails():
    with pytest.raises(verilog.VerilogError, match="enable EN is not an input pair"):
        verilog.module("mcml_probe", "probe", LATCH_PORTS, {"Q": "D"}, "EN")
    with pytest.raises(verilog.VerilogError, match="enable CLK is not an input pair"):
        verilog.module("mcml_probe", "probe", ["D", "D_N", "CLK", "Q", "Q_N"], {"Q": "D"}, "CLK")


def test_latch_without_a_data_pair_fails():
    with pytest.raises(verilog.VerilogError, match="no data pair"):
        verilog.module("mcml_probe", "probe", ["CLK", "CLK_N", "Q", "Q_N"], {"Q": "CLK"}, "CLK")


def test_latch_with_other_than_one_output_pair_fails():
    with pytest.raises(verilog.VerilogError, match="not one"):
        verilog.module("mcml_probe", "probe", LATCH_PORTS[:6] + ["X", "X_N"], {"Q": "D", "X": "D"}, "CLK")
    with pytest.raises(verilog.VerilogError, match="not one"):
        verilog.module("mcml_probe", "probe", LATCH_PORTS, {"X": "D"}, "CLK")


FLOP_PORTS = ["D", "D_N", "CLK", "CLK_N", "RESET_B", "Q", "Q_N", "VRFP", "VRFN", "VDD", "VSS"]


def test_flop_clock_that_is_no_input_pair_fails():
    with pytest.raises(verilog.VerilogError, match="clock EN is not an input pair"):
        verilog.module("mcml_probe", "probe", FLOP_PORTS, {"Q": "D"}, flop=("EN", "RESET_B"))
    with pytest.raises(verilog.VerilogError, match="clock CLK is not an input pair"):
        verilog.module("mcml_probe", "probe", ["D", "D_N", "CLK", "RESET_B", "Q", "Q_N"], {"Q": "D"}, flop=("CLK", "RESET_B"))


def test_flop_reset_that_is_no_single_input_fails():
    for reset in ("RST", "VRFP", "Q_N"):
        with pytest.raises(verilog.VerilogError, match=f"reset {reset} is not an input port"):
            verilog.module("mcml_probe", "probe", FLOP_PORTS, {"Q": "D"}, flop=("CLK", reset))
    for reset in ("D", "D_N", "CLK", "CLK_N"):
        with pytest.raises(verilog.VerilogError, match=f"reset {reset} is a member of an input pair"):
            verilog.module("mcml_probe", "probe", FLOP_PORTS, {"Q": "D"}, flop=("CLK", reset))


def test_flop_without_a_data_pair_fails():
    with pytest.raises(verilog.VerilogError, match="no data pair besides the clock CLK"):
        verilog.module("mcml_probe", "probe", FLOP_PORTS[2:], {"Q": "CLK"}, flop=("CLK", "RESET_B"))


def test_flop_with_other_than_one_output_pair_fails():
    with pytest.raises(verilog.VerilogError, match="not one"):
        verilog.module("mcml_probe", "probe", FLOP_PORTS[:7] + ["X", "X_N"], {"Q": "D", "X": "D"}, flop=("CLK", "RESET_B"))
    with pytest.raises(verilog.VerilogError, match="not one"):
        verilog.module("mcml_probe", "probe", FLOP_PORTS, {"X": "D"}, flop=("CLK", "RESET_B"))
    with pytest.raises(verilog.VerilogError, match="not one"):
        verilog.module("mcml_probe", "probe", FLOP_PORTS[:5], {}, flop=("CLK", "RESET_B"))


def test_outputs_with_no_input_pair_fail():
    with pytest.raises(verilog.VerilogError, match="no input pair"):
        verilog.module("mcml_probe", "probe", ["A", "X", "X_N"], {"X": "A"})


# DIRECTIONS
def lef_directions(text):
    return {name: way.lower() for name, way in re.findall(r"^\s*PIN (\S+)\s+DIRECTION (\w+) ;", text, flags=re.M)}


def verilog_directions(text):
    return {name: way for way, name in re.findall(r"^\s*(input|output|inout) (\w+);", text, flags=re.M)}


@pytest.mark.parametrize("cell", list(PORTS))
def test_committed_lef_and_verilog_agree_on_directions(cell):
    pins = lef_directions((ROOT / "lef" / f"{cell}.lef").read_text())
    model = verilog_directions((ROOT / "verilog" / f"{cell}.v").read_text())
    assert list(model) == PORTS[cell], cell
    assert pins == model, cell


def test_analog_pins_are_inout_and_sleep_is_an_input():
    for cell, ports in PORTS.items():
        model = verilog_directions(verilog.model(cell))
        for port in set(ports) & {"IREF", "VRFP", "VRFN"}:
            assert model[port] == "inout", (cell, port)
    assert verilog_directions(verilog.model("mcml_sleepbias"))["SLEEP"] == "input"

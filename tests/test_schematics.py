import re
import subprocess
import sys
from dataclasses import replace

import pytest

from mcml import schematics, template, verilog
from mcml.schematics import SchematicError
from mcml.template import TemplateError

T = template.load()
CONTRACT = {
    "mcml_tap": "VRFP VRFN VDD VSS",
    "mcml_fill_1": "VRFP VRFN VDD VSS",
    "mcml_fill_2": "VRFP VRFN VDD VSS",
    "mcml_fill_4": "VRFP VRFN VDD VSS",
    "mcml_buf_1": "A A_N X X_N VRFP VRFN VDD VSS",
    "mcml_buf_2": "A A_N X X_N VRFP VRFN VDD VSS",
    "mcml_sleepbias": "IREF SLEEP VRFP VRFN VDD VSS",
    "mcml_dlat_1": "D D_N CLK CLK_N Q Q_N VRFP VRFN VDD VSS",
    "mcml_dfr_1": "D D_N CLK CLK_N RESET_B Q Q_N VRFP VRFN VDD VSS",
}
MOS = re.compile(r"^(XM\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([\d.]+)u l=([\d.]+)u ng=(\d+) m=1$")
RES = re.compile(r"^(XR\w+) (\S+) (\S+) (\S+) (rppd|rhigh) w=([\d.]+)u l=([\d.]+)u m=1 b=0$")


def devices(text):
    found = {}
    for line in text.splitlines()[2:-1]:
        match = MOS.match(line) or RES.match(line)
        assert match, f"not a kit device line: {line!r}"
        found[match.group(1)] = match.groups()[1:]
    return found


def mos(text):
    return {name: dict(zip(("d", "g", "s", "b", "model", "w", "l", "ng"), fields))
            for name, fields in devices(text).items() if name.startswith("XM")}


# PORTS AND FORM
@pytest.mark.parametrize("cell", list(CONTRACT))
def test_port_order(cell):
    lines = schematics.netlist(cell, T).splitlines()
    assert lines[0].startswith("* written by mcml.schematics")
    assert lines[1] == f".subckt {cell} {CONTRACT[cell]}"
    assert lines[-1] == f".ends {cell}"
    devices(schematics.netlist(cell, T))


def test_every_contract_cell_is_written(tmp_path):
    paths = schematics.write(tmp_path)
    assert sorted(path.name for path in paths) == sorted(f"{cell}.spice" for cell in CONTRACT)


def test_tap_and_fill_have_no_devices():
    for cell in ("mcml_tap", "mcml_fill_1", "mcml_fill_2", "mcml_fill_4"):
        assert devices(schematics.netlist(cell, T)) == {}


# DRIVE
def test_x2_doubles_every_width():
    one, two = mos(schematics.netlist("mcml_buf_1", T)), mos(schematics.netlist("mcml_buf_2", T))
    assert one.keys() == two.keys() and one
    for name in one:
        assert float(two[name]["w"]) == pytest.approx(2 * float(one[name]["w"]))
        assert two[name]["l"] == one[name]["l"]
    # Loads and tail keep their finger width, so that they match the bias cell's replica and diode.
    for name in ("XMLX", "XMLXN", "XMT"):
        assert int(two[name]["ng"]) == 2 * int(one[name]["ng"])
        assert float(two[name]["w"]) / int(two[name]["ng"]) == pytest.approx(float(one[name]["w"]) / int(one[name]["ng"]))
    for name in ("XMPA", "XMPAN"):
        assert two[name]["ng"] == one[name]["ng"]


def test_buffer_sizes_come_from_the_template():
    found = mos(schematics.netlist("mcml_buf_1", T))
    assert float(found["XMT"]["w"]) == T.device("tail").w and float(found["XMT"]["l"]) == T.device("tail").l
    assert found["XMPA"]["d"] == "X_N" and found["XMPA"]["g"] == "A"
    assert found["XMLX"]["g"] == "VRFP" and found["XMT"]["g"] == "VRFN"


# LATCH
LATCH = {
    "XMLQ": ("Q", "VRFP", "VDD", "VDD", "load"),
    "XMLQN": ("Q_N", "VRFP", "VDD", "VDD", "load"),
    "XMSD": ("Q_N", "D", "SAMPLE", "VSS", "pair_upper"),
    "XMSDN": ("Q", "D_N", "SAMPLE", "VSS", "pair_upper"),
    "XMHQ": ("Q_N", "Q", "HOLD", "VSS", "pair_upper"),
    "XMHQN": ("Q", "Q_N", "HOLD", "VSS", "pair_upper"),
    "XMCK": ("SAMPLE", "CLK", "TAIL", "VSS", "pair_lower"),
    "XMCKN": ("HOLD", "CLK_N", "TAIL", "VSS", "pair_lower"),
    "XMT": ("TAIL", "VRFN", "VSS", "VSS", "tail"),
}


def test_latch_devices():
    found = mos(schematics.netlist("mcml_dlat_1", T))
    assert found.keys() == LATCH.keys()
    for name, (drain, gate, source, body, role) in LATCH.items():
        device = T.device(role)
        assert (found[name]["d"], found[name]["g"], found[name]["s"], found[name]["b"]) == (drain, gate, source, body), name
        assert found[name]["model"] == device.model, name
        assert (float(found[name]["w"]), float(found[name]["l"]), int(found[name]["ng"])) == (device.w, device.l, device.ng), name


def test_latch_follows_a_resized_role():
    devices = dict(T.devices)
    devices["pair_upper"] = replace(devices["pair_upper"], w=devices["pair_upper"].w + T.grid)
    found = mos(schematics.netlist("mcml_dlat_1", replace(T, devices=devices)))
    for name in ("XMSD", "XMSDN", "XMHQ", "XMHQN"):
        assert float(found[name]["w"]) == pytest.approx(T.device("pair_upper").w + T.grid)
    assert float(found["XMCK"]["w"]) == T.device("pair_lower").w


@pytest.mark.parametrize("role", ["pair_upper", "pair_lower"])
def test_latch_without_its_pair_role_fails(role):
    broken = replace(T, devices={name: device for name, device in T.devices.items() if name != role})
    with pytest.raises(SchematicError, match=role):
        schematics.netlist("mcml_dlat_1", broken)


# FLIP-FLOP
# Each latch as (true output, complement, data pair, clock device gates for sampling and holding)
FLOP_LATCHES = {"M": ("M", "M_N", ("D", "D_N"), ("CLK_N", "CLK")), "S": ("Q", "Q_N", ("M", "M_N"), ("CLK", "CLK_N"))}


def test_flop_latches_steer_their_own_tail_with_the_reset_pair():
    found = mos(schematics.netlist("mcml_dfr_1", T))
    for name, (q, q_n, data, clock) in FLOP_LATCHES.items():
        sample, hold, common, tail = (f"{kind}{name}" for kind in "SHCT")
        wanted = {
            f"XML{name}": (q, "VRFP", "VDD", "VDD", "load"), f"XML{name}N": (q_n, "VRFP", "VDD", "VDD", "load"),
            f"XMS{name}": (q_n, data[0], sample, "VSS", "pair_upper"),
            f"XMS{name}N": (q, data[1], sample, "VSS", "pair_upper"),
            f"XMH{name}": (q_n, q, hold, "VSS", "pair_upper"), f"XMH{name}N": (q, q_n, hold, "VSS", "pair_upper"),
            f"XMK{name}": (sample, clock[0], common, "VSS", "pair_lower"),
            f"XMK{name}N": (hold, clock[1], common, "VSS", "pair_lower"),
            f"XMB{name}": (common, "RB", tail, "VSS", "reset_feed"),
            f"XMR{name}": (q, "RST", tail, "VSS", "reset_pull"),
            f"XMT{name}": (tail, "VRFN", "VSS", "VSS", "tail"),
        }
        for device, (drain, gate, source, body, role) in wanted.items():
            size = T.device(role)
            assert (found[device]["d"], found[device]["g"], found[device]["s"], found[device]["b"]) == (drain, gate, source, body), device
            assert (found[device]["model"], float(found[device]["w"]), float(found[device]["l"])) == (size.model, size.w, size.l), device


def test_flop_reset_drive_is_three_inverters_from_reset_b():
    found = mos(schematics.netlist("mcml_dfr_1", T))
    chain = [("RESET_B", "R1"), ("R1", "RB"), ("RB", "RST")]
    for stage, (gate, out) in enumerate(chain, 1):
        pull_up, pull_down = found[f"XMI{stage}P"], found[f"XMI{stage}N"]
        assert (pull_up["g"], pull_up["d"], pull_up["s"], pull_up["model"]) == (gate, out, "VDD", "sg13_lv_pmos")
        assert (pull_down["g"], pull_down["d"], pull_down["s"], pull_down["model"]) == (gate, out, "VSS", "sg13_lv_nmos")
    assert len(found) == 6 + 2 * 11


# BIAS CELL
def test_sleepbias_structure():
    found = mos(schematics.netlist("mcml_sleepbias", T))
    tail = T.device("tail")
    diode = found["XMDIODE"]
    assert diode["d"] == diode["g"] == "IREF" and (float(diode["w"]), float(diode["l"])) == (tail.w, tail.l)
    passing = found["XMPASS"]
    assert passing["model"] == "sg13_lv_pmos" and passing["g"] == "SLEEP" and passing["b"] == "VRFN"
    assert {passing["d"], passing["s"]} == {"IREF", "VRFN"}
    pulled = {(device["d"], device["s"]) for device in found.values()
              if device["g"] == "SLEEP" and device["model"] == "sg13_lv_nmos"}
    assert {("IREF", "VSS"), ("VRFN", "VSS"), ("VRFP", "VSS")} <= pulled
    assert found["XMRPAIR"]["g"] == "SLEEP_N" and found["XMRLOAD"]["g"] == "VRFP"


def test_reference_resistor_legs():
    text = schematics.netlist("mcml_sleepbias", T)
    legs = [fields for name, fields in devices(text).items() if name.startswith("XR")]
    assert len(legs) == T.data["devices"]["ref_res"]["legs"]
    assert legs[0][0] == "VDD" and legs[-1][1] == "VREF"


@pytest.mark.parametrize("legs", ["legs = 0", 'legs = "4"', "legs = 2.5", ""])
def test_garbled_legs_fail(tmp_path, legs):
    path = tmp_path / "slice.toml"
    path.write_text(template.DEFAULT.read_text().replace("legs = 4", legs, 1))
    with pytest.raises(TemplateError, match="legs"):
        schematics.write(tmp_path / "out", ["mcml_sleepbias"], template_path=path)


# FAILURES
def test_missing_template_fails(tmp_path):
    with pytest.raises(TemplateError):
        schematics.write(tmp_path / "out", template_path=tmp_path / "missing.toml")
    assert not (tmp_path / "out").exists()


def test_missing_device_role_fails():
    devices_without_pass = {role: device for role, device in T.devices.items() if role != "pass"}
    broken = template.Template(**{**T.__dict__, "devices": devices_without_pass})
    with pytest.raises(SchematicError):
        schematics.netlist("mcml_sleepbias", broken)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SchematicError):
        schematics.netlist("mcml_inv_1", T)
    with pytest.raises(SchematicError):
        schematics.write(tmp_path, ["mcml_buf_1", "mcml_inv_1"])
    assert not list(tmp_path.iterdir())


def test_command_line_fails_on_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mcml.schematics", str(tmp_path), "--cell", "nokit_cell"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "nokit_cell" in result.stderr


# VERILOG MODELS
@pytest.mark.parametrize("cell", list(CONTRACT))
def test_verilog_ports_follow_the_schematic(cell):
    text = verilog.model(cell)
    assert text.startswith("// Written by mcml.verilog")
    assert f"module {cell} ({', '.join(CONTRACT[cell].split())});" in text


def test_verilog_buffer_function():
    text = verilog.model("mcml_buf_1")
    assert "wire legal = (A ^ A_N) === 1'b1;" in text
    assert "assign X = legal ? A : 1'bx;" in text and "assign X_N = legal ? ~A : 1'bx;" in text
    assert "assign" not in verilog.model("mcml_sleepbias")


def test_verilog_unknown_cell_fails():
    with pytest.raises(verilog.VerilogError):
        verilog.model("mcml_inv_1")

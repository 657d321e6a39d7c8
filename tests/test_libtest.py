import importlib.util
import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "libtest"
CASES = ROOT / "tests" / "cases" / "libtest"


def load_merge():
    spec = importlib.util.spec_from_file_location("libtest_merge", BLOCK / "merge.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(path=BLOCK / "libtest.v"):
    text = re.sub(r"//.*", "", Path(path).read_text())
    found = {}
    for master, name, body in re.findall(r"^\s*(mcml_\w+)\s+(\w+)\s*\((.*?)\);", text, flags=re.M | re.S):
        found[name] = (master, dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body)))
    return found


def library():
    return tomllib.loads((ROOT / "signoff" / "mcml.toml").read_text())["library"]


# NETLIST
def test_every_row_cell_is_used():
    config = library()
    flow = (BLOCK / "flow.tcl").read_text()
    fills = re.search(r"^filler_placement \{(.*)\}", flow, flags=re.M).group(1).split()
    tap = re.search(r"findMaster (\w+)\]", flow).group(1)
    masters = {master for master, _ in instances().values()}
    assert tap == config["tap"]
    assert sorted(fills) == sorted(cell for cell in config["cells"] if cell.startswith("mcml_fill"))
    assert set(config["cells"]) - set(fills) - {tap} <= masters


def test_cell_lists_agree():
    flow = (BLOCK / "flow.tcl").read_text()
    read = re.search(r"^foreach cell \[list \$template\(site\) (.*?)\] \{", flow, flags=re.M).group(1).split()
    make = re.search(r"^CELLS := (.*)$", (BLOCK / "Makefile").read_text(), flags=re.M).group(1).split()
    fills = re.search(r"^filler_placement \{(.*)\}", flow, flags=re.M).group(1).split()
    tap = re.search(r"findMaster (\w+)\]", flow).group(1)
    placed = {master for master, _ in instances().values()} | set(fills) | {tap}
    assert sorted(read) == sorted(make) == sorted(load_merge().CELLS)
    assert set(read) == placed


# PAIR WIRING
def directions(master):
    text = (ROOT / "verilog" / f"{master}.v").read_text()
    return {name: kind for kind, name in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", text, flags=re.M)}


def top_ports(path):
    text = re.sub(r"//.*", "", Path(path).read_text())
    body = re.search(r"^module\s+libtest\b.*?;(.*?)^endmodule", text, flags=re.M | re.S).group(1)
    return {name: kind for kind, name in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", body, flags=re.M)}


def pair_faults(path):
    """Nets of a netlist that do not carry a CML pair from one driver, in one order."""
    cells, ports = instances(path), top_ports(path)
    drivers, loads = {}, {}
    for name, kind in ports.items():
        if kind == "input":
            drivers.setdefault(name, []).append(("libtest", name))
        elif kind == "output":
            loads.setdefault(name, []).append(("libtest", name))
    for instance, (master, pins) in cells.items():
        for pin, kind in directions(master).items():
            if pin in pins and kind == "output":
                drivers.setdefault(pins[pin], []).append((instance, pin))
            elif pin in pins and kind == "input":
                loads.setdefault(pins[pin], []).append((instance, pin))

    faults = []
    for net in sorted(set(drivers) | set(loads)):
        if len(drivers.get(net, [])) != 1:
            faults.append(f"{net} has {len(drivers.get(net, []))} drivers")
        if not loads.get(net):
            faults.append(f"{net} drives nothing")
    sinks = [(instance, pins, [pin for pin, kind in directions(master).items() if kind == "input"])
             for instance, (master, pins) in cells.items()]
    outputs = [name for name, kind in ports.items() if kind == "output"]
    sinks.append(("libtest", {name: name for name in ports}, outputs))
    for instance, pins, inputs in sinks:
        for pin in inputs:
            if f"{pin}_N" not in inputs or len(drivers.get(pins[pin], [])) != 1 \
                    or len(drivers.get(pins[f"{pin}_N"], [])) != 1:
                continue
            source, source_pin = drivers[pins[pin]][0]
            other, other_pin = drivers[pins[f"{pin}_N"]][0]
            if (other, other_pin) != (source, f"{source_pin}_N"):
                faults.append(f"{instance} {pin} and {pin}_N take {source} {source_pin} and {other} {other_pin}")
    return faults


def test_every_pair_comes_from_one_driver():
    assert pair_faults(BLOCK / "libtest.v") == []


# Each case is the block's netlist with one connection changed, so that it follows the block.
@pytest.mark.parametrize("old, new, fault", [
    ("latch (.D(s2), .D_N(s2_n), .CLK(CLK), .CLK_N(CLK_N)", "latch (.D(s2), .D_N(s2_n), .CLK(CLK_N), .CLK_N(CLK)",
     "latch CLK and CLK_N take libtest CLK_N and libtest CLK"),
    ("latch (.D(s2), .D_N(s2_n)", "latch (.D(s2), .D_N(s1_n)", "latch D and D_N take stage2 X and stage1 X_N"),
    ("flop (.D(s2), .D_N(s2_n)", "flop (.D(s1), .D_N(s2_n)", "flop D and D_N take stage1 X and stage2 X_N"),
    (".A(q), .A_N(q_n)", ".A(q), .A_N(s2_n)", "q_n drives nothing"),
])
def test_pair_faults_are_found(tmp_path, old, new, fault):
    text = (BLOCK / "libtest.v").read_text()
    assert text.count(old) == 1, old
    case = tmp_path / "libtest.v"
    case.write_text(text.replace(old, new))
    assert fault in pair_faults(case)


def test_block_follows_while_clk_is_high_and_holds_while_low(tmp_path):
    steps = [(1, 1, "10"), (1, 0, "01"), (0, 0, "01"), (0, 1, "01"), (1, 1, "10"), (0, 1, "10"), (0, 0, "10")]
    lines = ["module bench;", "  reg CLK, IN;", "  wire IREF, OUT, OUT_N;",
             "  libtest block (.IREF(IREF), .SLEEP(1'b0), .CLK(CLK), .CLK_N(~CLK), .IN(IN), .IN_N(~IN),",
             "                 .OUT(OUT), .OUT_N(OUT_N));", "  initial begin"]
    for clock, data, _ in steps:
        lines += [f"    CLK = {clock}; IN = {data};", '    #1 $display("OUT %b%b", OUT, OUT_N);']
    lines += ["  end", "endmodule", ""]
    (tmp_path / "bench.v").write_text("\n".join(lines))
    models = [str(ROOT / "verilog" / f"{master}.v") for master in sorted({m for m, _ in instances().values()})]
    build = subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", str(BLOCK / "libtest.v"), *models],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert re.findall(r"^OUT (\S+)$", run.stdout, flags=re.M) == [out for _, _, out in steps]


def test_bias_nets_are_shared():
    cells = instances()
    bias = [ports for master, ports in cells.values() if master == "mcml_sleepbias"]
    assert len(bias) == 1
    for master, ports in cells.values():
        assert ports["VRFP"] == bias[0]["VRFP"], master
        assert ports["VRFN"] == bias[0]["VRFN"], master
    assert bias[0]["VRFP"] != bias[0]["VRFN"]


# MISSING INPUTS
def test_merge_fails_without_def(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        load_merge().merge(tmp_path / "libtest.def", tmp_path, tmp_path, tmp_path / "out.gds")


def test_merge_fails_without_cell_views(tmp_path):
    (tmp_path / "libtest.def").write_text("VERSION 5.8 ;\nDESIGN libtest ;\nEND DESIGN\n")
    with pytest.raises(SystemExit, match=r"missing .*\.lef"):
        load_merge().merge(tmp_path / "libtest.def", tmp_path, tmp_path, tmp_path / "out.gds")


def test_flow_fails_without_lef(tmp_path):
    env = dict(os.environ, LEF_DIR=str(tmp_path), OUT_DIR=str(tmp_path / "out"))
    run = subprocess.run(["openroad", "-exit", "-no_init", str(BLOCK / "flow.tcl")], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "missing" in run.stdout + run.stderr
    assert not (tmp_path / "out" / "libtest.def").exists()


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set, so the kit's tech LEF and stream map cannot be found")
    return Path(home)


def tcl(path):
    return "{" + str(path) + "}"


# ROUTING REPORT
def openroad(tmp_path, script):
    driver = tmp_path / "driver.tcl"
    driver.write_text(script)
    run = subprocess.run(["openroad", "-exit", "-no_init", str(driver)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def judge(tmp_path, report):
    _, output = openroad(tmp_path, f"source {tcl(BLOCK / 'checks.tcl')}\n"
                                   f"if {{[catch {{check_drc_report {tcl(report)}}} message]}} {{\n"
                                   "  puts \"FAIL $message\"\n} else {\n  puts PASS\n}\n")
    verdicts = re.findall(r"^(PASS|FAIL.*)$", output, flags=re.M)
    assert len(verdicts) == 1, output
    return verdicts[0]


def written_by_openroad(tmp_path, case):
    """The case's violations as OpenROAD's own report writer puts them."""
    report = tmp_path / "drc.rpt"
    code, output = openroad(tmp_path, "\n".join([
        f"read_lef {tcl(flow_home() / 'platforms' / 'ihp-sg13g2' / 'lef' / 'sg13g2_tech.lef')}",
        "set db [ord::get_db]",
        "set chip [odb::dbChip_create $db [$db getTech]]",
        "set block [odb::dbBlock_create $chip libtest]",
        "odb::dbNet_create $block s1",
        "odb::dbNet_create $block s2",
        f"set markers [odb::dbMarkerCategory_fromTR $chip DRC {tcl(CASES / case)}]",
        f"$markers writeTR {tcl(report)}", ""]))
    assert code == 0 and report.is_file(), output
    return report


def test_missing_drc_report_fails(tmp_path):
    verdict = judge(tmp_path, tmp_path / "drc.rpt")
    assert verdict == f"FAIL detailed_route wrote no report {tmp_path / 'drc.rpt'}, so routing did not finish"


def test_empty_drc_report_is_clean(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    assert judge(tmp_path, tmp_path / "drc.rpt") == "PASS"


@pytest.mark.parametrize("case, count", [("drc_one.rpt", "1 violation"), ("drc_two.rpt", "2 violations")])
def test_drc_report_with_violations_fails(tmp_path, case, count):
    report = written_by_openroad(tmp_path, case)
    assert "violation type:" in report.read_text()
    assert judge(tmp_path, report) == f"FAIL detailed_route left {count}, see {report}"


def test_garbled_drc_report_fails(tmp_path):
    verdict = judge(tmp_path, CASES / "drc_garbled.rpt")
    assert verdict.startswith("FAIL") and "names no violation type" in verdict


def test_flow_reads_only_its_own_drc_report():
    flow = (BLOCK / "flow.tcl").read_text()
    report = "$out_dir/drc.rpt"
    steps = [flow.index(f"file delete -force {report}"), flow.index(f"detailed_route -output_drc {report}"),
             flow.index(f"check_drc_report {report}")]
    assert steps == sorted(steps)
    assert "source $here/checks.tcl" in flow


# MAKE WITHOUT THE KIT
def make(tmp_path, flow_home=None):
    env = {key: value for key, value in os.environ.items() if key not in ("FLOW_HOME", "MAKEFLAGS", "MFLAGS")}
    if flow_home is not None:
        env["FLOW_HOME"] = str(flow_home)
    run = subprocess.run(["make", "-C", str(BLOCK), f"OUT_DIR={tmp_path / 'out'}"], env=env, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode != 0
    assert not (tmp_path / "out" / "libtest.def").exists()
    return run.stdout + run.stderr


def test_make_without_flow_home_names_it(tmp_path):
    output = make(tmp_path)
    assert "FLOW_HOME is not set, so the tech LEF $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef" in output


def test_make_with_an_empty_flow_home_names_the_tech_lef(tmp_path):
    (tmp_path / "kit").mkdir()
    output = make(tmp_path, tmp_path / "kit")
    assert f"missing {tmp_path / 'kit'}/platforms/ihp-sg13g2/lef/sg13g2_tech.lef, check FLOW_HOME" in output


def test_make_shows_the_flow_own_error(tmp_path):
    lef = tmp_path / "kit" / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text("garbled ;\n")
    output = make(tmp_path, tmp_path / "kit")
    assert re.search(r"^Error: flow\.tcl, \d+ ODB-\d+", output, flags=re.M), output


def test_flow_without_flow_home_names_it(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env.update(LEF_DIR=str(ROOT / "lef"), OUT_DIR=str(tmp_path / "out"))
    run = subprocess.run(["openroad", "-exit", "-no_init", str(BLOCK / "flow.tcl")], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "FLOW_HOME is not set" in run.stdout + run.stderr


# MERGE REFUSALS
@pytest.fixture
def views(tmp_path, monkeypatch):
    """A copy of the committed LEF, one small GDS per cell, and the real kit."""
    monkeypatch.setenv("FLOW_HOME", str(flow_home()))
    lef_dir, gds_dir = tmp_path / "lef", tmp_path / "gds"
    lef_dir.mkdir()
    gds_dir.mkdir()
    for path in (ROOT / "lef").glob("*.lef"):
        (lef_dir / path.name).write_text(path.read_text())
    merge = load_merge()
    uncommitted = [cell for cell in merge.CELLS if not (lef_dir / f"{cell}.lef").is_file()]
    if uncommitted:
        pytest.fail(f"no committed LEF in lef/ for {', '.join(uncommitted)}, run make update")
    for cell in merge.CELLS:
        small_gds(gds_dir, cell)
    return merge, lef_dir, gds_dir


def small_gds(gds_dir, cell, shape=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    if shape:
        top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(gds_dir / f"{cell}.gds"))


def run_merge(tmp_path, views, case):
    merge, lef_dir, gds_dir = views
    def_path = tmp_path / "libtest.def"
    def_path.write_text((CASES / case).read_text())
    return merge.merge(def_path, lef_dir, gds_dir, tmp_path / "libtest.gds")


def test_merge_of_known_cells_with_layout_passes(tmp_path, views):
    out = run_merge(tmp_path, views, "fills.def.txt")
    assert {cell.name for cell in out.each_cell()} >= {"libtest", "mcml_fill_1", "mcml_fill_2"}
    assert (tmp_path / "libtest.gds").is_file()


def test_merge_refuses_another_top(tmp_path, views):
    with pytest.raises(SystemExit, match="has no design libtest"):
        run_merge(tmp_path, views, "other_top.def.txt")


def test_merge_refuses_an_unknown_cell(tmp_path, views):
    with pytest.raises(SystemExit, match=r"instances of unknown cells: \['mcml_nand9'\]"):
        run_merge(tmp_path, views, "unknown_cell.def.txt")


def test_merge_refuses_a_cell_without_layout(tmp_path, views):
    small_gds(views[2], "mcml_fill_2", shape=False)
    with pytest.raises(SystemExit, match=r"cells without layout: \['mcml_fill_2'\]"):
        run_merge(tmp_path, views, "fills.def.txt")


def test_merge_refuses_a_gds_of_another_cell(tmp_path, views):
    (views[2] / "mcml_fill_2.gds").unlink()
    small_gds(views[2], "mcml_fill_9")
    (views[2] / "mcml_fill_9.gds").rename(views[2] / "mcml_fill_2.gds")
    with pytest.raises(SystemExit, match=r"cells without layout: \['mcml_fill_2'\]"):
        run_merge(tmp_path, views, "fills.def.txt")


def test_merge_refuses_a_missing_cell_lef(tmp_path, views):
    (views[1] / "mcml_fill_4.lef").unlink()
    with pytest.raises(SystemExit, match=r"missing .*mcml_fill_4\.lef"):
        run_merge(tmp_path, views, "fills.def.txt")


def test_merge_refuses_a_kit_without_its_map(tmp_path, views, monkeypatch):
    kit = tmp_path / "kit" / "platforms" / "ihp-sg13g2"
    (kit / "lef").mkdir(parents=True)
    real = flow_home() / "platforms" / "ihp-sg13g2"
    (kit / "lef" / "sg13g2_tech.lef").write_text((real / "lef" / "sg13g2_tech.lef").read_text())
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "kit"))
    with pytest.raises(SystemExit, match=r"missing .*/sg13g2\.map"):
        run_merge(tmp_path, views, "fills.def.txt")
    (kit / "lef" / "sg13g2_tech.lef").unlink()
    (kit / "sg13g2.map").write_text((real / "sg13g2.map").read_text())
    with pytest.raises(SystemExit, match=r"missing .*/sg13g2_tech\.lef"):
        run_merge(tmp_path, views, "fills.def.txt")


def test_merge_refuses_no_flow_home(tmp_path, views, monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(SystemExit, match="FLOW_HOME is not set"):
        run_merge(tmp_path, views, "fills.def.txt")

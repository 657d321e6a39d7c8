import importlib.util
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "libtest"


def load_merge():
    spec = importlib.util.spec_from_file_location("libtest_merge", BLOCK / "merge.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances():
    text = re.sub(r"//.*", "", (BLOCK / "libtest.v").read_text())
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

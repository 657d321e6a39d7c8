import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mcml import devices, kit, pcells, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study" / "sizing"))
import divider  # noqa: E402


@pytest.fixture(params=["unset", "empty"])
def no_kit(request, monkeypatch):
    if request.param == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", "")


@pytest.fixture
def fresh_rules():
    # rules() keeps what it read, so the cache is emptied on both sides of the test.
    devices.rules.cache_clear()
    yield
    devices.rules.cache_clear()


def one_line_on_pdk_root(error):
    message = str(error.value)
    assert "\n" not in message
    assert "PDK_ROOT" in message


# MODULES
def test_spice_kit_root(no_kit):
    with pytest.raises(spice.SpiceError) as error:
        spice.kit_root()
    one_line_on_pdk_root(error)


def test_spice_run(no_kit, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with pytest.raises(spice.SpiceError) as error:
        spice.run("* empty deck\n.end\n", tmp_path / "run")
    one_line_on_pdk_root(error)
    assert not (tmp_path / "run").exists()


def test_device_rules(no_kit, fresh_rules):
    with pytest.raises(devices.DeviceError) as error:
        devices.rules()
    one_line_on_pdk_root(error)


def test_pcell_defaults(no_kit):
    with pytest.raises(pcells.PCellError) as error:
        pcells.kit_defaults()
    one_line_on_pdk_root(error)


def test_divider_kit_cells(no_kit):
    with pytest.raises(spice.SpiceError) as error:
        divider.kit_ports()
    one_line_on_pdk_root(error)


# COMMANDS
def without_kit(value):
    env = {name: text for name, text in os.environ.items() if name != "PDK_ROOT"}
    if value is not None:
        env["PDK_ROOT"] = value
    return env


@pytest.mark.parametrize("value", [None, ""])
def test_import_spice_without_kit(value):
    run = subprocess.run([sys.executable, "-c", "import mcml.spice"], cwd=ROOT, env=without_kit(value),
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("value", [None, ""])
def test_divider_command_without_kit(value, tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "study" / "sizing" / "divider.py"), str(tmp_path / "out"),
                          "4", "2"], cwd=ROOT, env=without_kit(value), capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and "PDK_ROOT" in lines[0], run.stderr


def test_kit_folder_is_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.folder(ValueError, "x") == tmp_path / "ihp-sg13g2"
    assert spice.kit_root() == tmp_path


def test_kit_folder_refuses_without_pdk_root(no_kit):
    with pytest.raises(KeyError) as error:
        kit.folder(KeyError, "the test's file")
    assert "PDK_ROOT is not set, so the test's file can't be read" in str(error.value)

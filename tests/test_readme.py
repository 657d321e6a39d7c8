import os
import re
import shutil
import subprocess

import pytest

from mcml import layouts
from mcml import pcells
from mcml import template
from mcml.template import ROOT

README = (ROOT / "README.md").read_text()


def cell_table():
    table = README.split("## Cells")[1].split("\n\n")[1]
    return [[column.strip() for column in line.strip("|").split("|")] for line in table.splitlines()[2:]]


def test_cell_table_names_every_drawn_cell_and_its_pcell():
    drawn, library = set(), pcells.register().layout()
    for gds, pcell, _, _ in cell_table():
        names = []
        for name in re.findall(r"`(\w+)`", gds):
            names.append(names[-1].rsplit("_", 1)[0] + name if name.startswith("_") else name)
        drawn |= set(names)
        declared = re.findall(r"`(\w+)`", pcell)
        assert set(declared) <= set(library.pcell_names())
        drives = re.search(r"drive = ([\d, or]+)", pcell)
        if drives:
            declaration = library.pcell_declaration(declared[0])
            assert [int(value) for value in re.findall(r"\d+", drives[1])] == declaration.values
            assert names == [f"{declared[0]}_{value}" for value in declaration.values]
        else:
            assert declared == names
    assert drawn == set(layouts.generators(template.load()))


def test_setup_names_the_tech_lef_of_the_block():
    flow = (ROOT / "blocks" / "libtest" / "flow.tcl").read_text()
    read = re.findall(r"\$::env\(FLOW_HOME\)(/platforms/\S+?\.lef)", flow)
    assert read and all(f"$FLOW_HOME{path}" in README for path in read)


def test_setup_gives_the_install_and_test_commands():
    setup = README.split("## Set-up")[1].split("\n## ")[0]
    for text in ("$PDK_ROOT", "$FLOW_HOME", "PDK=ihp-sg13g2", "pip install -e .", "python3 -m pytest -q tests"):
        assert text in setup


def test_setup_names_no_folder_of_one_machine():
    setup = README.split("## Set-up")[1].split("\n## ")[0]
    assert not re.search(r"(^|[\s`(])/(opt|usr|home|root|tmp|work)/", setup)
    assert "python3 -m venv --system-site-packages" in setup


# The README's lines, run in OpenROAD: every cell of the library is read with the site.
def test_openroad_lines_read_every_cell_with_its_site(tmp_path):
    lines = re.search(r"### Reading the library in OpenROAD\n.*?```tcl\n(.*?)```", README, re.S)
    assert lines, "README has no tcl block under Reading the library in OpenROAD"
    script = tmp_path / "read.tcl"
    script.write_text(lines[1] + "\n".join([
        "foreach lib [[ord::get_db] getLibs] {",
        "  foreach master [$lib getMasters] {",
        "    set site [$master getSite]",
        '    puts "MASTER [$master getName] [expr {$site eq "NULL" ? "none" : [$site getName]}]"',
        "  }",
        "}", ""]))
    if not shutil.which("openroad"):
        pytest.fail("openroad is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set")
    run = subprocess.run(["openroad", "-exit", "-no_init", str(script)], cwd=ROOT, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    masters = dict(line.split()[1:3] for line in run.stdout.splitlines() if line.startswith("MASTER "))
    cells = {path.stem for path in (ROOT / "lef").glob("mcml_*.lef")} - {"mcml_site"}
    assert cells and masters == {cell: "mcml_site" for cell in cells}

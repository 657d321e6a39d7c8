import re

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

import tomllib
from pathlib import Path

import setuptools

from mcml.template import DEFAULT, ROOT

PROJECT = tomllib.loads((ROOT / "pyproject.toml").read_text())


def test_every_subpackage_is_installed():
    find = PROJECT["tool"]["setuptools"]["packages"]["find"]
    found = setuptools.find_packages(where=str(ROOT / find["where"][0]), include=find["include"])
    folders = {".".join(path.parent.relative_to(ROOT).parts) for path in (ROOT / "mcml").rglob("__init__.py")}
    assert set(found) == folders and "mcml.layouts" in found


def test_klayout_is_pinned_as_in_ci():
    pinned = [line.strip() for line in (ROOT / ".ci" / "requirements.txt").read_text().splitlines()
              if line.strip().startswith("klayout")]
    assert PROJECT["project"]["dependencies"] == pinned


def test_package_and_template_come_from_this_checkout():
    assert Path(__file__).resolve().is_relative_to(ROOT)
    assert DEFAULT == ROOT / "tech" / "slice.toml" and DEFAULT.is_file()

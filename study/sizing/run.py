import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CORNERS = {"tt": (25, 1.20), "ss": (125, 1.08), "ff": (-40, 1.32)}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def ngspice(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def corner_header(corner):
    temp, vdd = CORNERS[corner]
    return f".lib cornerMOSlv.lib mos_{corner}\n.temp {temp}\n", vdd


def bench(deck_path, cell_files, corner, folder, params=None):
    """Run a signoff-style deck with our own models, corner and cells, for studies only."""
    header, vdd = corner_header(corner)
    lines = Path(deck_path).read_text().splitlines()
    prologue = [f"* {Path(deck_path).name} at {corner}", header.rstrip("\n"), ".lib cornerRES.lib res_typ",
                f".param vdd={vdd}"]
    prologue += [f".include {Path(f).resolve()}" for f in cell_files]
    body = lines[1:]
    for name, value in (params or {}).items():
        body = [re.sub(rf"(?<=\s){name}=\S+", f"{name}={value}", line) if line.startswith(".param") else line
                for line in body]
    return ngspice("\n".join(prologue + body) + "\n", folder)

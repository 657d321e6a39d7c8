import math
import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CORNERS = {"tt": (25, 1.20), "ss": (125, 1.08), "ff": (-40, 1.32)}

# Any "name = ..." line is taken as a figure. A measure may append "targ= ..." or "at= ..." after the value.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
VALUE = re.compile(r"^\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")


class StudyError(RuntimeError):
    pass


def parse_figures(text, source="ngspice output"):
    """Figures printed as "name = number"; a line of that form that holds no finite number fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), VALUE.match(match.group(2))
        try:
            figure = float(value.group(1)) if value else math.nan
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise StudyError(f"{source}, line {number}: {line.strip()!r} is not a figure")
        if name in found and found[name] != figure:
            raise StudyError(f"{source}, line {number}: {name} printed again as {figure:g} after {found[name]:g}")
        found[name] = figure
    return found


def ngspice(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=3600)
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice timed out in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed in {folder}, see run.log")
    return parse_figures(result.stdout, folder / "run.log")


def corner_header(corner):
    temp, vdd = CORNERS[corner]
    return f".lib cornerMOSlv.lib mos_{corner}\n.temp {temp}\n", vdd


def set_params(lines, params, source):
    """Sets each parameter on the .param line that defines it; a parameter no line defines fails."""
    for name, value in params.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}=(?:\{{[^}}]*\}}|\S+)")
        hits = 0
        for k, line in enumerate(lines):
            if line.lower().startswith(".param"):
                lines[k], count = pattern.subn(f"{name}={value}", line)
                hits += count
        if hits == 0:
            raise StudyError(f"{source} has no parameter {name}")
        if hits > 1:
            raise StudyError(f"{source} defines parameter {name} on {hits} .param lines")
    return lines


def bench_deck(deck_path, cell_files, corner, params=None, control=None):
    """A signoff-style deck with our own models, corner and cells, and any control lines added before .endc."""
    header, vdd = corner_header(corner)
    deck_path = Path(deck_path)
    lines = deck_path.read_text().splitlines()
    prologue = [f"* {deck_path.name} at {corner}", header.rstrip("\n"), ".lib cornerRES.lib res_typ",
                f".param vdd={vdd}"]
    prologue += [f".include {Path(f).resolve()}" for f in cell_files]
    body = set_params(lines[1:], params or {}, deck_path.name)
    if control:
        ends = [k for k, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            raise StudyError(f"{deck_path.name} has {len(ends)} .endc lines, not one")
        body[ends[0]:ends[0]] = list(control)
    return "\n".join(prologue + body) + "\n"


def bench(deck_path, cell_files, corner, folder, params=None, control=None):
    """Runs a signoff-style deck with our own models, corner and cells, for studies only."""
    return ngspice(bench_deck(deck_path, cell_files, corner, params, control), folder)

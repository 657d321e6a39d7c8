import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from mcml import kit

KIT = kit.NAME

# Any "name = ..." line is taken as a figure. A measure may append "targ= ..." or "at= ..." after the value.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
VALUE = re.compile(r"^\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")


class SpiceError(ValueError):
    pass


# KIT
def kit_root():
    return kit.folder(SpiceError, "the kit's ngspice set-up").parent


def spiceinit():
    return kit_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"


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
            raise SpiceError(f"{source}, line {number}: {line.strip()!r} is not a figure")
        if name in found and found[name] != figure:
            raise SpiceError(f"{source}, line {number}: {name} printed again as {figure:g} after {found[name]:g}")
        found[name] = figure
    return found


def set_params(lines, params, source):
    """Sets each parameter on the .param line that defines it; a parameter that no line or two lines
    define fails."""
    for name, value in params.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}=(?:\{{[^}}]*\}}|\S+)")
        hits = 0
        for k, line in enumerate(lines):
            if line.lower().startswith(".param"):
                lines[k], count = pattern.subn(f"{name}={value}", line)
                hits += count
        if hits == 0:
            raise SpiceError(f"{source} has no parameter {name}")
        if hits > 1:
            raise SpiceError(f"{source} defines parameter {name} on {hits} .param lines")
    return lines


def read_wave(path, wanted):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), keyed by lower-case vector name.
    Every wanted column must be there, every row must hold one finite number a column, and time must rise."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].lower().split() if lines else []
    for name in ["time", *wanted]:
        if name.lower() not in names:
            raise SpiceError(f"{path} has no {name.lower()} column")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: {line.strip()!r} is not a row of {len(names)} numbers")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError(f"{path} has no rising time column")
    return columns


def outside_reference(t):
    """Lines of the outside reference's core: vref over an rppd of the ref_res construction, with the
    0 V source vrsense carrying the reference current, for a mirror into IREF to copy."""
    res = t.devices["ref_res"]
    vref = t.data["reference"]["vref"]
    nodes = ["RV"] + [f"RV{k}" for k in range(1, res.legs)] + ["RS"]
    lines = [f"vrefv RV 0 {vref:g}"]
    for k in range(res.legs):
        lines.append(f"xrext{k + 1} {nodes[k]} {nodes[k + 1]} 0 {res.model} w={res.w:g}u l={res.l:g}u m=1 b=0")
    return lines + ["vrsense RS 0 0"]


def run(deck, folder, timeout=600):
    """Runs a deck with the kit's .spiceinit beside it, one thread, in its own folder; returns what it printed."""
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    setup = spiceinit()
    if not setup.is_file():
        raise SpiceError(f"the kit is missing: no {setup}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(setup, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out after {timeout} s in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed in {folder}, see run.log")
    return result.stdout

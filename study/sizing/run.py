import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from mcml import spice  # noqa: E402
from mcml.spice import SpiceError, parse_figures, set_params  # noqa: E402,F401

CORNERS = {"tt": (25, 1.20), "ss": (125, 1.08), "ff": (-40, 1.32)}


def ngspice(deck, folder):
    """Figures of one run; the 200 us bias bench at a 1 ns step takes about 8 minutes."""
    return parse_figures(spice.run(deck, folder, timeout=3600), Path(folder) / "run.log")


def corner_header(corner):
    temp, vdd = CORNERS[corner]
    return f".lib cornerMOSlv.lib mos_{corner}\n.temp {temp}\n", vdd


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
            raise SpiceError(f"{deck_path.name} has {len(ends)} .endc lines, not one")
        body[ends[0]:ends[0]] = list(control)
    return "\n".join(prologue + body) + "\n"


def bench(deck_path, cell_files, corner, folder, params=None, control=None):
    """Runs a signoff-style deck with our own models, corner and cells, for studies only."""
    return ngspice(bench_deck(deck_path, cell_files, corner, params, control), folder)

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from mcml import schematics  # noqa: E402
from run import CORNERS, SpiceError, corner_header, ngspice  # noqa: E402

# A 2 uA, 5 ns current pulse into VRFP, with one buffer (the logic fixture) or thirty on the line.
KICK_DELAY, KICK_EDGE, KICK_WIDTH = 100e-9, 1e-9, 5e-9
KICK_END = KICK_DELAY + 2 * KICK_EDGE + KICK_WIDTH
BAND = 1e-4                     # excursions smaller than 0.1 mV are not counted as ringing
SETTLED = 100e-9                # VRFP must stay in the band over the last 100 ns of the run

DECK = """* VRFP loop step
{header}
.lib cornerRES.lib res_typ
.include {cells}/mcml_sleepbias.spice
.include {cells}/mcml_buf_1.spice
vdd vdd 0 {vdd}
iref vdd iref 20u
ikick 0 vrfp pulse(0 2u {delay} {edge} {edge} {width} 1)
van a_n 0 {vlow}
xbias iref 0 vrfp vrfn vdd 0 mcml_sleepbias
{buffers}
.control
set num_threads=1
tran 0.05n 800n 0 0.05n
wrdata vrfp.txt v(vrfp)
.endc
.end
"""


def waveform(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise SpiceError(f"{path} is empty")
    try:
        data = numpy.loadtxt(text.splitlines(), ndmin=2)
    except ValueError:
        raise SpiceError(f"{path} is not a table of numbers") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not numpy.all(numpy.isfinite(data)):
        raise SpiceError(f"{path} does not hold two columns of finite numbers, time and VRFP")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise SpiceError(f"{path} has a time column that does not rise")
    return data[:, 0], data[:, 1]


def ringing(path, start=KICK_END):
    """Sign changes and the greatest excursions above and below the settled level after start."""
    time, vrfp = waveform(path)
    final = vrfp[-1]
    tail = vrfp[time >= time[-1] - SETTLED]
    if time[-1] - SETTLED < start or numpy.abs(tail - final).max() > BAND:
        raise SpiceError(f"{path}: VRFP has not settled to {BAND * 1e3:g} mV over the last {SETTLED * 1e9:g} ns")
    deviation = vrfp[time >= start] - final
    signs = numpy.sign(deviation[numpy.abs(deviation) > BAND])
    return {"vrfp": final, "crossings": int(numpy.sum(signs[1:] != signs[:-1])),
            "overshoot_mv": 1e3 * max(0.0, deviation.max()), "undershoot_mv": 1e3 * max(0.0, -deviation.min())}


def run(corner, loads, cells, out):
    header, vdd = corner_header(corner)
    buffers = "\n".join(f"xbuf{k} vdd a_n x{k} xn{k} vrfp vrfn vdd 0 mcml_buf_1" for k in range(loads))
    folder = Path(out) / f"{corner}_{loads}"
    deck = DECK.format(header=header, cells=cells, vdd=vdd, vlow=round(vdd - 0.3, 6), buffers=buffers,
                       delay=KICK_DELAY, edge=KICK_EDGE, width=KICK_WIDTH)
    ngspice(deck, folder)
    return ringing(folder / "vrfp.txt")


def main(out):
    cells = Path(out).resolve() / "cells"
    schematics.write(cells)
    jobs = [(corner, loads) for corner in CORNERS for loads in (1, 30)]
    with ThreadPoolExecutor(2) as pool:
        results = pool.map(lambda job: run(*job, cells, out), jobs)
        for (corner, loads), result in zip(jobs, results):
            print(corner, f"{loads:2d} loads", " ".join(f"{k}={v:.4g}" for k, v in result.items()))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except SpiceError as error:
        sys.exit(f"vrfp_loop: {error}")

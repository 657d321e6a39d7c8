import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from mcml import schematics  # noqa: E402
from run import CORNERS, corner_header, ngspice  # noqa: E402

# A 2 uA, 5 ns current pulse into VRFP, with one buffer (the logic fixture) or thirty on the line.
DECK = """* VRFP loop step
{header}
.lib cornerRES.lib res_typ
.include {cells}/mcml_sleepbias.spice
.include {cells}/mcml_buf_1.spice
vdd vdd 0 {vdd}
iref vdd iref 20u
ikick 0 vrfp pulse(0 2u 100n 1n 1n 5n 1)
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


def ringing(folder):
    data = numpy.loadtxt(Path(folder) / "vrfp.txt")
    time, vrfp = data[:, 0], data[:, 1]
    after = time > 106e-9
    deviation = vrfp[after] - vrfp[-1]
    signs = numpy.sign(deviation[numpy.abs(deviation) > 1e-4])
    return {"vrfp": vrfp[-1], "crossings": int(numpy.sum(signs[1:] != signs[:-1])),
            "undershoot_mv": -1e3 * min(deviation.min(), 0.0)}


def run(corner, loads, cells, out):
    header, vdd = corner_header(corner)
    buffers = "\n".join(f"xbuf{k} vdd a_n x{k} xn{k} vrfp vrfn vdd 0 mcml_buf_1" for k in range(loads))
    folder = Path(out) / f"{corner}_{loads}"
    ngspice(DECK.format(header=header, cells=cells, vdd=vdd, vlow=round(vdd - 0.3, 6), buffers=buffers), folder)
    return ringing(folder)


def main(out):
    cells = Path(out).resolve() / "cells"
    schematics.write(cells)
    jobs = [(corner, loads) for corner in CORNERS for loads in (1, 30)]
    with ThreadPoolExecutor(2) as pool:
        results = pool.map(lambda job: run(*job, cells, out), jobs)
        for (corner, loads), result in zip(jobs, results):
            print(corner, f"{loads:2d} loads", " ".join(f"{k}={v:.4g}" for k, v in result.items()))


if __name__ == "__main__":
    main(sys.argv[1])

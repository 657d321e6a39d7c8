import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run import CORNERS, SpiceError, bench

ROOT = Path(__file__).resolve().parents[2]


def main(out, cells, params):
    files = [Path(cells) / "mcml_sleepbias.spice", Path(cells) / "mcml_buf_1.spice"]
    with ThreadPoolExecutor(2) as pool:
        jobs = {c: pool.submit(bench, ROOT / "benches" / "sleepbias.sp", files, c, Path(out) / c, params)
                for c in CORNERS}
    for corner, job in jobs.items():
        print(corner, " ".join(f"{k}={v:.4g}" for k, v in job.result().items()))


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2], dict(arg.split("=") for arg in sys.argv[3:]))
    except SpiceError as error:
        sys.exit(f"bias_corners: {error}")

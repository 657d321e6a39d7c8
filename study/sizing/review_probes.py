import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from mcml import schematics, template  # noqa: E402
from run import SpiceError, bench  # noqa: E402

BIAS_BENCH = ROOT / "benches" / "sleepbias.sp"
LEVELS_BENCH = ROOT / "benches" / "buf_levels.sp"

# Levels at the last instant of the sleep, beside the bench's own means over its second half. The drop is
# taken from a vector, because a measure keeps only the seven digits that it prints.
END_OF_SLEEP = ["meas tran vrfp_end_v find v(VRFP) at=$&twake",
                "let out_drop_mv = 1000 * abs(vsupply - v(X1_N))",
                "meas tran out_end_drop_mv find out_drop_mv at=$&twake"]


def need(found, names, folder):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{folder} printed no {', '.join(missing)}, see its run.log")
    return [found[name] for name in names]


def run_all(jobs):
    with ThreadPoolExecutor(2) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


# VRFP PULL-DOWN REMOVED
def without_pulldown(cells, folder):
    text, count = re.subn(r"^XMVRFPOFF .*\n", "", (cells / "mcml_sleepbias.spice").read_text(), flags=re.M)
    if count != 1:
        raise SpiceError(f"{cells / 'mcml_sleepbias.spice'} has no VRFP pull-down XMVRFPOFF")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mcml_sleepbias.spice").write_text(text)
    return folder / "mcml_sleepbias.spice"


def pulldown(out):
    cells = out / "cells"
    schematics.write(cells)
    circuits = {"committed": cells / "mcml_sleepbias.spice", "no pull-down": without_pulldown(cells, out / "open")}
    names = ["vrfp_sleep_v", "vrfp_end_v", "out_sleep_drop_mv", "out_end_drop_mv"]
    jobs, keys = [], []
    for circuit, bias in circuits.items():
        for corner in ("tt", "ss"):
            folder = out / f"{circuit.replace(' ', '_')}_{corner}"
            keys.append((circuit, corner, folder))
            jobs.append(partial(bench, BIAS_BENCH, [bias, cells / "mcml_buf_1.spice"], corner, folder,
                                control=END_OF_SLEEP))
    rows = []
    for (circuit, corner, folder), found in zip(keys, run_all(jobs)):
        vrfp_mean, vrfp_end, out_mean, out_end = need(found, names, folder)
        rows.append([circuit, corner, f"{vrfp_mean:.3g}", f"{vrfp_end:.3g}", f"{out_mean:.3g}", f"{out_end:.3g}"])
    return table(["Bias cell", "Corner", "VRFP, sleep mean (V)", "VRFP, end of sleep (V)",
                  "Output drop, sleep mean (mV)", "Output drop, end of sleep (mV)"], rows)


# OLD DRIVE-2 SIZING
def old_drive2_template(folder):
    """tech/slice.toml with loads and tail scaled by width, one 1.0 um load finger and 2 um tail fingers at x2."""
    text = template.DEFAULT.read_text()
    for role in ("tail", "load"):
        text, count = re.subn(rf"(\[devices\.{role}\][^\[]*?)^scale = \"fingers\"[^\n]*\n", r"\1", text, flags=re.M)
        if count != 1:
            raise SpiceError(f"{template.DEFAULT} has no finger scaling in [devices.{role}]")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "slice.toml").write_text(text)
    return folder / "slice.toml"


def drive2(out):
    cells = out / "cells"
    schematics.write(cells)
    schematics.write(out / "old", ["mcml_buf_2"], old_drive2_template(out / "old"))
    old = out / "old" / "mcml_buf_2.spice"
    sizings = {"committed (fingers)": cells / "mcml_buf_2.spice", "old (width)": old}
    jobs, keys = [], []
    for sizing, buf2 in sizings.items():
        for corner in ("tt", "ss", "ff"):
            folder = out / f"{sizing.split()[0]}_{corner}"
            files = [cells / "mcml_sleepbias.spice", cells / "mcml_buf_1.spice", buf2]
            keys.append((sizing, corner, folder))
            jobs.append(partial(bench, LEVELS_BENCH, files, corner, folder))
    rows = []
    for (sizing, corner, folder), found in zip(keys, run_all(jobs)):
        swing2, swing1, tail2 = need(found, ["swing_x2_v", "swing_x1_v", "itail_x2_ua"], folder)
        rows.append([sizing, corner, f"{swing2:.3f}", f"{swing1:.3f}", f"{tail2:.1f}"])
    return table(["mcml_buf_2 sizing", "Corner", "x2 swing (V)", "x1 swing (V)", "x2 tail (uA)"], rows)


# WAKE-UP AGAINST STEP LIMIT AND SLEEP LENGTH
def wake(out):
    cells = out / "cells"
    schematics.write(cells)
    files = [cells / "mcml_sleepbias.spice", cells / "mcml_buf_1.spice"]
    cases = [("200u", "10n"), ("200u", "1n"), ("20u", "1n")]
    jobs, keys = [], []
    for tlong, tmax in cases:
        folder = out / f"sleep{tlong}_step{tmax}"
        keys.append((tlong, tmax, folder))
        jobs.append(partial(bench, BIAS_BENCH, files, "tt", folder, {"tlong": tlong, "tmax": tmax}))
    rows = []
    for (tlong, tmax, folder), found in zip(keys, run_all(jobs)):
        vrfn, vrfp = need(found, ["wake_ns", "vrfp_wake_ns"], folder)
        rows.append([tlong.replace("u", " us"), tmax.replace("n", " ns"), f"{vrfn:.1f}", f"{vrfp:.1f}"])
    return table(["Sleep", "Step limit", "VRFN wake (ns)", "VRFP wake (ns)"], rows)


PROBES = {"pulldown": pulldown, "drive2": drive2, "wake": wake}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("probe", choices=PROBES)
    parser.add_argument("out")
    args = parser.parse_args()
    print(PROBES[args.probe](Path(args.out).resolve()))


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        sys.exit(f"review_probes: {error}")

import argparse
import csv
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from mcml import spice, template  # noqa: E402

CONFIG = "signoff/mcml.toml"
CORNER = "slow_1p08V_125C"
SAMPLES = 12
RUNS = ROOT / "build" / "signoff" / "mcml.sim.dfr_reset" / "spec" / "dfr_reset"
FIGURES = ["mismatches", "wrong_sign", "hold_min_sharp_v", "hold_min_slow_v", "hold_min_v", "reset_rises"]
MARGIN_RUN = ROOT / "build" / "signoff" / "mcml" / "spec" / "dfr_margin" / CORNER / "run.log"
SWITCH_FLOOR = 0.01                     # V across the switch for its on-resistance, far below its drop in the cell


# MISMATCH
def mismatch(out):
    """The reset bench at slow on the extracted cell over the fixed mismatch seeds of signoff sim."""
    # signoff sim exits non-zero when a row is missed, which is a result here; a run that failed leaves
    # no post.log, and old folders are cleared first so that none is read twice.
    for number in range(1, SAMPLES + 1):
        shutil.rmtree(RUNS / f"{CORNER}_sample_{number}", ignore_errors=True)
    result = subprocess.run(["signoff", "sim", CONFIG, "dfr_reset", "--corner", CORNER, "--samples", str(SAMPLES)],
                            cwd=ROOT, capture_output=True, text=True)
    if " mismatch: " not in result.stdout:
        sys.exit(f"release: signoff sim gave no mismatch summary: {result.stderr.strip() or result.stdout.strip()}")
    rows = []
    for number in range(1, SAMPLES + 1):
        log = RUNS / f"{CORNER}_sample_{number}" / "post.log"
        if not log.is_file():
            sys.exit(f"release: {log} is missing")
        found = spice.parse_figures(log.read_text(), log)
        missing = [name for name in FIGURES if name not in found]
        if missing:
            sys.exit(f"release: {log} has no {', '.join(missing)}")
        rows.append({"sample": number, **{name: found[name] for name in FIGURES}})
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["sample"] + FIGURES)
        writer.writeheader()
        writer.writerows(rows)
    return rows


# FEED SWITCH BY HAND
def switch_deck(t, vdd, source, drain):
    """The feed switch alone, its gate at VDD, with a small drop across it."""
    device = t.device("reset_feed")
    return "\n".join([
        "* feed switch on-resistance", ".lib cornerMOSlv.lib mos_ss", ".temp 125",
        f"vg G 0 {vdd:g}", f"vs S 0 {source:g}", f"vd D 0 {drain:g}",
        f"xm D G S 0 {device.model} w={device.w:g}u l={device.l:g}u ng={device.ng} m=1",
        ".control", "set num_threads=1", "op", "let id = -i(vd)", 'echo "id_a = $&id"', ".endc", ".end"]) + "\n"


def by_hand(folder):
    """The tail's drain voltage from the feed switch's on-resistance, beside the margin bench's."""
    if not MARGIN_RUN.is_file():
        sys.exit(f"release: {MARGIN_RUN} is missing; run signoff run {CONFIG} first")
    found = spice.parse_figures(MARGIN_RUN.read_text(), MARGIN_RUN)
    t = template.load()
    vdd = t.data["operating"]["vdd_slow"]
    tail, common = found["c1d1_v_tm"], found["c1d1_v_cm"]
    current = spice.parse_figures(spice.run(switch_deck(t, vdd, tail, tail + SWITCH_FLOOR), folder))["id_a"]
    resistance = SWITCH_FLOOR / current
    ib = t.data["operating"]["ib"]
    return {"switch_ohm": resistance, "drop_hand_v": ib * resistance, "drop_bench_v": common - tail,
            "tail_vds_hand_v": common - ib * resistance, "tail_vds_bench_v": tail}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/reset/release.py")
    parser.add_argument("--out", type=Path, default=Path(__file__).with_name("release_mismatch.csv"))
    args = parser.parse_args(argv)
    figures = by_hand(ROOT / "build" / "study" / "reset" / "switch")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    rows = mismatch(args.out)
    for name in FIGURES:
        values = [row[name] for row in rows]
        print(f"{name}: least {min(values):.4g}, most {max(values):.4g}")


if __name__ == "__main__":
    main()

import argparse
import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from mcml import layouts, template  # noqa: E402
from mcml.layouts import gates, stage  # noqa: E402
from mcml.layouts.frame import new_layout  # noqa: E402
from mcml.layouts.place import LayoutError  # noqa: E402
from mcml.layouts.stage import Unit  # noqa: E402

# VARIANTS
# The pin-access rule asks every pin stub to cross two free Metal3 tracks (pins.min_access). The halved
# variants halve the width of every device of the gates, as the probe of design review finding 23 did,
# but the load: half of its 0.5 um finger takes no contact.
HALVED = ("pair", "pair_upper", "pair_lower", "tail")
VARIANTS = {
    "committed": (2, False),
    "one access": (1, False),
    "halved": (2, True),
    "halved, one access": (1, True),
}


# Latch arrangements with one unit standing on another, drawn at the halved sizes.
TAIL, CLOCK, CHAIN, LOADS = ("T",), ("CK", "CKN"), ("SD", "SDN", "HQN", "HQ"), ("LQN", "LQ")
STACKED = {
    "chain on clock pair": (Unit(TAIL), Unit(CLOCK, over=(TAIL,)), Unit(CHAIN, over=(CLOCK,)), Unit(LOADS)),
    "chain on tail": (Unit(TAIL), Unit(CHAIN, over=(TAIL,)), Unit(CLOCK), Unit(LOADS)),
    "clock pair on chain": (Unit(CHAIN), Unit(CLOCK, over=(CHAIN,)), Unit(TAIL), Unit(LOADS)),
    "tail on clock pair": (Unit(CLOCK), Unit(TAIL, over=(CLOCK,)), Unit(CHAIN), Unit(LOADS)),
}


def variant(t, access, halved):
    data = dict(t.data, pins=dict(t.data["pins"], min_access=access))
    devices = dict(t.devices)
    if halved:
        for role in HALVED:
            devices[role] = dataclasses.replace(devices[role], w=round(devices[role].w / 2, 6))
    return dataclasses.replace(t, data=data, devices=devices)


# CELLS
def draw(t, description):
    """Width in sites and the search line, or the refusal."""
    layout = new_layout(t)
    began = time.monotonic()
    try:
        cell = stage.draw(layout, t, description)
    except LayoutError as error:
        return None, str(error), time.monotonic() - began
    faults = layouts.faults(layout, cell, t)
    if faults:
        return None, "; ".join(faults), time.monotonic() - began
    return round(cell.dbbox().width() / t.site_width), dict(stage.SEARCHES[description.name]), time.monotonic() - began


def cells_table(base):
    rows = ["| Variant | Cell | Sites | Least placement | Unit positions | Pin rows | Pin set | Net order | Time (s) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for name, (access, halved) in VARIANTS.items():
        t = variant(base, access, halved)
        for description in (gates.buffer(1), gates.buffer(2), gates.latch()):
            sites, found, spent = draw(t, description)
            if sites is None:
                rows.append(f"| {name} | `{description.name}` | refused: {found} | | | | | | {spent:.1f} |")
                continue
            rows.append(f"| {name} | `{description.name}` | {sites} | {sites - found['WIDER']} | {found['POSITIONS']} | "
                        f"{found['PIN_ROW_CHOICES']} | {found['PIN_SETS']} | {found['ATTEMPTS']} | {spent:.1f} |")
    return rows


def stacked_table(base):
    rows = ["| Arrangement | Pin access | Sites | Least placement | Unit positions | Time (s) |", "|---|---|---|---|---|---|"]
    for name, units in STACKED.items():
        for access in (2, 1):
            t = variant(base, access, True)
            sites, found, spent = draw(t, dataclasses.replace(gates.latch(), units=units))
            if sites is None:
                rows.append(f"| {name} | {access} | refused: {found} | | | {spent:.1f} |")
            else:
                rows.append(f"| {name} | {access} | {sites} | {sites - found['WIDER']} | {found['POSITIONS']} | {spent:.1f} |")
    return rows


# ROUTED BLOCK
def block(base, access, folder):
    """Route the library test block with every cell drawn at this pin access; its verdict and figures."""
    t = variant(base, access, False)
    folder = folder.resolve()
    gds, lef, out = folder / "gds", folder / "lef", folder / "libtest"
    gds.mkdir(parents=True, exist_ok=True)
    for name, generator in layouts.generators(t).items():
        layout = new_layout(t)
        generator(layout, t)
        layout.write(str(gds / f"{name}.gds"))
    subprocess.run([sys.executable, "-m", "mcml.lef", str(gds), str(lef)], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    result = subprocess.run(["make", "-C", str(ROOT / "blocks" / "libtest"), f"LEF_DIR={lef}", f"GDS_DIR={gds}",
                             f"OUT_DIR={out}", "THREADS=1"], capture_output=True, text=True)
    if not (out / "flow.log").is_file():
        raise SystemExit(f"the block flow did not run: {(result.stdout + result.stderr).strip()}")
    log = (out / "flow.log").read_text()
    if result.returncode != 0:
        errors = [line.strip() for line in log.splitlines() if line.startswith("[ERROR")]
        return "failed: " + (errors[0] if errors else (result.stdout + result.stderr).strip().splitlines()[-1]), "", ""
    return ("routed clean",) + figures(log, out / "flow.log")


def figures(log, where):
    """The wire length and via count of the last detailed route in an OpenROAD log."""
    wire = re.findall(r"^Total wire length = (\d+(?:\.\d+)?) um\.?$", log, re.M)
    vias = re.findall(r"^Total number of vias = (\d+)\.?$", log, re.M)
    if not (wire and vias):
        raise SystemExit(f"{where} holds no wire length or via count")
    return wire[-1], vias[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="What the pin-access rule costs the stage cells in sites.")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--block", action="store_true", help="also route the library test block at each access")
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    base = template.load()
    args.outdir.mkdir(parents=True, exist_ok=True)
    print("\n".join(cells_table(base)))
    print()
    print("\n".join(stacked_table(base)))
    if args.block:
        print()
        print("| Pin access | Block | Wire length (um) | Vias |")
        print("|---|---|---|---|")
        for access in (2, 1):
            verdict, wire, vias = block(base, access, args.outdir / f"access_{access}")
            print(f"| {access} | {verdict} | {wire} | {vias} |")


if __name__ == "__main__":
    main()

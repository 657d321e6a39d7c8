import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mcml.spice import SpiceError, parse_figures  # noqa: E402

# Each latch's tail and upper pairs as (device, drain, gate, source), named as in benches/dfr_margin.sp
LATCHES = {
    "M": {"tail": ("TM", "TM", "VRFN", "0"),
          "sample": [("SM", "M_N", "D", "SM"), ("SMN", "M", "D_N", "SM")],
          "hold": [("HM", "M_N", "M", "HM"), ("HMN", "M", "M_N", "HM")]},
    "S": {"tail": ("TS", "TS", "VRFN", "0"),
          "sample": [("SS", "Q_N", "M", "SS"), ("SSN", "Q", "M_N", "SS")],
          "hold": [("HS", "Q_N", "Q", "HS"), ("HSN", "Q", "Q_N", "HS")]},
}
STATES = [(clock, data) for clock in (1, 0) for data in (1, 0)]


class BenchError(ValueError):
    pass


def printed(tag):
    """Every figure the deck prints for one state: the nodes of each latch and the VDSAT of each replica."""
    names = set()
    for latch, parts in LATCHES.items():
        devices = [parts["tail"]] + parts["sample"] + parts["hold"]
        names.add(f"{tag}_v_c{latch.lower()}")
        names.update(f"{tag}_vdss_{name.lower()}" for name, _, _, _ in devices)
        names.update(f"{tag}_v_{node.lower()}" for _, drain, gate, source in devices
                     for node in (drain, gate, source) if node not in ("VRFN", "0"))
    return names


def margins(found):
    """Least VDS - VDSAT of the tails and of the conducting upper devices over the states of CLK and D,
    and the feed switch's drop where the tail's margin is least."""
    # Every figure the deck prints is required, also those that the margins below do not use, because
    # a gap means that the run stopped early or the deck has changed.
    for clock, data in STATES:
        missing = sorted(printed(f"c{clock}d{data}") - set(found))
        if missing:
            raise BenchError(f"the run printed no {', '.join(missing)}")

    tail, upper, drop = None, None, None
    for clock, data in STATES:
        tag = f"c{clock}d{data}"

        def value(kind, name):
            return found[f"{tag}_{kind}_{name.lower()}"]

        for latch, parts in LATCHES.items():
            name, drain, _, _ = parts["tail"]
            margin = value("v", drain) - value("vdss", name)
            if tail is None or margin < tail:
                tail, drop = margin, value("v", f"C{latch}") - value("v", drain)

            # The master holds while CLK = 1 and the slave samples then; the conducting device of the
            # active pair is the one with the higher gate.
            active = parts["hold" if (clock == 1) == (latch == "M") else "sample"]
            name, drain, _, source = max(active, key=lambda device: value("v", device[2]))
            margin = value("v", drain) - value("v", source) - value("vdss", name)
            upper = margin if upper is None else min(upper, margin)
    return {"tail_margin_v": tail, "upper_margin_v": upper, "feed_drop_v": drop}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/dfr_margin.py")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    args = parser.parse_args(argv)
    if not args.folder:
        sys.exit("dfr_margin: no run folder (SIGNOFF_DIR is not set)")
    log = Path(args.folder) / "run.log"
    try:
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        found = margins(parse_figures(log.read_text(), log))
    except (SpiceError, BenchError) as error:
        sys.exit(f"dfr_margin: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

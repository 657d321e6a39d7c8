import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stage  # noqa: E402
from run import CORNERS, SpiceError  # noqa: E402
from stage import ROOT, WINDOW_HIGH, WINDOW_LOW  # noqa: E402

sys.path.insert(0, str(ROOT))
from mcml import spice, template as template_module  # noqa: E402

KIT_FLOP = "sg13g2_dfrbp_1"
KIT_PORTS = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]

# BENCH
SETTLE = 8                  # clock periods before the judged ones
PERIODS = 8                 # judged clock periods
SAMPLES = 100               # largest time step is the clock period over this
LOAD = 1e-15                # on every latch output
MIN_SWING = WINDOW_LOW - WINDOW_HIGH
KIT_SWING = 0.8             # of VDD
EDGE = 250e-12              # longest clock ramp, 0 to 100 %

# BISECTION
LOW_GHZ = 0.1
HIGH_GHZ = 8.0
STEPS = 7                   # (8 / 0.1) ** (1 / 2**7) = 1.035


# CLOCK
def transition(period):
    """Clock ramp: a quarter period, at most EDGE. Longer ramps keep both latches partly transparent for
    longer than the loop delay, and dividers with weak clock pairs then race through at low rates."""
    return min(period / 4, EDGE)


def clock_edges(period):
    """Rising crossings of CLK that bound the judged periods; CLK starts low for half a period."""
    first = period / 2 + transition(period) / 2
    return [first + k * period for k in range(SETTLE, SETTLE + PERIODS + 1)]


def pulse(low, high, period):
    ramp = transition(period)
    return f"pulse({low:.6g} {high:.6g} {period / 2:.6g} {ramp:.6g} {ramp:.6g} {period / 2 - ramp:.6g} {period:.6g})"


def control(period, vectors):
    stop = clock_edges(period)[-1] + period / 8
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran {period / SAMPLES:.6g} {stop:.6g} 0 {period / SAMPLES:.6g}",
            f"wrdata wave.txt {' '.join(f'v({name})' for name in vectors)}", ".endc", ".end"]


# MCML DIVIDER
def divider_deck(t, corner, period):
    """Two dlat cells as a divide-by-two on the awake bias cell, the slave starting with Q high."""
    head, vdd = stage.header(corner)
    high, low = vdd - WINDOW_HIGH, vdd - WINDOW_LOW
    swing = t.data["operating"]["swing"]
    lines = [f"* divide-by-two of two dlat at {corner}, clock period {period:.6g} s", head, stage.cells(t),
             f"vvdd VDD 0 {vdd}", stage.bias("rppd", t),
             f"vclk CLK 0 {pulse(low, high, period)}", f"vclkn CLK_N 0 {pulse(high, low, period)}",
             "xmaster S_N S CLK_N CLK M M_N VRFP VRFN VDD 0 dlat",
             "xslave M M_N CLK CLK_N S S_N VRFP VRFN VDD 0 dlat"]
    lines += [f"c{net.lower()} {net} 0 {LOAD:g}" for net in ("M", "M_N", "S", "S_N")]
    lines.append(f".ic v(S)={vdd} v(S_N)={vdd - swing:.4f} v(M)={vdd - swing:.4f} v(M_N)={vdd}")
    return "\n".join(lines + control(period, ["S", "S_N"])) + "\n"


# KIT FLIP-FLOP
def kit_cells():
    return spice.kit_root() / spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def kit_ports():
    """Port order of the kit's flip-flop, read from its netlist."""
    path = kit_cells()
    if not path.is_file():
        raise SpiceError(f"the kit is missing: no {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == KIT_FLOP:
            return words[2:]
    raise SpiceError(f"{path} has no subcircuit {KIT_FLOP}")


def kit_deck(corner, period):
    """The kit's flip-flop with Q_N on D as a divide-by-two.

    RESET_B is held low through the operating point and released before the first clock edge, because
    the slave loop has no defined state at DC."""
    path = kit_cells()
    ports = kit_ports()
    if ports != KIT_PORTS:
        raise SpiceError(f"{KIT_FLOP} in {path} has ports {' '.join(ports)}, not {' '.join(KIT_PORTS)}")
    head, vdd = stage.header(corner)
    release = transition(period) / 2
    lines = [f"* divide-by-two of {KIT_FLOP} at {corner}, clock period {period:.6g} s", head,
             f".include {path}", f"vvdd VDD 0 {vdd}",
             f"vclk CLK 0 {pulse(0, vdd, period)}",
             f"vrst RESET_B 0 pulse(0 {vdd} {release:.6g} {release:.6g} {release:.6g} 1 2)",
             f"xflop Q Q_N CLK Q_N RESET_B VDD 0 {KIT_FLOP}", f"cq Q 0 {LOAD:g}"]
    return "\n".join(lines + control(period, ["Q"])) + "\n"


# WAVEFORMS
def read_wave(path, names):
    """Time and one array per vector of a wrdata file."""
    vectors = [f"v({name})".lower() for name in names]
    columns = spice.read_wave(path, vectors)
    return numpy.array(columns["time"]), [numpy.array(columns[vector]) for vector in vectors]


def crossings(time, difference):
    """Times where the difference changes sign; a sample at exactly zero keeps the sign before it."""
    sign = numpy.sign(difference)
    for k in range(1, len(sign)):
        if sign[k] == 0:
            sign[k] = sign[k - 1]
    found = []
    for k in range(1, len(sign)):
        if sign[k] and sign[k - 1] and sign[k] != sign[k - 1]:
            share = difference[k - 1] / (difference[k - 1] - difference[k])
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return numpy.array(found)


def judge(time, outputs, edges, swing, level=None):
    """None when the outputs toggle exactly once between each pair of clock edges and each swings at least
    swing peak to peak over them, else the reason. A toggle is a sign change of the first output less the
    second, or less level when it is given."""
    time = numpy.asarray(time, dtype=float)
    outputs = [numpy.asarray(output, dtype=float) for output in outputs]
    if time[0] > edges[0] or time[-1] < edges[-1]:
        raise SpiceError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not {edges[0]:.4g} to "
                         f"{edges[-1]:.4g} s")

    toggles = crossings(time, outputs[0] - (outputs[1] if level is None else level))
    for k in range(len(edges) - 1):
        count = numpy.count_nonzero((toggles >= edges[k]) & (toggles < edges[k + 1]))
        if count != 1:
            return f"{count} toggles in clock period {k + 1}"

    inside = (time >= edges[0]) & (time <= edges[-1])
    for number, output in enumerate(outputs, 1):
        span = output[inside].max() - output[inside].min()
        if span < swing:
            return f"output {number} swings {span:.4f} V"
    return None


# ONE RATE
def divides(deck, folder, names, period, swing, level=None):
    folder = Path(folder)
    wave = folder / "wave.txt"
    wave.unlink(missing_ok=True)
    spice.run(deck, folder, timeout=300)
    time, outputs = read_wave(wave, names)
    reason = judge(time, outputs, clock_edges(period), swing, level)
    (folder / "judge.txt").write_text(f"{reason or 'pass'}\n")
    return reason is None


def mcml_passes(t, corner, folder):
    def passes(ghz):
        period = 1e-9 / ghz
        return divides(divider_deck(t, corner, period), Path(folder) / f"{ghz:.4f}GHz", ["S", "S_N"], period,
                       MIN_SWING)
    return passes


def kit_passes(corner, folder):
    vdd = CORNERS[corner][1]

    def passes(ghz):
        period = 1e-9 / ghz
        return divides(kit_deck(corner, period), Path(folder) / f"{ghz:.4f}GHz", ["Q"], period,
                       KIT_SWING * vdd, vdd / 2)
    return passes


# HIGHEST RATE
class OutOfRange(SpiceError):
    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def bisect(passes, low=LOW_GHZ, high=HIGH_GHZ, steps=STEPS):
    """The highest passing rate found by a geometric bisection, which assumes that a divider passing at
    one rate passes at every lower one. Low must pass and high must fail."""
    if not passes(low):
        raise OutOfRange(f"undecided: no division at the lower bound, {low:g} GHz", low)
    if passes(high):
        raise OutOfRange(f"undecided: division at the upper bound, {high:g} GHz", high)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def named(passes, folder):
    try:
        return bisect(passes)
    except OutOfRange as error:
        raise OutOfRange(f"{folder}: {error}", error.bound) from None


def toggle_rate(t, corner, folder):
    """Highest clock rate in GHz at which two dlat of template t divide by two at corner."""
    return named(mcml_passes(t, corner, folder), folder)


def kit_toggle_rate(corner, folder):
    """Highest clock rate in GHz at which the kit's sg13g2_dfrbp_1 divides by two at corner."""
    return named(kit_passes(corner, folder), folder)


# TABLE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Toggle rates of dlat divide-by-two benches and the kit's flip-flop")
    parser.add_argument("out", type=Path, help="folder for the runs")
    parser.add_argument("sizes", nargs="*", type=float, help="pair_upper and pair_lower widths in um, in pairs")
    args = parser.parse_args(argv)
    if len(args.sizes) % 2:
        parser.error("widths come in pairs: upper lower")

    # Checked once here, because each bisection would otherwise report a missing kit on its own line.
    spice.kit_root()

    base = template_module.load()
    candidates = [(base.devices["pair_upper"].w, base.devices["pair_lower"].w), (4.0, 2.0)]
    if args.sizes:
        candidates = list(zip(args.sizes[::2], args.sizes[1::2]))
    corners = ("tt", "ss")

    jobs = {}
    for upper, lower in candidates:
        try:
            t = stage.trial({"pair_upper": upper, "pair_lower": lower})
        except SpiceError as error:
            parser.error(str(error))
        for corner in corners:
            folder = args.out / f"dlat_{upper:g}_{lower:g}" / corner
            jobs[(upper, lower, corner)] = (toggle_rate, (t, corner, folder))
    for corner in corners:
        jobs[("kit", corner)] = (kit_toggle_rate, (corner, args.out / "kit" / corner))

    def timed(job):
        function, arguments = job
        start = time.monotonic()
        try:
            return function(*arguments), time.monotonic() - start
        except SpiceError as error:
            return error, time.monotonic() - start

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(timed, jobs.values())))

    def cell(key):
        value, _ = results[key]
        if isinstance(value, OutOfRange):
            return f"< {value.bound:g}" if value.bound == LOW_GHZ else f"> {value.bound:g}"
        return f"{value:.2f}" if isinstance(value, float) else "error"

    l_upper = base.devices["pair_upper"].l
    l_lower = base.devices["pair_lower"].l
    print("| Latch | pair_upper W / L (µm) | pair_lower W / L (µm) | tt (GHz) | ss (GHz) |")
    print("|---|---|---|---|---|")
    for upper, lower in candidates:
        print(f"| `dlat` | {upper:g} / {l_upper:g} | {lower:g} / {l_lower:g} | {cell((upper, lower, 'tt'))} "
              f"| {cell((upper, lower, 'ss'))} |")
    print(f"| `{KIT_FLOP}` | | | {cell(('kit', 'tt'))} | {cell(('kit', 'ss'))} |")

    seconds = [spent for _, spent in results.values()]
    print(f"{len(results)} bisections, {min(seconds):.0f} to {max(seconds):.0f} s each", file=sys.stderr)
    for value, _ in results.values():
        if isinstance(value, SpiceError):
            print(value, file=sys.stderr)
    return 1 if any(isinstance(value, SpiceError) and not isinstance(value, OutOfRange)
                    for value, _ in results.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SpiceError as error:
        sys.exit(f"divider: {error}")

import argparse
import csv
import dataclasses
import importlib
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stage  # noqa: E402
from mcml import schematics, spice, template as template_module  # noqa: E402
from run import CORNERS, SpiceError, parse_figures  # noqa: E402

# CANDIDATES
UPPER_WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
LOWER_WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0)
BUFFER_WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0)
LENGTH = 0.13
FINGERS = 1

# BARS
VOH_BAR = stage.WINDOW_HIGH             # high output at most this far below VDD
VOL_BAR = stage.WINDOW_LOW              # low output at least this far below VDD
MARGIN_BAR = 0.050                      # VDS - VDSAT of the conducting upper device and the tail
DECIDING_REFERENCE = "rppd"

SPICE_RUNS = 2                          # ngspice runs at once
SPICE_TIMEOUT = 900
DIVIDER_CORNERS = ("tt", "ss")
BUFFER_STATES = {"11": "1", "00": "0"}  # the buffers sit on the A inputs


@dataclasses.dataclass(frozen=True)
class Bar:
    name: str
    kind: str                           # window or margin
    corners: tuple
    references: tuple
    decides: bool


BARS = (
    Bar("window", "window", ("tt", "ss"), (DECIDING_REFERENCE,), True),
    Bar("margin", "margin", ("ss",), (DECIDING_REFERENCE,), True),
    Bar("window, current", "window", ("tt", "ss"), ("current",), False),
    Bar("margin, current", "margin", ("ss",), ("current",), False),
    Bar("window ff", "window", ("ff",), stage.REFERENCES, False),
    Bar("margin ff", "margin", ("ff",), stage.REFERENCES, False),
)
QUANTITIES = ("voh", "vol", "swing", "share", "upper_margin", "tail_margin")


@dataclasses.dataclass(frozen=True)
class Candidate:
    cell: str                           # and2 or buf
    upper: float                        # pair_upper of the AND, pair of the buffer
    lower: float = 0.0

    @property
    def name(self):
        if self.cell == "and2":
            return f"and2_u{round(self.upper * 10):02d}_l{round(self.lower * 10):02d}"
        return f"buf_p{round(self.upper * 100):03d}"

    @property
    def key(self):
        return (round(self.upper + self.lower, 6), self.upper)

    @property
    def sizes(self):
        if self.cell == "and2":
            return {"pair_upper": self.upper, "pair_lower": self.lower}
        return {"pair": self.upper}

    @property
    def states(self):
        return ("11", "10", "01", "00") if self.cell == "and2" else ("1", "0")

    @property
    def label(self):
        return f"{self.upper:g}/{self.lower:g}" if self.cell == "and2" else f"{self.upper:g}"


def candidates():
    ands = [Candidate("and2", upper, lower) for upper in UPPER_WIDTHS for lower in LOWER_WIDTHS]
    return ands, [Candidate("buf", width) for width in BUFFER_WIDTHS]


def conditions():
    return [(corner, res, ref) for corner in CORNERS for res in stage.RESISTOR_CORNERS for ref in stage.REFERENCES]


def condition_name(condition):
    return "/".join(condition)


def figure_name(candidate, state, quantity):
    return f"{candidate.name}_s{state}_{quantity}"


# DEVICES THAT CONDUCT IN EACH STATE
def roles(candidate, state):
    """Window output nodes (high, low), the steering device under test, the upper device to judge (or None)."""
    if candidate.cell == "and2":
        a, b = state[0] == "1", state[1] == "1"
        high, low = ("y", "y_n") if a and b else ("y_n", "y")
        return high, low, "xmlb" if b else "xmlbn", ("xmua" if a else "xmuan") if b else None
    a = state == "1"
    high, low = ("x", "x_n") if a else ("x_n", "x")
    on = "xmpa" if a else "xmpan"
    return high, low, on, on


# DECK
def candidate_template(candidate, base):
    t = stage.trial({role: (width, LENGTH) for role, width in candidate.sizes.items()}, base)
    devices = dict(t.devices)
    for role in candidate.sizes:
        devices[role] = dataclasses.replace(devices[role], ng=FINGERS)
    return dataclasses.replace(t, devices=devices)


def candidate_subckt(candidate, base):
    t = candidate_template(candidate, base)
    if candidate.cell == "and2":
        ports, build = stage.STAGES["and2"]
    else:
        ports, build = schematics.PORTS["mcml_buf_1"], schematics.buffer
    return stage.subckt(candidate.name, ports, build, t)


def node(copy, candidate, pin):
    return f"{copy}_{candidate.name}_{pin}"


def instances(candidate):
    """A window copy on ideal inputs and a copy driven by real x1 buffers."""
    lines = []
    for copy, a, b in (("w", "A A_N", "B B_N"), ("r", "RA RA_N", "RB RB_N")):
        outputs = [node(copy, candidate, pin) for pin in (("y", "y_n") if candidate.cell == "and2" else ("x", "x_n"))]
        inputs = f"{a} {b}" if candidate.cell == "and2" else a
        lines.append(f"x{copy}_{candidate.name} {inputs} {' '.join(outputs)} VRFP VRFN VDD 0 {candidate.name}")
    return lines


def sources(state, vdd, swing):
    """Window inputs at the window's worst levels, driver inputs at VDD and VDD - swing."""
    a, b = state[0], state[-1]
    window = {"1": (vdd - VOH_BAR, vdd - VOL_BAR), "0": (vdd - VOL_BAR, vdd - VOH_BAR)}
    drive = {"1": (vdd, vdd - swing), "0": (vdd - swing, vdd)}
    return {"va": window[a][0], "va_n": window[a][1], "vb": window[b][0], "vb_n": window[b][1],
            "vda": drive[a][0], "vda_n": drive[a][1], "vdb": drive[b][0], "vdb_n": drive[b][1]}


def measures(candidate, state, vdd):
    high, low, steer, upper = roles(candidate, state)
    window, real = f"xw_{candidate.name}", f"xr_{candidate.name}"
    device = "nsg13_lv_nmos"
    values = {
        "voh": f"{vdd:g} - v({node('w', candidate, high)})",
        "vol": f"{vdd:g} - v({node('w', candidate, low)})",
        "share": f"@n.{window}.{steer}.{device}[ids] / @n.{window}.xmt.{device}[ids]",
        "tail_margin": f"@n.{real}.xmt.{device}[vds] - @n.{real}.xmt.{device}[vdss]",
    }
    if upper:
        values["upper_margin"] = f"@n.{real}.{upper}.{device}[vds] - @n.{real}.{upper}.{device}[vdss]"
    lines = []
    for quantity, expression in values.items():
        name = figure_name(candidate, state, quantity)
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return lines


def expected(pool):
    names = []
    for candidate in pool:
        for state in candidate.states:
            quantities = ["voh", "vol", "share", "tail_margin"]
            if roles(candidate, state)[3]:
                quantities.append("upper_margin")
            names += [figure_name(candidate, state, quantity) for quantity in quantities]
    return names


def deck(condition, pool, base):
    corner, res, ref = condition
    head, vdd = stage.header(corner, res)
    swing = base.data["operating"]["swing"]
    first = sources("11", vdd, swing)
    lines = [f"* pair-width sweep at {corner}, res_{res}, {ref} reference", head,
             schematics.netlist("mcml_sleepbias", base), schematics.netlist("mcml_buf_1", base)]
    lines += [candidate_subckt(candidate, base) for candidate in pool]
    lines += [f"vvdd VDD 0 {vdd:g}", stage.bias(ref, base)]
    lines += [f"{name} {name[1:].upper()} 0 {value:g}" for name, value in first.items()]
    lines += ["xda DA DA_N RA RA_N VRFP VRFN VDD 0 mcml_buf_1", "xdb DB DB_N RB RB_N VRFP VRFN VDD 0 mcml_buf_1"]
    for candidate in pool:
        lines += instances(candidate)
    lines += [".control", "set num_threads=1"]
    for state in ("11", "10", "01", "00"):
        lines += [f"alter {name} dc={value:g}" for name, value in sources(state, vdd, swing).items()]
        lines.append("op")
        for candidate in pool:
            if candidate.cell == "and2":
                lines += measures(candidate, state, vdd)
            elif state in BUFFER_STATES:
                lines += measures(candidate, BUFFER_STATES[state], vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES
def read_output(text, source, pool):
    """Figures of one run; a garbled line or a figure that the run did not print fails."""
    found = parse_figures(text, source)
    missing = [name for name in expected(pool) if name not in found]
    if missing:
        raise SpiceError(f"{source}: no figure {missing[0]} ({len(missing)} missing)")
    return found


def summarize(raw, pool):
    """Worst figure over the input states of each candidate; a missing figure gives None."""
    summary = {}
    for candidate in pool:
        per_state = {}
        for state in candidate.states:
            values = {quantity: raw.get(figure_name(candidate, state, quantity)) for quantity in QUANTITIES}
            if values["voh"] is not None and values["vol"] is not None:
                values["swing"] = values["vol"] - values["voh"]
            per_state[state] = values
        judged = [state for state in candidate.states if roles(candidate, state)[3]]

        def worst(quantity, pick, states=candidate.states):
            values = [per_state[state][quantity] for state in states]
            if any(value is None or not math.isfinite(value) for value in values):
                return None
            return pick(values)

        summary[candidate.name] = {"voh": worst("voh", max), "vol": worst("vol", min),
                                   "swing": worst("swing", min), "share": worst("share", min),
                                   "upper_margin": worst("upper_margin", min, judged),
                                   "tail_margin": worst("tail_margin", min)}
    return summary


# JUDGEMENT
@dataclasses.dataclass(frozen=True)
class Miss:
    condition: tuple
    label: str = None                   # None: the condition was not run
    value: float = None                 # None: no figure
    past: float = math.inf              # distance past the bar, in V; up to the tolerance inside it

    def __str__(self):
        where = condition_name(self.condition)
        if self.label is None:
            return f"{where} not run"
        if self.value is None:
            return f"{where} no {self.label}"
        text = f"{where} {self.label} {1e3 * self.value:.1f} mV"
        return text + " (within the solver's tolerance)" if self.past <= 0 else text


CHECKS = {
    "window": (("voh", "VOH", lambda value: value - VOH_BAR), ("vol", "VOL", lambda value: VOL_BAR - value)),
    "margin": (("upper_margin", "upper margin", lambda value: MARGIN_BAR - value),
               ("tail_margin", "tail margin", lambda value: MARGIN_BAR - value)),
}


def misses(table, candidate, bar):
    """Every way in which a candidate misses a bar; a missing run or figure is a miss."""
    found = []
    for corner in bar.corners:
        for res in stage.RESISTOR_CORNERS:
            for ref in bar.references:
                condition = (corner, res, ref)
                figures = table.get(condition, {}).get(candidate.name)
                if figures is None:
                    found.append(Miss(condition))
                    continue
                tolerance = stage.tolerance(corner)
                for quantity, label, past in CHECKS[bar.kind]:
                    value = figures.get(quantity)
                    if value is None or not math.isfinite(value):
                        found.append(Miss(condition, label))
                    elif past(value) > -tolerance:
                        found.append(Miss(condition, label, value, past(value)))
    return found


def judge(table, pool):
    return {candidate: {bar.name: misses(table, candidate, bar) for bar in BARS} for candidate in pool}


def passes(verdict):
    return all(not verdict[bar.name] for bar in BARS if bar.decides)


def choose(verdicts):
    """The narrowest candidate that meets every deciding bar, or None."""
    return min((candidate for candidate, verdict in verdicts.items() if passes(verdict)),
               key=lambda candidate: candidate.key, default=None)


def deciding_rows(verdicts, chosen):
    """The chosen candidate and the ones just narrower: the same total width with a narrower upper pair,
    and every candidate of the next smaller total."""
    if chosen is None:
        return []
    total = chosen.key[0]
    narrower = [candidate for candidate in verdicts if candidate.key < chosen.key]
    next_total = max((candidate.key[0] for candidate in narrower if candidate.key[0] < total), default=None)
    rows = [candidate for candidate in narrower if candidate.key[0] in (next_total, total)]
    return sorted(rows, key=lambda candidate: candidate.key) + [chosen]


# TABLES
def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def millivolts(value):
    return "—" if value is None else f"{1e3 * value:.1f}"


def percent(value):
    return "—" if value is None else f"{100 * value:.1f} %"


def rate_text(rate):
    if rate is None:
        return "—"
    if isinstance(rate, str):
        return "failed" if rate.startswith("failed") else rate
    return f"{rate:.2f}"


def extreme(table, candidate, quantity, pick, corners, references=(DECIDING_REFERENCE,)):
    values = [table.get((corner, res, ref), {}).get(candidate.name, {}).get(quantity)
              for corner in corners for res in stage.RESISTOR_CORNERS for ref in references]
    if any(value is None for value in values):
        return None
    return pick(values)


def candidate_table(table, verdicts, first, rates=None):
    """One row a candidate: worst figures over the deciding conditions, then every bar."""
    pair = {"and2": "Upper", "buf": "Pair"}
    margin = " / ".join(pair[cell] for cell in dict.fromkeys(candidate.cell for candidate in verdicts)).capitalize()
    header = [first, "VOH, worst (mV)", "VOL, least (mV)", "Steered share, least", f"{margin} margin, ss (mV)",
              "Tail margin, ss (mV)"]
    header += [bar.name.capitalize() for bar in BARS]
    if rates is not None:
        header += [f"Toggle rate, {corner} (GHz)" for corner in DIVIDER_CORNERS]
    rows = []
    for candidate, verdict in sorted(verdicts.items(), key=lambda item: item[0].key):
        row = [candidate.label if first.startswith("W") else f"`{candidate.name}`",
               millivolts(extreme(table, candidate, "voh", max, ("tt", "ss"))),
               millivolts(extreme(table, candidate, "vol", min, ("tt", "ss"))),
               percent(extreme(table, candidate, "share", min, ("tt", "ss"))),
               millivolts(extreme(table, candidate, "upper_margin", min, ("ss",))),
               millivolts(extreme(table, candidate, "tail_margin", min, ("ss",)))]
        row += ["miss" if verdict[bar.name] else "pass" for bar in BARS]
        if rates is not None:
            row += [rate_text(rates.get((candidate.name, corner))) for corner in DIVIDER_CORNERS]
        rows.append(row)
    return markdown(header, rows)


def worst_misses(found):
    """The miss furthest past the bar for each figure, with the count of all misses."""
    worst = {}
    for miss in found:
        if miss.label not in worst or miss.past > worst[miss.label].past:
            worst[miss.label] = miss
    return ", ".join(str(miss) for miss in worst.values()) + f" ({len(found)} in all)"


def deciding_table(verdicts, chosen):
    rows = []
    for candidate in deciding_rows(verdicts, chosen):
        missed = [bar for bar in BARS if bar.decides and verdicts[candidate][bar.name]]
        detail = "; ".join(f"{bar.name}: {worst_misses(verdicts[candidate][bar.name])}" for bar in missed)
        rows.append([candidate.label, f"{candidate.key[0]:g}", "chosen" if candidate == chosen else "narrower",
                     ", ".join(bar.name for bar in missed) or "none", detail or "—"])
    return markdown(["W (µm)", "Total W (µm)", "Row", "Bars missed", "Worst miss of each figure"], rows)


def condition_table(table, candidate):
    rows = []
    for condition in conditions():
        figures = table.get(condition, {}).get(candidate.name, {})
        rows.append([*condition] + [millivolts(figures.get(quantity)) for quantity in ("voh", "vol", "swing")]
                    + [percent(figures.get("share"))]
                    + [millivolts(figures.get(quantity)) for quantity in ("upper_margin", "tail_margin")])
    return markdown(["Corner", "Resistor", "Reference", "VOH (mV)", "VOL (mV)", "Swing (mV)", "Steered share",
                     "Upper margin (mV)", "Tail margin (mV)"], rows)


def spread_name(candidate):
    if candidate.cell == "and2":
        return f"two-level AND, pairs {candidate.label} um"
    return f"mcml_buf_1, pair {candidate.label} um"


def write_spread(path, table, cells):
    """Swing at ss over the resistor corners for both references, for the bias cell's datasheet."""
    with open(path, "w", newline="") as stream:
        stream.write("# written by python3 study/sizing/pair_sweep.py OUT\n")
        writer = csv.writer(stream)
        writer.writerow(["cell", "corner", "reference", "resistor", "swing_v"])
        for candidate in cells:
            for ref in stage.REFERENCES:
                for res in stage.RESISTOR_CORNERS:
                    swing = table.get(("ss", res, ref), {}).get(candidate.name, {}).get("swing")
                    if swing is None:
                        raise SpiceError(f"no swing of {candidate.name} at ss, {res}, {ref}")
                    writer.writerow([spread_name(candidate), "ss", ref, res, f"{swing:.4f}"])


def spread_table(table, cells):
    rows = []
    for candidate in cells:
        for ref in stage.REFERENCES:
            swings = [table.get(("ss", res, ref), {}).get(candidate.name, {}).get("swing")
                      for res in ("bcs", "typ", "wcs")]
            rows.append([f"`{candidate.name}`", ref] + [millivolts(swing) for swing in swings])
    return markdown(["Cell", "Reference", "bcs (mV)", "typ (mV)", "wcs (mV)"], rows)


# RUNS
def run_condition(condition, pool, base, out):
    folder = out / "runs" / "_".join(condition)
    text = spice.run(deck(condition, pool, base), folder, timeout=SPICE_TIMEOUT)
    return read_output(text, folder / "run.log", pool)


def run_all(pool, base, out):
    with ThreadPoolExecutor(SPICE_RUNS) as workers:
        futures = {condition: workers.submit(run_condition, condition, pool, base, out) for condition in conditions()}
        return {condition: future.result() for condition, future in futures.items()}


def chosen_template(chosen, base):
    for candidate in chosen:
        base = candidate_template(candidate, base)
    return base


def write_csv(out, raw, table):
    with open(out / "figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "resistor", "reference", "figure", "value"])
        for condition, figures in raw.items():
            for name, value in sorted(figures.items()):
                writer.writerow([*condition, name, f"{value:.6g}"])
    with open(out / "worst.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "resistor", "reference", "candidate", *QUANTITIES])
        for condition, summary in table.items():
            for name, figures in summary.items():
                values = ["" if figures[quantity] is None else f"{figures[quantity]:.6g}" for quantity in QUANTITIES]
                writer.writerow([*condition, name, *values])


def toggle_rates(ands, base, out):
    """Toggle rates of every AND candidate and of the kit's flip-flop; a run that fails keeps its message."""
    try:
        divider = importlib.import_module("divider")
    except ModuleNotFoundError:
        raise SpiceError("study/sizing/divider.py is missing, so --divider cannot run") from None

    def one(call, *args):
        try:
            return call(*args)
        except SpiceError as error:
            bound = getattr(error, "bound", None)
            if bound is None:
                return f"failed: {error}"
            return f"< {bound:g}" if bound == getattr(divider, "LOW_GHZ", None) else f"> {bound:g}"

    with ThreadPoolExecutor(SPICE_RUNS) as workers:
        rates = {(candidate.name, corner): workers.submit(one, divider.toggle_rate, candidate_template(candidate, base),
                                                          corner, out / "divider" / corner / candidate.name)
                 for candidate in ands for corner in DIVIDER_CORNERS}
        kit = {corner: workers.submit(one, divider.kit_toggle_rate, corner, out / "divider" / corner / "sg13g2_dfrbp_1")
               for corner in DIVIDER_CORNERS}
        return ({key: future.result() for key, future in rates.items()},
                {corner: future.result() for corner, future in kit.items()})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--divider", action="store_true", help="toggle rates of the AND candidates at tt and ss")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    base = template_module.load()
    ands, buffers = candidates()
    pool = ands + buffers

    # SWEEP
    start = time.monotonic()
    raw = run_all(pool, base, out)
    sweep_seconds = time.monotonic() - start
    table = {condition: summarize(figures, pool) for condition, figures in raw.items()}
    write_csv(out, raw, table)
    and_verdicts, buffer_verdicts = judge(table, ands), judge(table, buffers)
    chosen_and, chosen_buffer = choose(and_verdicts), choose(buffer_verdicts)
    chosen = [candidate for candidate in (chosen_and, chosen_buffer) if candidate]

    # CHOSEN SIZES IN THE BIAS CELL AND THE DRIVERS
    confirm_verdicts = {}
    if chosen:
        start = time.monotonic()
        confirm_raw = run_all(chosen, chosen_template(chosen, base), out / "confirm")
        confirm_seconds = time.monotonic() - start
        confirm_table = {condition: summarize(figures, chosen) for condition, figures in confirm_raw.items()}
        write_csv(out / "confirm", confirm_raw, confirm_table)
        confirm_verdicts = judge(confirm_table, chosen)

    rates, kit = None, None
    if args.divider:
        start = time.monotonic()
        rates, kit = toggle_rates(ands, base, out)
        divider_seconds = time.monotonic() - start

    # REPORT
    parts = [f"Sweep: {len(raw)} runs of {len(pool)} candidates in {sweep_seconds:.0f} s.", "",
             "Two-level stage `and2`:", "", candidate_table(table, and_verdicts, "W upper / lower (µm)", rates), ""]
    parts += [f"- {name} at {corner}: {rate}" for (name, corner), rate in (rates or {}).items()
              if str(rate).startswith("failed")]
    if kit:
        parts += ["`sg13g2_dfrbp_1`: " + ", ".join(f"{corner} {rate_text(rate)} GHz" for corner, rate in kit.items())
                  + f". Toggle rates took {divider_seconds:.0f} s.", ""]
    parts += ["Buffer `mcml_buf_1`, role `pair`:", "", candidate_table(table, buffer_verdicts, "W pair (µm)"), ""]
    for label, verdicts, pick in (("and2", and_verdicts, chosen_and), ("buffer", buffer_verdicts, chosen_buffer)):
        if pick is None:
            parts += [f"No {label} candidate meets every bar.", ""]
            continue
        parts += [f"Chosen {label}: {pick.label} µm.", "", deciding_table(verdicts, pick), "",
                  condition_table(table, pick), ""]
    if chosen:
        committed = [candidate for candidate in buffers if candidate.upper == base.devices["pair"].w]
        spread = [candidate for candidate in dict.fromkeys([chosen_buffer, *committed, chosen_and]) if candidate]
        write_spread(out / "swing_spread.csv", table, spread)
        parts += ["Swing at ss, window-worst inputs, least over input states:", "", spread_table(table, spread), "",
                  f"Chosen sizes in the bias cell and the drivers, {len(confirm_raw)} runs in {confirm_seconds:.0f} s:",
                  "", candidate_table(confirm_table, confirm_verdicts, "Cell"), ""]
    text = "\n".join(parts)
    (out / "tables.md").write_text(text)
    print(text)

    failed = [f"{name} at {corner}" for (name, corner), rate in (rates or {}).items() if str(rate).startswith("failed")]
    failed += [f"sg13g2_dfrbp_1 at {corner}" for corner, rate in (kit or {}).items() if str(rate).startswith("failed")]
    if chosen_and is None or chosen_buffer is None:
        sys.exit("pair_sweep: no candidate meets every bar")
    if not all(passes(verdict) for verdict in confirm_verdicts.values()):
        sys.exit("pair_sweep: the chosen sizes miss a bar once the bias cell and the drivers take them")
    if failed:
        sys.exit(f"pair_sweep: toggle rate undecided for {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        sys.exit(f"pair_sweep: {error}")

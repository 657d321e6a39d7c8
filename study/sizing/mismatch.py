import argparse
import dataclasses
import math
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stage  # noqa: E402
from mcml import schematics, spice  # noqa: E402
from run import CORNERS, SpiceError  # noqa: E402

CORNER = "ss"
REFERENCE = "rppd"
WORKERS = 2
TIMEOUT = 300
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Top-level instance of each subcircuit in a sample
INSTANCES = {"mcml_sleepbias": "xbias", "and2": "xand", "mcml_buf_1": "xbuf"}

# Output states: name, inputs (and2 on a, b; buffer on c), high output, low output
STATES = [
    ("and2_a1b1", {"a": 1, "b": 1}, "and2_a1b1_y", "and2_a1b1_yn"),
    ("and2_a1b0", {"a": 1, "b": 0}, "and2_a1b0_yn", "and2_a1b0_y"),
    ("and2_a0b1", {"a": 0, "b": 1}, "and2_a0b1_yn", "and2_a0b1_y"),
    ("and2_a0b0", {"a": 0, "b": 0}, "and2_a0b0_yn", "and2_a0b0_y"),
    ("buf_a1", {"c": 1}, "buf_a1_x", "buf_a1_xn"),
    ("buf_a0", {"c": 0}, "buf_a0_xn", "buf_a0_x"),
]

# Attribution groups by instance name; the gate groups cover the and2 and the buffer
GROUPS = {
    "ota": ("XMAIN", "XMAREF", "XMATAIL", "XMAP1", "XMAP2", "XMAUP", "XMAP3", "XMAN1", "XMADOWN"),
    "replica": ("XMRLOAD", "XMRPAIR", "XMRTAIL", "XMFPAIR", "XMFTAIL"),
    "diode": ("XMDIODE",),
    "loads": ("XMLY", "XMLYN", "XMLX", "XMLXN"),
    "pairs": ("XMUA", "XMUAN", "XMLB", "XMLBN", "XMPA", "XMPAN"),
    "tail": ("XMT",),
    "switches": ("XMINVP", "XMINVN", "XMCLAMP", "XMPASS", "XMVRFNOFF", "XMCAP", "XMVRFPOFF"),
}
PARTS = {
    "replica tails": ("XMRTAIL", "XMFTAIL"),
    "replica load": ("XMRLOAD",),
    "replica pairs": ("XMRPAIR", "XMFPAIR"),
    "ota pair": ("XMAIN", "XMAREF"),
    "ota mirrors": ("XMAP1", "XMAP2", "XMAUP", "XMAP3", "XMAN1", "XMADOWN"),
}

# Spread columns of the attribution: label, state, figure
SPREAD = [("VOL and2_a1b1", "and2_a1b1", "vol"), ("VOL and2_a0b0", "and2_a0b0", "vol"),
          ("swing and2_a1b1", "and2_a1b1", "swing"), ("VOL buf_a1", "buf_a1", "vol")]


# TRIAL SIZES
def parse_sizes(words):
    """role=w, role=w/l, XMNAME=w/l (one device name in the bias cell or the gates) and vref=V."""
    roles, devices, reference = {}, {}, {}
    for word in words:
        name, _, value = word.partition("=")
        try:
            numbers = tuple(float(part) for part in value.split("/"))
        except ValueError:
            numbers = ()
        if not name or len(numbers) not in (1, 2):
            raise SpiceError(f"{word!r} is not role=w, role=w/l, XMNAME=w/l or vref=V")
        if name == "vref":
            if len(numbers) != 1 or numbers[0] <= 0:
                raise SpiceError(f"{word!r}: vref takes one voltage above 0")
            reference["vref"] = numbers[0]
        elif name.startswith("XM"):
            if len(numbers) != 2:
                raise SpiceError(f"{word!r}: a device name takes w/l")
            devices[name] = numbers
        else:
            roles[name] = numbers[0] if len(numbers) == 1 else numbers
    return roles, devices, reference


def trial(roles, reference):
    t = stage.trial(roles)
    return dataclasses.replace(t, data={**t.data, "reference": {**t.data["reference"], **reference}})


def resize(text, devices, grid):
    """Netlist text with the named MOS devices at a new w/l, and the names it found."""
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in KIT_MOS and words[0] in devices:
            w, l = devices[words[0]]
            if w <= 0 or l <= 0 or round(w / grid, 6) % 1 or round(l / grid, 6) % 1:
                raise SpiceError(f"{words[0]} size {w}/{l} is off the {grid} grid")
            words = [f"w={w:g}u" if word.startswith("w=") else f"l={l:g}u" if word.startswith("l=") else word
                     for word in words]
            line = " ".join(words)
            found.add(words[0])
        lines.append(line)
    return "\n".join(lines), found


def cell_texts(t, devices):
    """The subcircuits of a sample; a device name that no cell holds fails."""
    texts = {cell: schematics.netlist(cell, t) for cell in ("mcml_sleepbias", "mcml_buf_1")}
    texts["and2"] = stage.subckt("and2", *stage.STAGES["and2"], t)
    found = set()
    for cell, text in texts.items():
        texts[cell], names = resize(text, devices, t.grid)
        found |= names
    missing = sorted(set(devices) - found)
    if missing:
        raise SpiceError(f"no MOS device named {', '.join(missing)}")
    return texts


def areas(texts):
    """W*L summed over the MOS devices of each cell, in um2."""
    result = {}
    for cell, text in texts.items():
        total = 0.0
        for line in text.splitlines():
            words = line.split()
            if len(words) > 5 and words[5] in KIT_MOS:
                params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                total += float(params["w"].rstrip("u")) * float(params["l"].rstrip("u"))
        result[cell] = total
    return result


# MISMATCH ON SOME DEVICES
def isolate(text, keep):
    """Mismatch on the kept devices only, each drawing what it drew with mismatch on everywhere.

    ngspice 45 takes no random numbers for a device with mm_ok=0, so each later device would get the
    draws of the one before it. Every quiet device is therefore followed by a twin with mismatch on
    and every terminal on ground, which takes the draws in its place."""
    quiet = stage.without_mismatch(text, set(keep))
    lines = []
    for before, after in zip(text.splitlines(), quiet.splitlines(), strict=True):
        lines.append(after)
        if after != before:
            words = before.split()
            lines.append(" ".join([f"{words[0]}_DRAW", "0", "0", "0", "0", *words[5:]]))
    return "\n".join(lines)


def devices_of(texts):
    """(top-level instance, device, model) of every kit MOS device of a sample, twins left out."""
    found = []
    for cell, text in texts.items():
        for line in text.splitlines():
            words = line.split()
            if len(words) > 5 and words[5] in KIT_MOS and not words[0].endswith("_DRAW"):
                found.append((INSTANCES[cell], words[0], words[5]))
    return found


# DECK
def window(t):
    """Output window below VDD, in V: (highest VOH distance, least VOL distance)."""
    return t.data["operating"]["window_high"], t.data["operating"]["window_low"]


def deck(texts, t, seed, keep=None):
    """One mismatch sample: every state of the and2 and the buffer at the window's worst input levels,
    then the drawn delvto and factuo of every device."""
    header, vdd = stage.header(CORNER, "typ", mismatch=True, seed=seed)
    high, low = (round(vdd - edge, 6) for edge in window(t))
    level = {1: (high, low), 0: (low, high)}
    cells = [text if keep is None else isolate(text, keep) for text in texts.values()]
    lines = [f"* mismatch sample, seed {seed}", header, *cells, f"vvdd VDD 0 {vdd}", stage.bias(REFERENCE, t),
             f"va A 0 {high}", f"van A_N 0 {low}", f"vb B 0 {high}", f"vbn B_N 0 {low}",
             f"vc C 0 {high}", f"vcn C_N 0 {low}",
             "xand A A_N B B_N Y Y_N VRFP VRFN VDD 0 and2",
             "xbuf C C_N X X_N VRFP VRFN VDD 0 mcml_buf_1",
             ".control", "set num_threads=1"]

    # BOTH GATES AT ONCE
    gate_states = [state for state in STATES if "c" not in state[1]]
    buffer_states = [state for state in STATES if "c" in state[1]]
    for k, (name, inputs, _, _) in enumerate(gate_states):
        buffer = buffer_states[k] if k < len(buffer_states) else None
        for pin, value in {**inputs, **(buffer[1] if buffer else {})}.items():
            lines += [f"alter v{pin} dc={level[value][0]}", f"alter v{pin}n dc={level[value][1]}"]
        lines += ["op", f'echo "{name}_y = $&v(Y)"', f'echo "{name}_yn = $&v(Y_N)"']
        if buffer:
            lines += [f'echo "{buffer[0]}_x = $&v(X)"', f'echo "{buffer[0]}_xn = $&v(X_N)"']

    # DRAWS
    for top, device, model in devices_of(texts):
        for param in ("delvto", "factuo"):
            vector = f"@n.{top}.{device}.n{model}[{param}]".lower()
            lines += [f"let draw = {vector}", f'echo "{param}_{top}_{device.lower()} = $&draw"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(text, source):
    """Figures of one sample's output, or the one-line reason why there are none."""
    try:
        return spice.parse_figures(text, source)
    except SpiceError as error:
        return str(error)


def sample(texts, t, seed, folder, keep=None):
    try:
        output = spice.run(deck(texts, t, seed, keep), folder, TIMEOUT)
    except SpiceError as error:
        return str(error)
    return figures(output, Path(folder) / "run.log")


def samples(texts, t, seeds, folder, keep=None):
    with ThreadPoolExecutor(WORKERS) as pool:
        results = pool.map(lambda seed: sample(texts, t, seed, Path(folder) / f"seed_{seed:02d}", keep), seeds)
        return dict(zip(seeds, results))


# JUDGEMENT
@dataclass
class Sample:
    seed: int
    holds: bool = False
    failures: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)      # state: {"voh", "vol" below VDD, "swing"} in V


@dataclass
class Verdict:
    samples: list

    @property
    def holding(self):
        return [s.seed for s in self.samples if s.holds]

    @property
    def failing(self):
        return [s for s in self.samples if not s.holds]

    def extreme(self, figure, pick):
        """(value, seed, state) of the least or greatest figure over every complete sample and state."""
        values = [(s.levels[state][figure], s.seed, state) for s in self.samples for state in s.levels]
        if not values:
            raise SpiceError("no complete sample to pick from")
        return pick(values, key=lambda item: item[0])

    def spread(self, state, figure):
        """Mean and sample standard deviation over the complete samples."""
        values = [s.levels[state][figure] for s in self.samples if s.levels]
        if len(values) < 2:
            raise SpiceError(f"fewer than two complete samples for {state} {figure}")
        return statistics.mean(values), statistics.stdev(values)


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def judge(results, vdd, seeds, edges):
    """Window verdict of each seed from its output levels, with edges = window(t). A seed without a
    run, with an error in place of its figures, or without one finite figure of its states fails."""
    high_edge, low_edge = edges
    verdicts = []
    for seed in seeds:
        found = results.get(seed)
        verdict = Sample(seed)
        verdicts.append(verdict)
        if found is None:
            verdict.failures.append("no run")
            continue
        if isinstance(found, str):
            verdict.failures.append(found)
            continue
        missing = [name for state in STATES for name in state[2:] if not finite(found.get(name))]
        if missing:
            verdict.failures.append(f"no figure {', '.join(missing)}")
            continue
        for name, _, high, low in STATES:
            voh, vol = vdd - found[high], vdd - found[low]
            verdict.levels[name] = {"voh": voh, "vol": vol, "swing": found[high] - found[low]}
            band = stage.RELTOL * vdd
            for label, level, past in (("VOH", voh, voh - high_edge), ("VOL", vol, low_edge - vol)):
                if past > -band:
                    undecided = " (within the solver's tolerance)" if past <= 0 else ""
                    verdict.failures.append(f"{name} {label} at VDD - {level:.4f}{undecided}")
        verdict.holds = not verdict.failures
    return Verdict(verdicts)


def draws(found):
    return {name: value for name, value in found.items() if name.startswith(("delvto_", "factuo_"))}


def check_draws(reference, results, quiet):
    """Every varied device drew what it drew with mismatch on everywhere, and every quiet device
    drew nothing."""
    for seed, found in results.items():
        if isinstance(found, str) or isinstance(reference.get(seed, ""), str):
            continue
        for name, value in draws(reference[seed]).items():
            device = name.split("_")[-1].upper()
            expected = (0.0 if name.startswith("delvto") else 1.0) if device in quiet else value
            if found.get(name) != expected:
                raise SpiceError(f"seed {seed}: {name} is {found.get(name)}, not {expected}; the draws moved")


# TABLES
def mv(value):
    return f"{1e3 * value:.1f}"


def area_table(committed, trial_areas):
    lines = ["| Cell | W*L committed (um2) | W*L trial (um2) |", "|---|---|---|"]
    lines += [f"| {cell} | {committed[cell]:.3f} | {trial_areas[cell]:.3f} |" for cell in committed]
    return "\n".join(lines)


def nominal_table(verdict):
    levels = verdict.samples[0].levels
    if not levels:
        raise SpiceError(f"the run without mismatch failed: {'; '.join(verdict.samples[0].failures)}")
    lines = ["| State, no mismatch | VOH (mV below VDD) | VOL (mV below VDD) | Swing (mV) |", "|---|---|---|---|"]
    lines += [f"| {name} | {mv(level['voh'])} | {mv(level['vol'])} | {mv(level['swing'])} |"
              for name, level in levels.items()]
    return "\n".join(lines)


def window_table(verdict):
    lines = [f"Samples holding the window: {len(verdict.holding)} / {len(verdict.samples)}", "",
             "| Figure | Least (mV below VDD) | Seed, state | Greatest (mV below VDD) | Seed, state |",
             "|---|---|---|---|---|"]
    for label, figure in (("VOL", "vol"), ("VOH", "voh")):
        least, greatest = verdict.extreme(figure, min), verdict.extreme(figure, max)
        lines.append(f"| {label} | {mv(least[0])} | {least[1]}, {least[2]} | {mv(greatest[0])} | "
                     f"{greatest[1]}, {greatest[2]} |")
    lines += ["", "| State | VOL mean (mV) | VOL sigma (mV) | Swing mean (mV) | Swing sigma (mV) |",
              "|---|---|---|---|---|"]
    for name, *_ in STATES:
        vol, swing = verdict.spread(name, "vol"), verdict.spread(name, "swing")
        lines.append(f"| {name} | {mv(vol[0])} | {mv(vol[1])} | {mv(swing[0])} | {mv(swing[1])} |")
    if verdict.failing:
        lines += ["", "| Failing seed | Outputs outside the window |", "|---|---|"]
        lines += [f"| {s.seed} | {'; '.join(s.failures)} |" for s in verdict.failing]
    return "\n".join(lines)


def attribution_table(rows, groups):
    """Sigma of each spread figure and the samples holding, per set of varied devices, and the root
    sum of squares of the group sigmas."""
    def row(label, cells, holding=""):
        return f"| {label} | " + " | ".join(cells) + f" | {holding} |"

    def sigmas(verdict):
        return [verdict.spread(state, figure)[1] for _, state, figure in SPREAD]

    lines = [row("Mismatch on", [f"sigma {label} (mV)" for label, *_ in SPREAD], "Holding"),
             "|---" * (len(SPREAD) + 2) + "|"]
    for label, verdict in rows:
        lines.append(row(label, [mv(value) for value in sigmas(verdict)],
                         f"{len(verdict.holding)} / {len(verdict.samples)}"))
        if label == f"{list(groups)[-1]} only":
            total = [math.sqrt(sum(value ** 2 for value in column))
                     for column in zip(*(sigmas(dict(rows)[f"{group} only"]) for group in groups))]
            lines.append(row("root sum of squares of the groups", [mv(value) for value in total]))
    return "\n".join(lines)


# SEEDS
def seed_check(texts, t, folder, full):
    """Seed 1 again must repeat every figure of seed 1, and seed 2 must draw otherwise."""
    again = sample(texts, t, 1, Path(folder) / "seed_01_again")
    for found in (again, full.get(1), full.get(2)):
        if not isinstance(found, dict):
            raise SpiceError(f"the seed check did not run: {found}")
    if again != full[1]:
        raise SpiceError("seed 1 run twice gave different figures")
    first, second = draws(full[1]), draws(full[2])
    differ = sum(first[name] != second[name] for name in first)
    if differ == 0:
        raise SpiceError("seeds 1 and 2 drew the same numbers")
    return f"Seed 1 run twice: all {len(again)} figures equal. Seeds 1 and 2: {differ} of {len(first)} draws differ."


# LOOP
def kick(corner, loads, cells, folder):
    import vrfp_loop
    try:
        return vrfp_loop.run(corner, loads, cells, folder)
    except SpiceError as error:
        return str(error)


def loop_table(texts, folder):
    """vrfp_loop's kick on the trial bias cell and buffer, and whether every run settled."""
    cells = (Path(folder) / "cells").resolve()
    cells.mkdir(parents=True, exist_ok=True)
    for cell in ("mcml_sleepbias", "mcml_buf_1"):
        (cells / f"{cell}.spice").write_text(texts[cell] + "\n")
    jobs = [(corner, loads) for corner in CORNERS for loads in (1, 30)]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: kick(*job, cells, folder), jobs))
    lines = ["| Corner | Loads | VRFP (V) | Sign changes | Peak above (mV) | Undershoot (mV) |",
             "|---|---|---|---|---|---|"]
    for (corner, loads), result in zip(jobs, results):
        if isinstance(result, str):
            lines.append(f"| {corner} | {loads} | {result} | | | |")
        else:
            lines.append(f"| {corner} | {loads} | {result['vrfp']:.3f} | {result['crossings']} | "
                         f"{result['overshoot_mv']:.1f} | {result['undershoot_mv']:.1f} |")
    return "\n".join(lines), all(not isinstance(result, str) for result in results)


# MAIN
def attribute(texts, t, seeds, out, full, vdd):
    edges = window(t)
    names = {device for _, device, _ in devices_of(texts)}
    runs = [(f"{group} only", set(members)) for group, members in GROUPS.items()]
    runs += [(f"all but {group}", names - set(members)) for group, members in GROUPS.items()]
    runs += [(f"{part} only", set(members)) for part, members in PARTS.items()]
    rows = [("every device", judge(full, vdd, seeds, edges))]
    for label, keep in runs:
        results = samples(texts, t, seeds, out / label.replace(" ", "_"), keep)
        check_draws(full, results, names - keep)
        rows.append((label, judge(results, vdd, seeds, edges)))
    complete = all(s.levels for _, verdict in rows for s in verdict.samples)
    return attribution_table(rows, GROUPS), len(runs) * len(seeds), complete


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mismatch.py")
    parser.add_argument("out")
    parser.add_argument("sizes", nargs="*", help="role=w, role=w/l, XMNAME=w/l or vref=V")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--attribute", action="store_true", help="rerun the seeds with mismatch on some devices")
    parser.add_argument("--loop", action="store_true", help="vrfp_loop's kick on the trial sizes")
    args = parser.parse_intermixed_args(argv)
    if args.samples < 2:
        raise SpiceError("--samples must be at least 2")

    roles, devices, reference = parse_sizes(args.sizes)
    t = trial(roles, reference)
    texts = cell_texts(t, devices)
    out = Path(args.out)
    seeds = list(range(1, args.samples + 1))
    vdd = CORNERS[CORNER][1]
    print(f"# {CORNER}, resistors typ, {REFERENCE} reference, seeds 1 to {args.samples}, "
          f"{' '.join(args.sizes) or 'committed sizes'}\n")
    print(area_table(areas(cell_texts(stage.trial({}), {})), areas(texts)), "\n")

    # WINDOW
    start = time.monotonic()
    print(nominal_table(judge({1: sample(texts, t, 1, out / "none", keep=set())}, vdd, [1], window(t))), "\n")
    full = samples(texts, t, seeds, out / "all")
    verdict = judge(full, vdd, seeds, window(t))
    print(window_table(verdict), "\n")
    print(seed_check(texts, t, out / "all", full))
    print(f"\n{len(seeds) + 2} runs in {time.monotonic() - start:.0f} s\n")
    complete = all(s.levels for s in verdict.samples)

    # ATTRIBUTION
    if args.attribute:
        start = time.monotonic()
        table, count, done = attribute(texts, t, seeds, out, full, vdd)
        print(table)
        print(f"\n{count} runs in {time.monotonic() - start:.0f} s\n")
        complete &= done

    # LOOP
    if args.loop:
        start = time.monotonic()
        table, settled = loop_table(texts, out / "loop")
        print(table)
        print(f"\n6 runs in {time.monotonic() - start:.0f} s")
        complete &= settled

    if not complete:
        raise SpiceError("some runs did not finish or did not settle, see above")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        sys.exit(f"mismatch: {error}")

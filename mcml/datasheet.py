import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from mcml import template as slice_template
from mcml import wiring
from mcml.template import ROOT

GENERATOR = "python3 -m mcml.datasheet"

# CELL DESCRIPTIONS
FUNCTIONS = {
    "mcml_buf": "Differential MCML buffer, X = A. Drive 2 doubles the tail current and every width.",
    "mcml_dlat": ("Differential MCML D latch, Q follows D while CLK = 1 and holds while CLK = 0. The clock "
                  "pair steers the tail between the data pair and a cross-coupled hold pair. Its Verilog model "
                  "drives X on Q and Q_N while the clock pair is illegal (CLK equal to CLK_N) but keeps its "
                  "state through it, so a clock held illegal for longer than a glitch is not remembered once "
                  "the pair is legal again. An illegal data pair is stored as X only while CLK = 1."),
    "mcml_dfr": ("Differential MCML rising-edge flip-flop of two latches, with an asynchronous reset. RESET_B = 0 "
                 "clears Q whatever the CML pairs do, from an unknown state too. Each latch's tail current passes a "
                 "rail-driven pair: a feed switch (gate RB) into the clock pair, and a pull switch (gate RST) from Q, "
                 "so reset steers the latch's own current onto Q. Three inverters of the cell make RB and RST from "
                 "RESET_B. The Verilog model gives X on Q and Q_N while RESET_B is X or Z, or while the clock pair "
                 "is illegal, and stores X from an illegal D pair sampled at a clock rise."),
    "mcml_sleepbias": ("Bias cell of a macro. It makes VRFP for the loads and the tail-bias line VRFN, "
                       "and in sleep pulls VRFN and VRFP to VSS and clamps IREF."),
    "mcml_tap": "NWell and substrate ties with full-height Metal2 straps for VRFN and VRFP.",
    "mcml_fill": "Fill with rails, NWell band and the two bias lines.",
}

# RESET RELEASE AFTER SLEEP
WAKE_RULE = ("RESET_B of every flip-flop on VRFN and VRFP must stay low after SLEEP falls until both lines have "
             "settled at the corner and load of use. The wake times above hold for 30 x1 gates at these two "
             "corners only. They are longer with more gates on the lines, at -40 C, and with fast devices at "
             "1.32 V and 125 C. Released 60 ns after SLEEP fell, a ring of five mcml_dfr_1 on the extracted "
             "cells miscounted at ff, 1.32 V, 125 C and at ss, 1.08 V, -40 C, and at slow a ring output was "
             "sampled inside the output window (ring run of issue 29).")

# Direction and use come from the cell's LEF, which tests/test_verilog.py holds equal to the Verilog model.
PORTS = {
    "A": "CML, pair with A_N",
    "A_N": "CML",
    "X": "CML, pair with X_N",
    "X_N": "CML",
    "D": "CML, pair with D_N",
    "D_N": "CML",
    "CLK": "CML, pair with CLK_N",
    "CLK_N": "CML",
    "Q": "CML, pair with Q_N",
    "Q_N": "CML",
    "IREF": "reference current, {iref} uA into the cell",
    "SLEEP": "CMOS, high in sleep",
    "RESET_B": "CMOS, low clears Q",
    "VRFP": "load gate line, joined by abutment",
    "VRFN": "tail gate line, joined by abutment",
    "VDD": "Metal1 rail",
    "VSS": "Metal1 rail",
}

# REPORT FIGURES
FIGURES = {
    "area_um2": ("um2", "lvs"),
    "wiring_fF": ("fF", "pex"),
}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
SPREAD = ROOT / "study" / "sizing" / "swing_spread.csv"
SPREAD_COLUMNS = ("cell", "corner", "reference", "resistor", "swing_v")
REFERENCE_KINDS = {"rppd": "voltage over rppd", "current": "constant current"}
RESISTOR_CORNERS = ("bcs", "typ", "wcs")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
SIZES = {"w": r"(\d+\.?\d*|\.\d+)u", "l": r"(\d+\.?\d*|\.\d+)u", "ng": r"[1-9]\d*"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
LEVEL_NAMES = {"input": ("driven low", "driven high"), "output": ("0, at most", "1, at least")}


class DatasheetError(ValueError):
    pass


@dataclass
class Run:
    config: dict
    report: dict
    values: dict
    label: str                          # the command and time of the signoff run
    iref_ua: float
    values_file: str = "values.csv"
    spread_file: Path = SPREAD
    report_file: str = "report.json"
    estimates: dict = field(default_factory=dict)      # hand estimate of each cell's wiring, fF


def family(cell):
    return re.sub(r"_\d+$", "", cell)


# CONFIGURATION
def read_config(path):
    """A signoff configuration with its included files merged in."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} does not parse: {error}") from None
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = read_config(ROOT / name)
        for key, value in other.items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            elif isinstance(value, dict):
                config[key] = {**value, **config.get(key, {})}
            else:
                config.setdefault(key, value)
    return config


def corners_of(config):
    corners = config.get("corner", [])
    if not corners:
        raise DatasheetError("the configuration has no [[corner]]")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"corner {corner.get('name', '?')} has no {key}")
        for key in ("vdd", "temp"):
            if isinstance(corner[key], bool) or not isinstance(corner[key], (int, float)):
                raise DatasheetError(f"corner {corner['name']} has {key} = {corner[key]!r}, not a number")
    return corners


def cell_entry(config, cell):
    return next((entry for entry in config.get("cell", []) if entry.get("name") == cell), {})


def view_path(config, cell, key):
    """The cell's file of one view, from [[cell]] or [library], relative to the project root."""
    pattern = cell_entry(config, cell).get(key, config.get("library", {}).get(key))
    if isinstance(pattern, list):
        pattern = next((entry for entry in pattern if "{cell}" in entry), None)
    if not pattern:
        raise DatasheetError(f"the configuration gives no {key} for {cell}")
    return ROOT / pattern.replace("{cell}", cell)


def rows_of(config, cell):
    """The config's spec rows that name this cell."""
    return [row for row in config.get("spec", []) if row.get("cell") == cell]


def iref_ua(template=None):
    t = template or slice_template.load()
    value = t.data.get("operating", {}).get("iref")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{slice_template.DEFAULT} has no number operating.iref")
    return value * 1e6


# SWING SPREAD OF THE SIZING SWEEP
def read_spread(path):
    """Swing by cell and reference over the resistor corners, with the file's generator line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# written by ") or not lines[0][len("# written by "):].strip():
        raise DatasheetError(f"{path} does not name its generator on its first line")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != SPREAD_COLUMNS:
        raise DatasheetError(f"{path} does not have the columns {', '.join(SPREAD_COLUMNS)}")
    spread, corners = {}, set()
    for number, row in enumerate(rows[1:], 3):
        if len(row) != len(SPREAD_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {','.join(row)!r} is not a row of {len(SPREAD_COLUMNS)} fields")
        cell, corner, reference, resistor, swing = row
        try:
            value = float(swing)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or reference not in REFERENCE_KINDS or resistor not in RESISTOR_CORNERS:
            raise DatasheetError(f"{path}:{number}: {','.join(row)!r} is not a swing of a known reference and corner")
        key = (cell, reference)
        if resistor in spread.setdefault(key, {}):
            raise DatasheetError(f"{path}:{number}: {cell} {reference} at {resistor} is given twice")
        spread[key][resistor] = value
        corners.add(corner)
    if len(corners) != 1:
        raise DatasheetError(f"{path} mixes corners {sorted(corners)}")
    for (cell, reference), values in spread.items():
        missing = [corner for corner in RESISTOR_CORNERS if corner not in values]
        if missing:
            raise DatasheetError(f"{path} has no {cell} {reference} swing at {', '.join(missing)}")
    for cell in {cell for cell, _ in spread}:
        for reference in REFERENCE_KINDS:
            if (cell, reference) not in spread:
                raise DatasheetError(f"{path} has no {cell} swing with the {REFERENCE_KINDS[reference]}")
    return lines[0][len("# written by "):].strip(), corners.pop(), spread


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return path


def reference_section(run, template=None):
    t = template or slice_template.load()
    res = t.devices["ref_res"]
    generator, corner, spread = read_spread(run.spread_file)
    lines = ["## Outside reference", "",
             "The swing of every gate is IREF times this cell's rppd reference resistor. IREF must therefore "
             f"be made as a voltage over an rppd resistor of the same construction ({res.legs} legs of "
             f"{res.w:g} by {res.l:g} um in series) and mirrored into IREF. The swing is then that voltage "
             "times a resistor ratio and follows neither the resistor corner nor the temperature. The benches "
             f"and the signoff fixture use {t.data['reference']['vref']:g} V over such a resistor, which gives "
             f"{run.iref_ua:g} uA at typical resistance and 25 C. The reference must be off while SLEEP is high, "
             "and the cell clamps IREF to VSS then.", "",
             f"The swing that a gate delivers at the {corner} corner from inputs at the worst levels of the output window, "
             f"with this reference and with a plain constant current of {run.iref_ua:g} uA instead, on the "
             f"schematic (`{shown(run.spread_file)}`, written by `{generator}`):", "",
             "| Gate | IREF | bcs (V) | typ (V) | wcs (V) | Spread (mV) |", "|---|---|---|---|---|---|"]
    for (cell, reference), values in spread.items():
        swings = [values[corner] for corner in RESISTOR_CORNERS]
        lines.append(f"| {cell} | {REFERENCE_KINDS[reference]} | " + " | ".join(f"{value:.4f}" for value in swings)
                     + f" | {1000 * (max(swings) - min(swings)):.1f} |")
    return lines


# VIEWS
def read_schematic(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not lines:
                raise DatasheetError(f"{path}:{number}: a continuation line with no line before it")
            lines[-1][1].extend([words[0][1:]] if len(words[0]) > 1 else [])
            lines[-1][1].extend(words[1:])
        else:
            lines.append((number, words))
    ports, devices, inside = None, [], False
    for number, words in lines:
        if words[0].lower() == ".subckt":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            device = {"name": words[0], "nets": nets[:-1], "model": nets[-1] if nets else "", **params}
            for key in [key for key in SIZES if key != "ng" or device["model"] in MOS_MODELS]:
                if not re.fullmatch(SIZES[key], device.get(key, "")):
                    raise DatasheetError(f"{path}:{number}: device {words[0]} has {key} = "
                                         f"{device.get(key)!r}, not {'a count' if key == 'ng' else 'a size in um'}")
            devices.append(device)
    if ports is None:
        raise DatasheetError(f"{path} has no .subckt line")
    return ports, devices


def lef_macro(path, cell):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    macro = re.search(rf"MACRO {re.escape(cell)}\b(.*?)END {re.escape(cell)}\b", path.read_text(), re.S)
    return macro[1] if macro else ""


def read_lef_size(path, cell):
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_macro(path, cell))
    if not size:
        raise DatasheetError(f"{path} has no SIZE for {cell}")
    return float(size[1]), float(size[2])


def lef_rounding(path, cell):
    """Half a unit of the last decimal written of the SIZE width and height."""
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_macro(path, cell))
    if not size:
        raise DatasheetError(f"{path} has no SIZE for {cell}")
    return tuple(0.5 * 10.0 ** -len(number.partition(".")[2]) for number in size.groups())


def read_lef_pins(path, cell):
    """{pin: (direction, use)} of a macro, in lower case."""
    pins = {}
    for name, body in re.findall(r"\bPIN\s+(\S+)(.*?)\bEND\s+\1\b", lef_macro(path, cell), re.S):
        direction = re.search(r"\bDIRECTION\s+(\w+)\s*;", body)
        use = re.search(r"\bUSE\s+(\w+)\s*;", body)
        if not direction or not use:
            raise DatasheetError(f"{path}: pin {name} of {cell} has no DIRECTION or no USE")
        pins[name] = (direction[1].lower(), use[1].lower())
    return pins


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path} is not a signoff report")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']!r} is none of {', '.join(VERDICTS)}")
    return report


def read_values(path):
    """Per-corner values of the spec rows: {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(missing)}")
        for entry in reader:
            where = f"{path}:{reader.line_num}"
            if None in entry or None in entry.values():
                raise DatasheetError(f"{where} does not have the {len(reader.fieldnames)} columns of the header")
            try:
                value = float(entry["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{where}: value {entry['value']!r} of row {entry['row']} is not a number")
            if not entry["row"] or not entry["where"]:
                raise DatasheetError(f"{where} has no row or no corner")
            rows.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    return rows


# FIGURES
def figure(report, name, source="report.json"):
    entry = report["figures"].get(name)
    if entry is None:
        return None
    value = entry.get("value") if isinstance(entry, dict) else entry
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{source}: figure {name} is {value!r}, not a number")
    return value


def cell_figures(report, cell, source="report.json"):
    """{kind: value} of the report's figures of one cell; every kind in FIGURES must be there."""
    found = {}
    for name in report["figures"]:
        if name.startswith(f"{cell}."):
            kind = name[len(cell) + 1:]
            if kind not in FIGURES:
                raise DatasheetError(f"{source}: figure {name} has no unit or source known to the datasheet")
            found[kind] = figure(report, name, source)
    for kind, (_, check) in FIGURES.items():
        if kind not in found:
            raise DatasheetError(f"{source} has no figure {cell}.{kind} (check {check})")
    return found


LEVEL = re.compile(r"\s*(?:vdd\s*(?:([+-])\s*(\d+(?:\.\d*)?))?|(\d+(?:\.\d*)?))\s*")


def level(expression, vdd, where):
    """A level of [[cell]] levels: a number of volts, "vdd", or "vdd" plus or minus a number."""
    if type(expression) in (int, float):
        return float(expression)
    match = LEVEL.fullmatch(str(expression))
    if not match:
        raise DatasheetError(f"{where}: level {expression!r} is no number and not vdd plus or minus one")
    sign, offset, volts = match.groups()
    if volts is not None:
        return float(volts)
    return float(vdd) + (float(offset) if sign == "+" else -float(offset) if sign else 0.0)


def levels_of(config, cell, ports):
    own = cell_entry(config, cell).get("levels")
    if own is None:
        shared = config.get("library", {}).get("levels", {})
        return {port: bounds for port, bounds in shared.items() if port in ports}
    for port in own:
        if port not in ports:
            raise DatasheetError(f"levels of {cell} name {port}, which is not a port of the cell")
    return own


# SECTIONS
def port_rows(cell, ports, pins, lef, run):
    lines = ["## Ports", "", "| Port | Direction | Use | Level |", "|---|---|---|---|"]
    for port in ports:
        if port not in PORTS:
            raise DatasheetError(f"port {port} of {cell} has no entry in the datasheet's port table")
        if port not in pins:
            raise DatasheetError(f"{lef}: {cell} has no PIN {port}")
        direction, use = pins[port]
        lines.append(f"| {port} | {direction} | {use} | {PORTS[port].format(iref=f'{run.iref_ua:g}')} |")
    return lines


def corner_rows(corners):
    lines = ["## Corners", "", "| Corner | Process | VDD (V) | Temperature (C) |", "|---|---|---|---|"]
    lines += [f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} |" for c in corners]
    return lines


def level_rows(cell, levels, pins, corners):
    names = [corner["name"] for corner in corners]
    lines = ["## Levels", "",
             "Each CML input is driven at the low and high level below. Each output must reach its bounds: "
             "a 0 at most the first and a 1 at least the second. The `logic` check of signoff applies them "
             "at every corner, with `vdd` the corner's supply.", "",
             f"| Port | Level | Set as | {' | '.join(f'{name} (V)' for name in names)} |",
             "|---|---|---|" + "---|" * len(names)]
    for port, bounds in levels.items():
        direction = pins.get(port, ("",))[0]
        if direction not in LEVEL_NAMES:
            raise DatasheetError(f"levels of {cell} name {port}, which is neither an input nor an output")
        if not isinstance(bounds, list) or len(bounds) != 2:
            raise DatasheetError(f"levels of {cell}: {port} = {bounds!r} is not a pair [low, high]")
        where = f"levels of {cell}, port {port}"
        volts = [[level(bound, corner["vdd"], where) for bound in bounds] for corner in corners]
        for corner, (low, high) in zip(corners, volts):
            if low >= high:
                raise DatasheetError(f"{where}: {low:g} V is not under {high:g} V at {corner['name']}")
        for index, name in enumerate(LEVEL_NAMES[direction]):
            lines.append(f"| {port} | {name} | {bounds[index]} | "
                         f"{' | '.join(f'{pair[index]:.4g}' for pair in volts)} |")
    return lines


def source_of(config, row):
    bench_name = str(row.get("figure", "")).split(".")[0]
    bench = next((entry for entry in config.get("bench", []) if entry.get("name") == bench_name), None)
    if bench is None:
        raise DatasheetError(f"spec row {row['name']} takes its figure {row.get('figure')!r} from no [[bench]]")
    return bench.get("deck") or bench.get("command") or bench_name


def limit_of(row):
    bounds = [f"at least {row['min']:g}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}"] if "max" in row else []
    if row.get("stretch") or not bounds:
        return "recorded"
    return ", ".join(bounds)


def measured_rows(cell, rows, run, corners):
    names = [corner["name"] for corner in corners]
    lines = ["## Measured at each corner", "",
             "Each row is a spec row of the run, simulated with its deck. The netlist `layout` is the one "
             "extracted by the `pex` check.", "",
             f"| Figure | Unit | Limit | {' | '.join(names)} | Netlist | At | Row | Deck |",
             "|---|---|---|" + "---|" * len(names) + "---|---|---|---|"]
    for row in rows:
        name = row["name"]
        if name not in run.values:
            raise DatasheetError(f"spec row {name} of {cell} has no value in {run.values_file}")
        deck = source_of(run.config, row)
        grouped = {}
        for where, value, unit, netlist in run.values[name]:
            corner, _, conditions = where.partition(" ")
            if corner not in names:
                raise DatasheetError(f"spec row {name} has a value at {corner}, which is no [[corner]]")
            if row.get("unit") and unit != row["unit"]:
                raise DatasheetError(f"spec row {name} is in {row['unit']}, its value at {where} in {unit!r}")
            by_corner = grouped.setdefault((netlist, conditions.strip()), {})
            if corner in by_corner:
                raise DatasheetError(f"spec row {name} has two values at {where} ({netlist})")
            by_corner[corner] = value
        wanted = row.get("corners")
        for (netlist, conditions), by_corner in grouped.items():
            cells = []
            for corner in corners:
                if corner["name"] in by_corner:
                    cells.append(f"{by_corner[corner['name']]:.4g}")
                elif wanted and corner["name"] not in wanted and corner["process"] not in wanted:
                    cells.append("not run")
                else:
                    raise DatasheetError(f"spec row {name} has no value at {corner['name']} ({netlist})")
            lines.append(f"| {row.get('about', name)} | {row.get('unit', '')} | {limit_of(row)} | {' | '.join(cells)} | "
                         f"{netlist} | {conditions} | {name} | {deck} |")
    return lines


# AREA BESIDE THE KIT
GOAL = re.compile(r"^\s*(\w+)\.area_um2\s*/\s*(\d+(?:\.\d*)?)\s*$")


def area_goals(config, report, cell, source="report.json"):
    """(goal, kit cell, kit area, ratio) for each [[goal]] that divides this cell's area by a kit cell's."""
    rows = []
    for goal in config.get("goal", []):
        match = GOAL.match(str(goal.get("value", "")))
        if not match or match.group(1) != cell:
            continue
        name = goal["figure"]
        if "_over_" not in name:
            raise DatasheetError(f"goal {name} names no kit cell after _over_")
        ratio = figure(report, name, source)
        if ratio is None:
            raise DatasheetError(f"{source} has no figure {name}")
        rows.append((name, f"sg13g2_{name.split('_over_', 1)[1]}", float(match.group(2)), ratio))
    return rows


# RESET UNDER MISMATCH
RELEASE = ROOT / "study" / "reset" / "release_mismatch.csv"
RELEASE_COLUMNS = ("sample", "mismatches", "wrong_sign", "hold_min_sharp_v", "hold_min_slow_v", "hold_min_v",
                   "reset_rises")


def release_section(path=RELEASE):
    """The reset bench at slow over the mismatch seeds of study/reset/release.py."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run python3 study/reset/release.py")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != RELEASE_COLUMNS:
            raise DatasheetError(f"{path} has columns {reader.fieldnames}, not {list(RELEASE_COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                values = {key: float(value) for key, value in row.items()}
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: {row} is not a row of numbers") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise DatasheetError(f"{path}:{number}: {row} is not a row of numbers")
            rows.append(values)
    if not rows:
        raise DatasheetError(f"{path} has no sample")
    least = min(rows, key=lambda row: row["hold_min_v"])
    lines = ["## Reset under mismatch", "",
             f"The reset bench (`benches/dfr_reset.sp`) at slow on the extracted cell over {len(rows)} mismatch "
             f"samples of `signoff sim`, from `{shown(path)}` (written by `study/reset/release.py`).", "",
             "| Figure | Least | Most |", "|---|---|---|"]
    for key, label in (("mismatches", "Samples of Q off the model or inside the window"),
                       ("wrong_sign", "Samples of Q on the wrong side of mid-swing"),
                       ("hold_min_sharp_v", "Least hold differential at release, sharp RESET_B (V)"),
                       ("hold_min_slow_v", "Least hold differential at release, kit inverter into 50 fF (V)"),
                       ("reset_rises", "Rises of Q past mid-swing while RESET_B is low")):
        values = [row[key] for row in rows]
        lines.append(f"| {label} | {min(values):.4g} | {max(values):.4g} |")
    lines += ["", f"The least hold differential, {least['hold_min_v']:.3g} V, came in sample {least['sample']:.0f}."]
    return lines


# SECOND METHODS
def outline_area(cell, lef, area, run):
    """The LEF outline's area; the lvs figure must lie within the outline's rounding of it."""
    width, height = read_lef_size(lef, cell)
    rounding_x, rounding_y = lef_rounding(lef, cell)
    least, most = (width - rounding_x) * (height - rounding_y), (width + rounding_x) * (height + rounding_y)
    if not least - 1e-9 <= area <= most + 1e-9:
        raise DatasheetError(f"{run.report_file}: figure {cell}.area_um2 = {area:g} um2 is off the outline of {lef}, "
                             f"{width:g} by {height:g} um ({least:.6g} to {most:.6g} um2 within its rounding)")
    return width * height


def wiring_estimate(cell, figure, run):
    """The hand estimate of a cell's wiring; the pex figure must agree with it."""
    if figure <= 0:
        raise DatasheetError(f"{run.report_file}: figure {cell}.wiring_fF = {figure:g} fF is not positive")
    hand = run.estimates.get(cell)
    if hand is None:
        raise DatasheetError(f"no hand estimate of the wiring of {cell}")
    if not wiring.agrees(figure, hand.total_ff):
        raise DatasheetError(f"{run.report_file}: figure {cell}.wiring_fF = {figure:.4g} fF is more than a factor "
                             f"{wiring.AGREEMENT:.3g} from the hand estimate of {hand.total_ff:.4g} fF")
    return hand


# DATASHEET
def datasheet(cell, schematic, lef, run):
    ports, devices = read_schematic(schematic)
    width, height = read_lef_size(lef, cell)
    pins = read_lef_pins(lef, cell)
    figures = cell_figures(run.report, cell, run.report_file)
    lines = [f"<!-- generated by {GENERATOR}; edit the generator, not this file -->", f"# {cell}", ""]
    lines += [FUNCTIONS.get(family(cell), ""), "", f"Figures are those of {run.label}.", ""]
    lines += port_rows(cell, ports, pins, lef, run)
    if family(cell) == "mcml_sleepbias":
        lines += [""] + reference_section(run)

    rows = rows_of(run.config, cell)
    levels = levels_of(run.config, cell, ports)
    if rows or levels:
        corners = corners_of(run.config)
        lines += [""] + corner_rows(corners)
        if levels:
            lines += [""] + level_rows(cell, levels, pins, corners)
        if rows:
            lines += [""] + measured_rows(cell, rows, run, corners)
        if rows and family(cell) == "mcml_sleepbias":
            lines += ["", WAKE_RULE]

    parasitics = cell_entry(run.config, cell).get("parasitics", run.config.get("library", {}).get("parasitics", "c"))
    kind = "capacitance and resistance" if parasitics == "rc" else "capacitance only"
    hand = wiring_estimate(cell, figures["wiring_fF"], run)
    lines += ["", "## Wiring", "",
              f"The `pex` check extracts the layout once ({kind}). That one netlist is simulated at every "
              "corner, so the figure holds for all corners. The hand estimate counts every wire to the "
              "substrate with the area and edge capacitance of the kit's tech LEF, facing wires on one metal "
              "as plates across their space, and GatPoly over field oxide. It cannot see coupling between "
              "metals, shielding, or which wires sit on VSS or VDD, whose capacitance to the substrate or the "
              "NWell the extraction does not count. The extracted figure must "
              f"lie within a factor {wiring.AGREEMENT:.3g} of it.", "",
              "| Figure | Value | Unit | Source |", "|---|---|---|---|",
              f"| Total wiring capacitance | {figures['wiring_fF']:.4g} | fF | `pex` check ({cell}.wiring_fF) |",
              f"| Hand estimate | {hand.total_ff:.4g} | fF | `mcml/wiring.py` on the layout |"]

    area = outline_area(cell, lef, figures["area_um2"], run)
    lines += ["", "## Size", "", "| Width (um) | Height (um) | Area (um2) | Source |", "|---|---|---|---|"]
    lines.append(f"| {width:g} | {height:g} | {area:.4g} | LEF outline |")
    lines.append(f"| | | {figures['area_um2']:.4g} | `lvs` check ({cell}.area_um2) |")
    goals = area_goals(run.config, run.report, cell, run.report_file)
    if goals:
        lines += ["", "| Kit cell | Kit area (um2) | This cell over the kit cell | Source |", "|---|---|---|---|"]
        lines += [f"| {kit} | {area:g} | {ratio:.3g} | goal `{name}` |" for name, kit, area, ratio in goals]
    if family(cell) == "mcml_dfr":
        lines += [""] + release_section()

    lines += ["", "## Devices", "", "| Device | Model | W (um) | L (um) | NG | D G S B |", "|---|---|---|---|---|---|"]
    for device in devices:
        size = [device.get(key, "").rstrip("u") for key in ("w", "l", "ng")]
        lines.append(f"| {device['name']} | {device['model']} | {' | '.join(size)} | {' '.join(device['nets'])} |")
    if not devices:
        lines.append("| none | | | | | |")
    return "\n".join(lines) + "\n"


def write_sheets(config_path, outdir, folder=None):
    config_path = Path(config_path)
    config, name = read_config(config_path), config_path.stem
    folder = Path(folder) if folder else ROOT / "build" / "signoff" / name
    report = read_report(folder / "report.json")
    values_file = folder / "spec" / "values.csv"
    values = read_values(values_file)
    stamp = datetime.fromtimestamp((folder / "report.json").stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        shown = config_path.resolve().relative_to(ROOT)
    except ValueError:
        shown = config_path
    label = f"`signoff run {shown}` of {stamp} ({report['verdict']})"
    run = Run(config, report, values, label, iref_ua(), str(values_file), report_file=str(folder / "report.json"))
    cells = config.get("library", {}).get("cells")
    if not cells:
        raise DatasheetError(f"{config_path} has no [library] cells")
    table = wiring.layers()
    for cell in cells:
        run.estimates[cell] = wiring.estimate_file(view_path(config, cell, "layout"), cell, table)
    texts = {cell: datasheet(cell, view_path(config, cell, "schematic"), view_path(config, cell, "lef"), run)
             for cell in cells}
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (outdir / f"{cell}.md").write_text(text)
    return sorted(texts)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m mcml.datasheet CONFIG OUTDIR [RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        write_sheets(*argv)
    except (DatasheetError, wiring.WiringError, slice_template.TemplateError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from mcml import schematics, spice, template as template_module  # noqa: E402
from mcml.schematics.latch import latch as dlat  # noqa: E402
from mcml.schematics.netlist import Netlist  # noqa: E402
from run import CORNERS, SpiceError  # noqa: E402

RESISTOR_CORNERS = ("typ", "bcs", "wcs")
REFERENCES = ("rppd", "current")

OPERATING = template_module.load().data["operating"]
WINDOW_HIGH, WINDOW_LOW = OPERATING["window_high"], OPERATING["window_low"]

# ngspice's default RELTOL lets an operating point stop with node voltages up to RELTOL * VDD from the
# solution, so a level that close past a bar meets it only within the solver's tolerance. The sweep
# and the mismatch run count it as undecided, which is a miss.
RELTOL = 1e-3


def tolerance(corner):
    """The solver's tolerance on a node voltage at a corner, in V."""
    return RELTOL * CORNERS[corner][1]


# TRIAL TEMPLATES
def trial(sizes, base=None):
    """The slice template with some roles resized: {role: w} or {role: (w, l)}; other fields stay."""
    base = base or template_module.load()
    devices = dict(base.devices)
    for role, size in sizes.items():
        if role not in devices:
            raise SpiceError(f"the template has no role {role!r}")
        w, l = size if isinstance(size, tuple) else (size, devices[role].l)
        if w <= 0 or l <= 0 or round(w / base.grid, 6) % 1 or round(l / base.grid, 6) % 1:
            raise SpiceError(f"{role} size {w}/{l} is off the {base.grid} grid")
        devices[role] = dataclasses.replace(devices[role], w=float(w), l=float(l))
    return dataclasses.replace(base, devices=devices)


# HEADER
def header(corner, res="typ", mismatch=False, seed=None):
    """Model sections, temperature and supply of one run; mismatch takes the kit's mos_CORNER_mismatch."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}")
    if res not in RESISTOR_CORNERS:
        raise SpiceError(f"unknown resistor corner {res!r}")
    temp, vdd = CORNERS[corner]
    section = f"mos_{corner}_mismatch" if mismatch else f"mos_{corner}"
    lines = [f".lib cornerMOSlv.lib {section}", f".lib cornerRES.lib res_{res}", f".temp {temp}",
             f".param vdd={vdd}"]
    if mismatch:
        if seed is None:
            raise SpiceError("a mismatch run needs a seed")
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines), vdd


# OUTSIDE REFERENCE
def reference(kind, t):
    """IREF from VDD: a constant current, or a voltage over an rppd of the ref_res construction mirrored
    in by a current-controlled source, so that IREF * R is a resistor ratio."""
    iref = t.data["operating"]["iref"]
    if kind == "current":
        return f"iref VDD IREF {iref:g}"
    if kind != "rppd":
        raise SpiceError(f"unknown reference {kind!r}")
    lines = spice.outside_reference(t) + ["fref VDD IREF vrsense 1"]
    return "\n".join(lines)


# CELLS
def subckt(name, ports, build, t, drive=1):
    net = Netlist(t, drive)
    build(net)
    return "\n".join([f".subckt {name} {' '.join(ports)}", *net.lines, f".ends {name}"])


def and2(net):
    """Y = A.B: A on the upper pair, B on the lower pair."""
    net.mos("LY", "load", "Y", "VRFP", "VDD", "VDD")
    net.mos("LYN", "load", "Y_N", "VRFP", "VDD", "VDD")
    net.mos("UA", "pair_upper", "Y_N", "A", "S", "VSS")
    net.mos("UAN", "pair_upper", "Y", "A_N", "S", "VSS")
    net.mos("LB", "pair_lower", "S", "B", "TAIL", "VSS")
    net.mos("LBN", "pair_lower", "Y", "B_N", "TAIL", "VSS")
    net.mos("T", "tail", "TAIL", "VRFN", "VSS", "VSS")


SUPPLIES = ["VRFP", "VRFN", "VDD", "VSS"]
STAGES = {
    "and2": (["A", "A_N", "B", "B_N", "Y", "Y_N"] + SUPPLIES, and2),
    "dlat": (["D", "D_N", "CLK", "CLK_N", "Q", "Q_N"] + SUPPLIES, dlat),
}


def cells(t):
    """Subcircuits of the bias cell, the x1 buffer and the trial stages, all from one trial template."""
    texts = [schematics.netlist("mcml_sleepbias", t), schematics.netlist("mcml_buf_1", t)]
    texts += [subckt(name, ports, build, t) for name, (ports, build) in STAGES.items()]
    return "\n".join(texts)


def bias(kind, t):
    """The real bias cell awake, on the outside reference of one kind."""
    return "\n".join([reference(kind, t), "vsleep SLEEP 0 0", "xbias IREF SLEEP VRFP VRFN VDD 0 mcml_sleepbias"])


def without_mismatch(text, keep):
    """Netlist text with mm_ok=0 on every kit MOS line whose instance name is not in keep. Such a device
    draws no random numbers, so every later device takes other draws; mismatch.isolate keeps them."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos") and words[0].upper() not in keep:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)

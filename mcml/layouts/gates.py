from mcml.layouts import stage
from mcml.layouts.place import Part
from mcml.layouts.stage import Stage, Unit


# BUFFER
def buffer(drive):
    return Stage(
        name=f"mcml_buf_{drive}",
        drive=drive,
        parts=(
            Part("LX", "load", "X", "VRFP", "VDD", "VDD"),
            Part("LXN", "load", "X_N", "VRFP", "VDD", "VDD"),
            Part("PA", "pair", "X_N", "A", "TAIL", "VSS"),
            Part("PAN", "pair", "X", "A_N", "TAIL", "VSS"),
            Part("T", "tail", "TAIL", "VRFN", "VSS", "VSS"),
        ),
        units=(
            Unit(("T",)),
            Unit(("PA", "PAN"), over=(("T",),)),
            Unit(("LXN", "LX")),
        ),
        pins=("A", "A_N", "X", "X_N"),
    )


# LATCH
# The clock pair stands on the tail; the sampling and hold pairs share one Activ beside them, the hold
# pair's drains crossed so that each output's device takes the other output as its gate.
def latch():
    return Stage(
        name="mcml_dlat_1",
        parts=(
            Part("LQ", "load", "Q", "VRFP", "VDD", "VDD"),
            Part("LQN", "load", "Q_N", "VRFP", "VDD", "VDD"),
            Part("SD", "pair_upper", "Q_N", "D", "SAMPLE", "VSS"),
            Part("SDN", "pair_upper", "Q", "D_N", "SAMPLE", "VSS"),
            Part("HQ", "pair_upper", "Q_N", "Q", "HOLD", "VSS"),
            Part("HQN", "pair_upper", "Q", "Q_N", "HOLD", "VSS"),
            Part("CK", "pair_lower", "SAMPLE", "CLK", "TAIL", "VSS"),
            Part("CKN", "pair_lower", "HOLD", "CLK_N", "TAIL", "VSS"),
            Part("T", "tail", "TAIL", "VRFN", "VSS", "VSS"),
        ),
        units=(
            Unit(("T",)),
            Unit(("CK", "CKN"), over=(("T",),)),
            Unit(("SD", "SDN", "HQN", "HQ")),
            Unit(("LQN", "LQ")),
        ),
        pins=("CLK", "CLK_N", "D", "D_N", "Q", "Q_N"),
    )


# FLIP-FLOP
# Master and slave share one tail unit, so that their tails share the middle VSS strip, and each clock
# pair stands on it. The reset inverters come next with the feed switches, which touch no rail, standing
# on them, then the pull switches and the two latches' sampling and hold pairs. Each PMOS unit stands
# over its NMOS partners in the NWell band.
def flop():
    parts = [
        Part("I1P", "switch_p", "R1", "RESET_B", "VDD", "VDD"),
        Part("I1N", "switch_n", "R1", "RESET_B", "VSS", "VSS"),
        Part("I2P", "switch_p", "RB", "R1", "VDD", "VDD"),
        Part("I2N", "switch_n", "RB", "R1", "VSS", "VSS"),
        Part("I3P", "switch_p", "RST", "RB", "VDD", "VDD"),
        Part("I3N", "switch_n", "RST", "RB", "VSS", "VSS"),
    ]
    for name, data, clock, out in (("M", ("D", "D_N"), ("CLK_N", "CLK"), ("M", "M_N")),
                                   ("S", ("M", "M_N"), ("CLK", "CLK_N"), ("Q", "Q_N"))):
        q, q_n = out
        parts += [
            Part(f"L{name}", "load", q, "VRFP", "VDD", "VDD"),
            Part(f"L{name}N", "load", q_n, "VRFP", "VDD", "VDD"),
            Part(f"S{name}", "pair_upper", q_n, data[0], f"S{name}", "VSS"),
            Part(f"S{name}N", "pair_upper", q, data[1], f"S{name}", "VSS"),
            Part(f"H{name}", "pair_upper", q_n, q, f"H{name}", "VSS"),
            Part(f"H{name}N", "pair_upper", q, q_n, f"H{name}", "VSS"),
            Part(f"K{name}", "pair_lower", f"S{name}", clock[0], f"C{name}", "VSS"),
            Part(f"K{name}N", "pair_lower", f"H{name}", clock[1], f"C{name}", "VSS"),
            Part(f"B{name}", "reset_feed", f"C{name}", "RB", f"T{name}", "VSS"),
            Part(f"R{name}", "reset_pull", q, "RST", f"T{name}", "VSS"),
            Part(f"T{name}", "tail", f"T{name}", "VRFN", "VSS", "VSS"),
        ]
    tails, inverters = ("TM", "TS"), (("I1N", "I2N"), ("I3N",))
    master, slave = ("SMN", "SM", "HM", "HMN"), ("SSN", "SS", "HS", "HSN")
    return Stage(
        name="mcml_dfr_1",
        parts=tuple(parts),
        units=(
            Unit(tails),
            Unit(("KM", "KMN"), over=(tails,)),
            Unit(("KS", "KSN"), over=(tails,)),
            Unit(inverters[0]),
            Unit(inverters[1]),
            Unit(("BM",), over=inverters),
            Unit(("BS",), over=inverters),
            Unit(("RM",)),
            Unit(("RS",)),
            Unit(master),
            Unit(slave),
            Unit(("I1P", "I2P"), over=(inverters[0],)),
            Unit(("I3P",), over=(inverters[1],)),
            Unit(("LMN", "LM"), over=(master,)),
            Unit(("LSN", "LS"), over=(slave,)),
        ),
        pins=("CLK", "CLK_N", "D", "D_N", "RESET_B", "Q", "Q_N"),
        spread=True,
    )


STAGES = [buffer(1), buffer(2), latch(), flop()]


def cells(template):
    return {description.name: (lambda layout, t, description=description: stage.draw(layout, t, description))
            for description in STAGES}

from mcml.layouts import stage
from mcml.layouts.place import Part
from mcml.layouts.stage import Stage, Unit


# BUFFER
# Drive 2's loads have two fingers a side, so they and the output pins sit one track further right.
LOAD_COLUMN = {1: 1, 2: 2}
OUTPUT_TRACK = {1: 3, 2: 4}
SITES = {1: 5, 2: 9}


def buffer(drive):
    return Stage(
        name=f"mcml_buf_{drive}",
        sites=SITES[drive],
        drive=drive,
        parts=(
            Part("LX", "load", "X", "VRFP", "VDD", "VDD"),
            Part("LXN", "load", "X_N", "VRFP", "VDD", "VDD"),
            Part("PA", "pair", "X_N", "A", "TAIL", "VSS"),
            Part("PAN", "pair", "X", "A_N", "TAIL", "VSS"),
            Part("T", "tail", "TAIL", "VRFN", "VSS", "VSS"),
        ),
        units=(
            Unit(("T",), 2),
            Unit(("PA", "PAN"), 0, over=(("T",),)),
            Unit(("LXN", "LX"), LOAD_COLUMN[drive]),
        ),
        pins={"A": 0, "A_N": 1, "X": OUTPUT_TRACK[drive], "X_N": OUTPUT_TRACK[drive] + 1},
    )


# LATCH
# The clock pair stands on the tail; the sampling and hold pairs share one Activ beside them, the hold
# pair's drains crossed so that each output's device takes the other output as its gate.
def latch():
    return Stage(
        name="mcml_dlat_1",
        sites=11,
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
            Unit(("T",), 2),
            Unit(("CK", "CKN"), 1, over=(("T",),)),
            Unit(("SD", "SDN", "HQN", "HQ"), 5),
            Unit(("LQN", "LQ"), 1),
        ),
        pins={"CLK": 0, "CLK_N": 1, "D": 2, "D_N": 3, "Q": 6, "Q_N": 7},
    )


STAGES = [buffer(1), buffer(2), latch()]


def cells(template):
    return {description.name: (lambda layout, t, description=description: stage.draw(layout, t, description))
            for description in STAGES}

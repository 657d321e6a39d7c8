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


STAGES = [buffer(1), buffer(2), latch()]


def cells(template):
    return {description.name: (lambda layout, t, description=description: stage.draw(layout, t, description))
            for description in STAGES}

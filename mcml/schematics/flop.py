def latch_stage(net, name, data, clock, out):
    """One latch of a flip-flop with its reset pair: transparent while clock[0] = 1, and RST = 1 pulls
    out[0] down with the whole tail current."""
    q, q_n = out
    sample, hold, common, tail = (f"{kind}{name}" for kind in ("S", "H", "C", "T"))

    # LOADS
    net.mos(f"L{name}", "load", q, "VRFP", "VDD", "VDD")
    net.mos(f"L{name}N", "load", q_n, "VRFP", "VDD", "VDD")

    # SAMPLING AND HOLD PAIRS
    net.mos(f"S{name}", "pair_upper", q_n, data[0], sample, "VSS")
    net.mos(f"S{name}N", "pair_upper", q, data[1], sample, "VSS")
    net.mos(f"H{name}", "pair_upper", q_n, q, hold, "VSS")
    net.mos(f"H{name}N", "pair_upper", q, q_n, hold, "VSS")

    # CLOCK PAIR
    net.mos(f"K{name}", "pair_lower", sample, clock[0], common, "VSS")
    net.mos(f"K{name}N", "pair_lower", hold, clock[1], common, "VSS")

    # RESET PAIR AND TAIL
    net.mos(f"B{name}", "reset_feed", common, "RB", tail, "VSS")
    net.mos(f"R{name}", "reset_pull", q, "RST", tail, "VSS")
    net.mos(f"T{name}", "tail", tail, "VRFN", "VSS", "VSS")


def dfr(net):
    # RESET DRIVE
    # Two inverters give RB a sharp edge whatever the edge at RESET_B, and RST follows RB through a third.
    net.mos("I1P", "switch_p", "R1", "RESET_B", "VDD", "VDD")
    net.mos("I1N", "switch_n", "R1", "RESET_B", "VSS", "VSS")
    net.mos("I2P", "switch_p", "RB", "R1", "VDD", "VDD")
    net.mos("I2N", "switch_n", "RB", "R1", "VSS", "VSS")
    net.mos("I3P", "switch_p", "RST", "RB", "VDD", "VDD")
    net.mos("I3N", "switch_n", "RST", "RB", "VSS", "VSS")

    # MASTER, TRANSPARENT WHILE CLK = 0
    latch_stage(net, "M", ("D", "D_N"), ("CLK_N", "CLK"), ("M", "M_N"))

    # SLAVE, TRANSPARENT WHILE CLK = 1
    latch_stage(net, "S", ("M", "M_N"), ("CLK", "CLK_N"), ("Q", "Q_N"))

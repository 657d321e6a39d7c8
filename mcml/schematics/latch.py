def latch(net):
    # LOADS
    net.mos("LQ", "load", "Q", "VRFP", "VDD", "VDD")
    net.mos("LQN", "load", "Q_N", "VRFP", "VDD", "VDD")

    # SAMPLING PAIR
    net.mos("SD", "pair_upper", "Q_N", "D", "SAMPLE", "VSS")
    net.mos("SDN", "pair_upper", "Q", "D_N", "SAMPLE", "VSS")

    # HOLD PAIR
    net.mos("HQ", "pair_upper", "Q_N", "Q", "HOLD", "VSS")
    net.mos("HQN", "pair_upper", "Q", "Q_N", "HOLD", "VSS")

    # CLOCK PAIR AND TAIL
    net.mos("CK", "pair_lower", "SAMPLE", "CLK", "TAIL", "VSS")
    net.mos("CKN", "pair_lower", "HOLD", "CLK_N", "TAIL", "VSS")
    net.mos("T", "tail", "TAIL", "VRFN", "VSS", "VSS")

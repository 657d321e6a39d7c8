def sleepbias(net):
    legs = net.device("ref_res").legs

    # SLEEP INVERTER
    net.mos("INVP", "switch_p", "SLEEP_N", "SLEEP", "VDD", "VDD")
    net.mos("INVN", "switch_n", "SLEEP_N", "SLEEP", "VSS", "VSS")

    # TAIL LINE
    net.mos("DIODE", "tail", "IREF", "IREF", "VSS", "VSS")
    net.mos("CLAMP", "switch_n", "IREF", "SLEEP", "VSS", "VSS")
    net.mos("PASS", "pass", "VRFN", "SLEEP", "IREF", "VRFN")
    net.mos("VRFNOFF", "switch_n", "VRFN", "SLEEP", "VSS", "VSS")

    # REPLICA AND REFERENCE
    # The replica pair and the reference branch's pair take SLEEP_N, so they are the series switches
    # that open both branches in sleep, and both tails see the same drain voltage as a gate's tail.
    net.mos("RLOAD", "load", "RLOW", "VRFP", "VDD", "VDD")
    net.mos("RPAIR", "pair", "RLOW", "SLEEP_N", "RTAIL", "VSS")
    net.mos("RTAIL", "tail", "RTAIL", "IREF", "VSS", "VSS")
    nodes = ["VDD"] + [f"REF{k}" for k in range(1, legs)] + ["VREF"]
    for k in range(legs):
        net.resistor(f"REF{k + 1}", "ref_res", nodes[k], nodes[k + 1], "VSS")
    net.mos("FPAIR", "pair", "VREF", "SLEEP_N", "FTAIL", "VSS")
    net.mos("FTAIL", "tail", "FTAIL", "IREF", "VSS", "VSS")

    # VRFP AMPLIFIER
    net.mos("AIN", "amp_in", "AP1", "RLOW", "ACS", "VSS")
    net.mos("AREF", "amp_in", "AP2", "VREF", "ACS", "VSS")
    net.mos("ATAIL", "amp_tail", "ACS", "IREF", "VSS", "VSS")
    net.mos("AP1", "amp_p", "AP1", "AP1", "VDD", "VDD")
    net.mos("AP2", "amp_p", "AP2", "AP2", "VDD", "VDD")
    net.mos("AUP", "amp_p", "VRFP", "AP1", "VDD", "VDD")
    net.mos("AP3", "amp_p", "AN1", "AP2", "VDD", "VDD")
    net.mos("AN1", "amp_n", "AN1", "AN1", "VSS", "VSS")
    net.mos("ADOWN", "amp_n", "VRFP", "AN1", "VSS", "VSS")
    net.mos("CAP", "comp_cap", "VDD", "VRFP", "VDD", "VDD")

    # VRFP IN SLEEP
    net.mos("VRFPOFF", "switch_n", "VRFP", "SLEEP", "VSS", "VSS")

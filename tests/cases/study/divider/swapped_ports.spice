* nokit flip-flop with D and CLK swapped
.subckt sg13g2_dfrbp_1 Q Q_N D CLK RESET_B VDD VSS
.ends

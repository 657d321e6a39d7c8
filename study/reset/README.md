# Reset of mcml_dfr_1

Each latch of the flip-flop steers its own tail with a rail-driven pair. The feed switch (gate RB)
passes the tail current to the clock pair, and the pull switch (gate RST) pulls Q down with it while
RESET_B is low. `release.py` holds the two figures that signoff does not simulate again in this form:
the feed switch's drop by hand, and the reset bench over mismatch.

    python3 study/reset/release.py          # after a signoff run; writes release_mismatch.csv

## Feed switch by hand

The switch alone (`reset_feed`, gate at VDD, source at the tail's drain voltage) is run at slow with
10 mV across it, which gives its on-resistance. The tail current times that resistance is the hand
figure for the drop, and the common node's voltage less that drop is the hand figure for the tail's
VDS. Both sit beside the margin bench (`benches/dfr_margin.sp`, state CLK = 1 and D = 1) of the signoff
run of 2026-12-20 23:06 UTC. The extraction is capacitance only, so these DC figures are those of the
schematic too.

| Figure | By hand | Margin bench |
|---|---|---|
| Feed switch on-resistance | 3.67 kOhm | |
| Drop across the feed switch | 73.5 mV | 93.7 mV |
| Master tail VDS | 0.365 V | 0.344 V |

The hand drop is 0.78 of the bench's, because the switch's resistance rises with its drop in triode
and the tail carries its bias-line current rather than exactly IB. A factor of two either way would
put it at 47 or 187 mV, so the bench's figure is held to the switch it names. The tail keeps 99 mV of
VDS - VDSAT at slow (`spec:dfr_tail_margin`).

## Release over mismatch

`release.py` runs `signoff sim signoff/mcml.toml dfr_reset --corner slow_1p08V_125C --samples 12` on
the extracted cell and writes one row a sample to `release_mismatch.csv`, which the datasheet reads.
The run of 2026-12-20 23:13 UTC (its figures are in the datasheet of `mcml_dfr_1`) gave no sample of Q on the wrong
side of mid-swing in any seed, but in every seed some samples inside the window and a least hold
differential near zero with the kit inverter's edge. That least comes at the release 1 ns before a
CLK rise: the master starts to follow D only about 0.5 ns after RESET_B crosses mid-supply, and at the
clock's crossing it has just passed mid-swing, so the clock edge catches it undecided and it resolves
late. Release then needs more than 1 ns before a clock edge at slow; the remedies are in
`doc/design_review.rst`, row F.13.

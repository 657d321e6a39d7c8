# Sizing of the gates and the bias cell

The chosen sizes live in `tech/slice.toml` under `[devices]`, and the scripts here read them from there.
Every script runs ngspice 45 with the kit's `cornerMOSlv.lib` sections at tt (25 °C, 1.20 V), ss
(125 °C, 1.08 V) and ff (−40 °C, 1.32 V), one thread per run, and keeps its runs under the folder it is
given. A script stops with one line when a bench is given a parameter that it does not define, or when
ngspice prints a figure line that does not hold one finite number. `stage.py` writes the trial netlists
that the pair sweep, the divider and the mismatch run share: templates with resized roles, the two kinds
of outside reference, a two-level AND stage (`and2`) and a latch (`dlat`, the schematic of
`mcml_dlat_1` from `mcml/schematics/latch.py`), all on the real bias cell.
`review_probes.py` holds the probes that `doc/design_review.rst` quotes.

Unless a table says otherwise, the outside reference is the one of the benches and of the signoff
fixture: `vref` of `tech/slice.toml` over an rppd resistor of the bias cell's reference construction,
mirrored into IREF, with typical resistors (`res_typ`). Every run here is on the schematic.

## Gate

The tail and the load were sized with `buf_sizing.py`. The tail takes 20 µA from a diode of its own
size, and VRFP is set so that the on side sits exactly 0.30 V below VDD, as the replica in the bias
cell does. Margins are VDS − VDSAT from the PSP model. The pair has since been narrowed to 0.75 µm by
the pair sweep below. With the committed sizes, `python3 study/sizing/buf_sizing.py build/buf_sizing`
gives:

| Role | Device | W / L (µm) | Fingers |
|---|---|---|---|
| pair | `sg13_lv_nmos` | 0.75 / 0.13 | 1 |
| tail | `sg13_lv_nmos` | 2.0 / 0.5 | 2 |
| load | `sg13_lv_pmos` | 0.5 / 0.2 | 1 |

| Corner | VRFP (V) | Swing (V) | Steered share | Tail current (µA) | Pair margin (mV) | Tail margin (mV) | Load VDSAT − VSD (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.317 | 0.298 | 98.9 % | 20.2 | 199 | 300 | 96 |
| ss | 0.149 | 0.296 | 97.9 % | 19.0 | 181 | 130 | 151 |
| ff | 0.496 | 0.299 | 99.3 % | 21.7 | 193 | 458 | 59 |

The inputs of this script sit at VDD and VDD − 0.30 V. The first template values (load 0.5 / 0.5)
could not carry 20 µA at 0.30 V at tt or ss even with VRFP at 0 V, so we shortened the load to 0.2 µm.
The load stays in triode at every corner, with the least room at ff. A 1.0 µm tail left only 15 mV of
tail margin at ss, so the tail became 2.0 / 0.5, which also keeps the mirror within 10 % of IREF at all
three corners.

### Drive 2

`mcml_buf_2` doubles the loads and the tail by fingers of the x1 finger width (`scale = "fingers"` in
`tech/slice.toml`). The first drive-2 cell doubled the widths instead, so each load was one 1.0 µm
finger and the tail had 2 µm fingers. `python3 study/sizing/review_probes.py drive2 build/drive2`
runs `benches/buf_levels.sp` on the schematics with both sizings of `mcml_buf_2`. The bench drives the
inputs at the worst levels of the output window, so the swing is the one that a buffer restores from
the weakest legal input:

| `mcml_buf_2` sizing | Corner | x2 swing (V) | x1 swing (V) | x2 tail (µA) |
|---|---|---|---|---|
| committed (fingers) | tt | 0.244 | 0.239 | 40.3 |
| committed (fingers) | ss | 0.234 | 0.229 | 37.5 |
| committed (fingers) | ff | 0.254 | 0.250 | 43.5 |
| old (width) | tt | 0.296 | 0.239 | 42.9 |
| old (width) | ss | 0.275 | 0.229 | 40.1 |
| old (width) | ff | 0.311 | 0.250 | 45.4 |

The old tail carries 6 % more current at tt, but the one-finger load is more resistive than two
0.5 µm fingers, so most of the excess swing comes from the load.

## Pair widths

The two-level stage (`and2`, A on `pair_upper`, B on `pair_lower`) and the buffer's `pair` were sized by
`pair_sweep.py`. Every candidate is an `sg13_lv_nmos` of L = 0.13 µm with one finger. We tried
`pair_upper` of 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0 and 6.0 µm against `pair_lower` of 1.0, 1.5, 2.0,
2.5, 3.0 and 4.0 µm, and buffer pairs of 0.5, 0.75, 1.0, 1.5 and 2.0 µm.

The script writes one deck for each corner (tt, ss, ff), resistor corner (`res_typ`, `res_bcs`,
`res_wcs`) and outside reference (rppd, constant current), 18 in all, two at a time. Each deck holds the
committed `mcml_sleepbias` and every candidate twice, as its own subcircuit:

- a window copy, whose inputs are ideal sources at the worst levels of the output window (high at
  VDD − 0.03 V, low at VDD − 0.24 V). It gives VOH and VOL below VDD and the steered share, the current of
  the conducting lower device (the conducting pair device of a buffer) over the tail current.
- a copy driven by two committed x1 buffers, whose own inputs sit at VDD and VDD − 0.30 V. It gives
  VDS − VDSAT (PSP `vds` − `vdss`) of the conducting upper device and of the tail. For the AND the upper
  device is judged only while B is high, because with B low the lower pair carries the current past the
  upper pair.

The decks are DC only. Each runs `op` in the four input states of the AND (the buffers follow A, so they
see both of theirs) and keeps the worst figure over the states. A run that prints a garbled figure or
leaves one out fails with the name of its log.

### Bars

| Bar | Figure | Limit | Conditions | Decides |
|---|---|---|---|---|
| Window | VOH below VDD | ≤ 30 mV | tt and ss, rppd reference, every resistor corner | yes |
| Window | VOL below VDD | ≥ 240 mV | tt and ss, rppd reference, every resistor corner | yes |
| Margin | VDS − VDSAT, conducting upper device and tail | ≥ 50 mV | ss, rppd reference, every resistor corner | yes |
| Window, current | as the window | | tt and ss, constant current | no |
| Margin, current | as the margin | | ss, constant current | no |
| Window ff, margin ff | as above | | ff, both references | no |

ngspice stops an operating point once node voltages move by less than RELTOL times their size (its
default RELTOL of 1e-3, about 1.1 to 1.3 mV here), so a figure within RELTOL times VDD of a bar meets
it only within the solver's tolerance. The sweep counts such a figure as undecided, which is a miss. We
take the narrowest candidate that meets every deciding bar, that is the least `pair_upper` +
`pair_lower`, and on a tie the narrower `pair_upper`.

### Two-level stage

From `python3 study/sizing/pair_sweep.py build/sweep --divider`, with the committed template (the
buffer pair of 0.75 µm in the bias cell's replica and in the driving buffers). VOH, VOL and the share are
the worst over tt and ss with the rppd reference at the three resistor corners, and the margins the
least over the three resistor corners at ss. The toggle rates come from `divider.toggle_rate` (below).
A rate given as < 0.1 did not divide at the lower bound of the search.

| W upper / lower (µm) | VOH, worst (mV) | VOL, least (mV) | Steered share, least | Upper margin, ss (mV) | Tail margin, ss (mV) | Window | Margin | Window, current | Margin, current | Window ff | Margin ff | Toggle rate, tt (GHz) | Toggle rate, ss (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1/1 | 52.9 | 179.7 | 78.2 % | 178.2 | 77.1 | miss | pass | miss | pass | miss | pass | < 0.1 | < 0.1 |
| 1/1.5 | 56.2 | 179.5 | 77.0 % | 172.3 | 101.8 | miss | pass | miss | pass | miss | pass | < 0.1 | < 0.1 |
| 1.5/1 | 42.4 | 198.7 | 82.2 % | 147.8 | 94.5 | miss | pass | miss | pass | miss | pass | 1.84 | 1.35 |
| 1/2 | 60.3 | 176.0 | 75.2 % | 168.7 | 115.1 | miss | pass | miss | pass | miss | pass | < 0.1 | < 0.1 |
| 1.5/1.5 | 42.3 | 204.6 | 82.7 % | 140.9 | 123.8 | miss | pass | miss | pass | miss | pass | 2.03 | 1.49 |
| 2/1 | 37.2 | 208.8 | 84.2 % | 127.6 | 103.7 | miss | pass | miss | pass | miss | pass | 1.71 | 1.30 |
| 1/2.5 | 64.6 | 171.3 | 73.2 % | 166.2 | 123.6 | miss | pass | miss | pass | miss | pass | < 0.1 | < 0.1 |
| 1.5/2 | 43.6 | 205.5 | 82.2 % | 137.0 | 140.0 | miss | pass | miss | pass | miss | pass | 2.10 | 1.55 |
| 2/1.5 | 35.5 | 218.5 | 85.4 % | 119.9 | 136.1 | miss | pass | miss | pass | miss | pass | 1.90 | 1.55 |
| 2.5/1 | 34.2 | 215.1 | 85.3 % | 112.4 | 109.4 | miss | pass | miss | pass | miss | pass | 1.49 | 1.22 |
| 1/3 | 69.1 | 166.2 | 71.2 % | 164.1 | 129.7 | miss | pass | miss | pass | miss | pass | < 0.1 | < 0.1 |
| 1.5/2.5 | 45.6 | 204.0 | 81.3 % | 134.4 | 150.3 | miss | pass | miss | pass | miss | pass | 2.10 | 1.55 |
| 2/2 | 35.3 | 222.3 | 85.6 % | 115.4 | 154.6 | miss | pass | miss | pass | miss | pass | 1.97 | 1.60 |
| 2.5/1.5 | 31.5 | 227.0 | 86.9 % | 104.2 | 143.8 | miss | pass | miss | pass | miss | pass | 1.66 | 1.40 |
| 3/1 | 32.2 | 219.3 | 86.0 % | 100.3 | 113.2 | miss | pass | miss | pass | miss | pass | 1.30 | 1.10 |
| 1.5/3 | 48.0 | 201.3 | 80.2 % | 132.5 | 157.4 | miss | pass | miss | pass | miss | pass | 2.10 | 1.55 |
| 2/2.5 | 36.1 | 223.2 | 85.4 % | 112.5 | 166.4 | miss | pass | miss | pass | miss | pass | 1.97 | 1.60 |
| 2.5/2 | 30.6 | 232.9 | 87.6 % | 99.3 | 163.9 | miss | pass | miss | pass | miss | pass | 1.71 | 1.44 |
| 3/1.5 | 29.0 | 232.8 | 87.9 % | 91.7 | 149.0 | miss | pass | miss | pass | miss | pass | 1.49 | 1.26 |
| 3.5/1 | 30.8 | 222.3 | 86.5 % | 90.2 | 115.9 | miss | pass | miss | pass | miss | pass | 1.18 | 0.99 |
| 1/4 | 77.8 | 156.0 | 67.3 % | 160.7 | 138.1 | miss | pass | miss | pass | miss | pass | < 0.1 | < 0.1 |
| 2/3 | 37.3 | 222.5 | 84.9 % | 110.4 | 174.7 | miss | pass | miss | pass | miss | pass | 1.97 | 1.60 |
| 2.5/2.5 | 30.5 | 235.5 | 87.7 % | 96.1 | 177.1 | miss | pass | miss | pass | pass | pass | 1.77 | 1.49 |
| 3/2 | 27.5 | 240.0 | 88.8 % | 86.5 | 170.3 | miss | pass | miss | pass | pass | pass | 1.55 | 1.30 |
| 3.5/1.5 | 27.2 | 236.9 | 88.6 % | 81.3 | 152.8 | miss | pass | miss | pass | pass | pass | 1.30 | 1.14 |
| 4/1 | 29.8 | 224.6 | 86.9 % | 81.4 | 118.0 | miss | pass | miss | pass | miss | pass | 1.06 | 0.93 |
| 1.5/4 | 53.4 | 194.1 | 77.8 % | 129.8 | 166.8 | miss | pass | miss | pass | miss | pass | 2.03 | 1.30 |
| 2.5/3 | 31.1 | 236.2 | 87.5 % | 93.7 | 186.4 | miss | pass | miss | pass | pass | pass | 1.77 | 1.49 |
| 3/2.5 | 27.0 | 243.8 | 89.2 % | 83.0 | 184.5 | pass | pass | miss | pass | pass | pass | 1.55 | 1.35 |
| 3.5/2 | 25.4 | 245.1 | 89.7 % | 75.9 | 175.0 | pass | pass | miss | miss | pass | pass | 1.40 | 1.18 |
| 4/1.5 | 25.9 | 240.1 | 89.1 % | 72.4 | 155.6 | miss | pass | miss | miss | pass | pass | 1.18 | 1.03 |
| 2/4 | 40.6 | 218.3 | 83.3 % | 107.4 | 185.6 | miss | pass | miss | pass | miss | pass | 1.90 | 1.55 |
| 3/3 | 27.1 | 245.6 | 89.2 % | 80.4 | 194.6 | pass | pass | miss | miss | pass | pass | 1.55 | 1.35 |
| 3.5/2.5 | 24.6 | 249.8 | 90.2 % | 72.2 | 189.9 | pass | pass | miss | miss | pass | pass | 1.40 | 1.22 |
| 4/2 | 23.9 | 249.0 | 90.3 % | 66.8 | 178.5 | pass | pass | miss | miss | pass | pass | 1.26 | 1.06 |
| 5/1 | 28.3 | 228.0 | 87.5 % | 67.0 | 121.1 | miss | pass | miss | miss | miss | pass | 0.89 | 0.78 |
| 2.5/4 | 33.1 | 234.4 | 86.6 % | 90.4 | 198.6 | miss | pass | miss | pass | pass | pass | 1.77 | 1.49 |
| 3.5/3 | 24.5 | 252.4 | 90.3 % | 69.4 | 200.8 | pass | pass | pass | miss | pass | pass | 1.40 | 1.22 |
| 4/2.5 | 22.9 | 254.3 | 90.9 % | 62.9 | 194.1 | pass | pass | pass | miss | pass | miss | 1.26 | 1.10 |
| 5/1.5 | 24.1 | 244.5 | 89.8 % | 57.6 | 159.7 | pass | pass | miss | miss | pass | pass | 0.99 | 0.86 |
| 3/4 | 28.3 | 245.8 | 88.7 % | 76.8 | 208.1 | pass | pass | miss | miss | pass | pass | 1.60 | 1.35 |
| 4/3 | 22.5 | 257.6 | 91.1 % | 60.0 | 205.5 | pass | pass | pass | miss | pass | miss | 1.30 | 1.10 |
| 5/2 | 21.8 | 254.4 | 91.1 % | 51.8 | 183.5 | pass | pass | pass | miss | pass | miss | 1.03 | 0.93 |
| 6/1 | 27.3 | 230.4 | 87.9 % | 55.2 | 123.3 | miss | pass | miss | miss | miss | pass | 0.78 | 0.68 |
| 3.5/4 | 25.1 | 254.1 | 90.1 % | 65.5 | 215.4 | pass | pass | pass | miss | pass | miss | 1.44 | 1.22 |
| 5/2.5 | 20.6 | 260.6 | 91.8 % | 47.7 | 200.0 | pass | miss | pass | miss | pass | miss | 1.06 | 0.93 |
| 6/1.5 | 22.9 | 247.6 | 90.3 % | 45.7 | 162.5 | pass | miss | miss | miss | pass | miss | 0.86 | 0.75 |
| 4/4 | 22.7 | 260.4 | 91.1 % | 55.8 | 221.0 | pass | pass | pass | miss | pass | miss | 1.30 | 1.14 |
| 5/3 | 19.9 | 264.7 | 92.2 % | 44.6 | 212.2 | pass | miss | pass | miss | pass | miss | 1.10 | 0.96 |
| 6/2 | 20.5 | 258.0 | 91.7 % | 39.7 | 186.9 | pass | miss | pass | miss | pass | miss | 0.89 | 0.81 |
| 6/2.5 | 19.1 | 264.8 | 92.4 % | 35.4 | 204.0 | pass | miss | pass | miss | pass | miss | 0.93 | 0.81 |
| 5/4 | 19.6 | 269.2 | 92.5 % | 40.0 | 229.3 | pass | miss | pass | miss | pass | miss | 1.10 | 0.96 |
| 6/3 | 18.3 | 269.5 | 92.9 % | 32.2 | 216.8 | pass | miss | pass | miss | pass | miss | 0.93 | 0.84 |
| 6/4 | 17.7 | 275.0 | 93.3 % | 27.3 | 234.9 | pass | miss | pass | miss | pass | miss | 0.96 | 0.84 |

The same run gave 3.64 GHz at tt and 2.25 GHz at ss for the kit's `sg13g2_dfrbp_1` as a divide-by-two.

The window decides the narrow end. With 0.21 V between its inputs, a narrow lower pair steers too little
of the tail current away from the off side, so VOL falls short, and a narrow upper pair lets VOH sag.
VOL at ss is the last figure to pass. The margin decides the wide end, because a wider upper pair needs
less VGS, so its source rises and its VDS shrinks. Candidates with a 5 or 6 µm upper pair keep less than
50 mV on the upper device at ss.

We chose **`pair_upper` 3.0 µm, `pair_lower` 2.5 µm**. The deciding rows, from the same run:

| W (µm) | Total W (µm) | Row | Bars missed | Worst miss of each figure |
|---|---|---|---|---|
| 1/4 | 5 | narrower | window | window: ss/bcs/rppd VOH 77.8 mV, ss/wcs/rppd VOL 156.0 mV (12 in all) |
| 2/3 | 5 | narrower | window | window: ss/wcs/rppd VOL 222.5 mV, ss/bcs/rppd VOH 37.3 mV (9 in all) |
| 2.5/2.5 | 5 | narrower | window | window: ss/wcs/rppd VOL 235.5 mV, ss/bcs/rppd VOH 30.5 mV (4 in all) |
| 3/2 | 5 | narrower | window | window: ss/wcs/rppd VOL 240.0 mV (within the solver's tolerance) (1 in all) |
| 3.5/1.5 | 5 | narrower | window | window: ss/wcs/rppd VOL 236.9 mV (2 in all) |
| 4/1 | 5 | narrower | window | window: ss/wcs/rppd VOL 224.6 mV, ss/bcs/rppd VOH 29.8 mV (within the solver's tolerance) (7 in all) |
| 1.5/4 | 5.5 | narrower | window | window: ss/bcs/rppd VOH 53.4 mV, ss/wcs/rppd VOL 194.1 mV (12 in all) |
| 2.5/3 | 5.5 | narrower | window | window: ss/wcs/rppd VOL 236.2 mV, ss/bcs/rppd VOH 31.1 mV (4 in all) |
| 3/2.5 | 5.5 | chosen | none | — |

3.0/2.0 has the same total width as the narrower rows and meets VOL at ss and `res_wcs` by 15 µV
(240.015 mV in `build/sweep/worst.csv`), inside the solver's tolerance. 3.0/2.5 meets it by 3.8 mV.
Its toggle rate of 1.55 GHz at tt and 1.35 GHz at ss is 43 % and 60 % of the kit flip-flop's. With the
constant-current reference it misses the window at `res_bcs`, as every candidate narrower than 4/2.5
does, because the swing then follows the rppd corner.

3.0/2.5 at every condition, from the same run:

| Corner | Resistor | Reference | VOH (mV) | VOL (mV) | Swing (mV) | Steered share | Upper margin (mV) | Tail margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | typ | rppd | 14.9 | 259.1 | 244.2 | 93.0 % | 112.5 | 363.1 |
| tt | typ | current | 14.9 | 259.1 | 244.2 | 93.0 % | 112.5 | 363.0 |
| tt | bcs | rppd | 16.9 | 257.3 | 240.4 | 92.4 % | 118.3 | 350.2 |
| tt | bcs | current | 14.2 | 240.2 | 226.0 | 93.1 % | 143.9 | 364.9 |
| tt | wcs | rppd | 13.4 | 260.9 | 247.5 | 93.5 % | 106.8 | 374.2 |
| tt | wcs | current | 15.5 | 276.7 | 261.1 | 92.9 % | 79.6 | 361.2 |
| ss | typ | rppd | 24.2 | 245.0 | 220.8 | 89.9 % | 85.1 | 200.3 |
| ss | typ | current | 24.8 | 247.6 | 222.9 | 89.8 % | 80.8 | 197.5 |
| ss | bcs | rppd | 27.0 | 248.5 | 221.4 | 89.2 % | 83.0 | 184.5 |
| ss | bcs | current | 23.8 | 234.3 | 210.4 | 89.9 % | 105.2 | 199.6 |
| ss | wcs | rppd | 22.0 | 243.8 | 221.9 | 90.5 % | 83.2 | 213.6 |
| ss | wcs | current | 25.6 | 261.3 | 235.6 | 89.7 % | 53.0 | 195.3 |
| ff | typ | rppd | 10.2 | 276.8 | 266.5 | 94.7 % | 100.9 | 518.4 |
| ff | typ | current | 10.1 | 275.6 | 265.5 | 94.8 % | 102.9 | 519.3 |
| ff | bcs | rppd | 11.9 | 272.9 | 261.1 | 94.1 % | 107.9 | 506.6 |
| ff | bcs | current | 9.7 | 254.3 | 244.6 | 94.9 % | 138.1 | 520.9 |
| ff | wcs | rppd | 9.0 | 280.3 | 271.4 | 95.2 % | 94.2 | 528.7 |
| ff | wcs | current | 10.5 | 295.4 | 284.9 | 94.7 % | 66.4 | 517.6 |

### Buffer

From the same run, with the figures taken as for the AND:

| W pair (µm) | VOH, worst (mV) | VOL, least (mV) | Steered share, least | Pair margin, ss (mV) | Tail margin, ss (mV) | Window | Margin | Window, current | Margin, current | Window ff | Margin ff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 25.2 | 223.0 | 87.1 % | 240.5 | 64.0 | miss | pass | miss | pass | miss | pass |
| 0.75 | 19.8 | 245.3 | 90.0 % | 195.4 | 113.1 | pass | pass | miss | pass | miss | pass |
| 1 | 16.0 | 261.4 | 92.0 % | 165.8 | 145.3 | pass | pass | pass | pass | pass | pass |
| 1.5 | 11.5 | 282.3 | 94.3 % | 127.2 | 186.4 | pass | pass | pass | pass | pass | pass |
| 2 | 9.2 | 295.0 | 95.5 % | 101.5 | 212.8 | pass | pass | pass | pass | pass | pass |

The narrowest pair that meets the bars is 0.75 µm, which passes VOL at ss by 5.3 mV. 0.5 µm misses the
window at every tt and ss condition. The earlier 1.0 µm passes every bar, the non-deciding ones
included, with 21.4 mV to spare on VOL.

| W (µm) | Total W (µm) | Row | Bars missed | Worst miss of each figure |
|---|---|---|---|---|
| 0.5 | 0.5 | narrower | window | window: ss/wcs/rppd VOL 223.0 mV (6 in all) |
| 0.75 | 0.75 | chosen | none | — |

| Corner | Resistor | Reference | VOH (mV) | VOL (mV) | Swing (mV) | Steered share | Upper margin (mV) | Tail margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | typ | rppd | 12.5 | 251.9 | 239.4 | 92.9 % | 207.3 | 298.6 |
| tt | typ | current | 12.5 | 251.9 | 239.4 | 92.9 % | 207.3 | 298.6 |
| tt | bcs | rppd | 14.2 | 250.9 | 236.7 | 92.2 % | 213.1 | 283.9 |
| tt | bcs | current | 11.9 | 234.2 | 222.3 | 93.0 % | 237.3 | 301.6 |
| tt | wcs | rppd | 11.1 | 253.1 | 242.0 | 93.5 % | 202.1 | 311.3 |
| tt | wcs | current | 13.0 | 268.3 | 255.3 | 92.8 % | 177.8 | 295.9 |
| ss | typ | rppd | 17.5 | 246.6 | 229.0 | 90.8 % | 198.2 | 131.1 |
| ss | typ | current | 18.0 | 249.3 | 231.3 | 90.7 % | 194.3 | 127.8 |
| ss | bcs | rppd | 19.8 | 250.2 | 230.4 | 90.0 % | 197.5 | 113.1 |
| ss | bcs | current | 17.3 | 235.6 | 218.3 | 90.8 % | 217.5 | 130.7 |
| ss | wcs | rppd | 15.7 | 245.3 | 229.6 | 91.5 % | 195.4 | 146.2 |
| ss | wcs | current | 18.6 | 263.2 | 244.5 | 90.5 % | 168.9 | 124.8 |
| ff | typ | rppd | 10.4 | 260.0 | 249.6 | 93.7 % | 184.3 | 455.5 |
| ff | typ | current | 10.3 | 258.9 | 248.7 | 93.8 % | 186.1 | 456.6 |
| ff | bcs | rppd | 11.9 | 257.9 | 246.0 | 93.1 % | 190.6 | 441.9 |
| ff | bcs | current | 9.8 | 240.6 | 230.8 | 93.9 % | 218.6 | 459.3 |
| ff | wcs | rppd | 9.1 | 262.1 | 253.0 | 94.3 % | 178.8 | 467.4 |
| ff | wcs | current | 10.6 | 275.6 | 265.0 | 93.7 % | 154.8 | 454.2 |

The replica pair of `mcml_sleepbias` is of the `pair` role too, so the choice feeds back into the bias
cell. This run has 0.75 µm in the replica and in the drivers, and it chooses the same 0.75 µm buffer
pair and 3.0/2.5 stage that the template holds. An earlier run of the script with 1.0 µm there, before
the tolerance rule, chose the same sizes, and VOL of the narrower replica is about 3 mV deeper.

### Swing spread

The swing below is the one a gate delivers when its inputs sit at the window's worst levels, the least
over its input states, at ss. It is therefore smaller than the 0.30 V that the bias cell sets with fully
steered inputs. From the same run (`study/sizing/swing_spread.csv` holds it for the bias cell's
datasheet):

| Cell | Reference | bcs (mV) | typ (mV) | wcs (mV) |
|---|---|---|---|---|
| `buf_p075` | rppd | 230.4 | 229.0 | 229.6 |
| `buf_p075` | current | 218.3 | 231.3 | 244.5 |
| `and2_u30_l25` | rppd | 221.4 | 220.8 | 221.9 |
| `and2_u30_l25` | current | 210.4 | 222.9 | 235.6 |

With the rppd reference the swing moves by at most 1.4 mV over the resistor corners. With a constant
current it spreads by 25 to 26 mV, which is why only the rppd reference may decide.

### Run time

The 18 sweep decks took 125 s, two at a time, and the 18 decks of the chosen sizes 6 s. The toggle rates
of the 54 AND candidates at tt and ss and of the kit flip-flop took 815 s, for 15 min 46 s in all.

### Divide-by-two toggle rate

`divider.py` measures how fast two `dlat` stages of a trial template can divide a clock by two. The
master is transparent while CLK is low and the slave while CLK is high, and the master's D pair takes
the slave's Q_N and Q, so the loop inverts once. Each of the four latch outputs carries 1 fF to VSS.
The stages run on the real `mcml_sleepbias`, fed by the rppd reference at typical resistance. The
clock is an ideal complementary pair between the worst levels of the output window (VDD − 0.24 V and
VDD − 0.03 V), so the clock pair (`pair_lower`) steers no better than it would from the weakest legal
driver. Both clock lines cross at mid-window.

The clock ramps take a quarter period, but never more than 250 ps. Longer ramps keep both latches
partly transparent for longer than the loop delay, so a divider with a weak clock pair then races
through during the ramp at low rates even though it divides at higher ones. With uncapped ramps,
2 / 0.13 over 1 / 0.13 toggled several times per period at 0.1 GHz and passed from 0.3 GHz up. The
edges of an MCML gate's own outputs are of the same order as 250 ps.

The latches start from `.ic` on their outputs (slave Q high, master Q low, a full swing apart), which
is the state that the first half period would leave. The first 8 clock periods are not judged. Over
the next 8, counted from the rising crossings of CLK, the slave passes when:

- Q − Q_N changes sign exactly once between each pair of rising crossings, and
- Q and Q_N each swing at least 0.21 V peak to peak.

The transient step is limited to a hundredth of the clock period, so every run takes the same number
of steps and the result does not depend on the host. Halving or doubling that limit moved no pass or
fail at the bracket of 4 / 0.13 over 2 / 0.13 or of the kit's flip-flop at tt. ngspice writes the
slave outputs with `wrdata`, and the judge works on the vectors in Python, so the tests feed it
synthetic waveforms.

The toggle rate is the highest passing rate of a geometric bisection between 0.1 and 8 GHz in 7
steps, which leaves a bracket of 3.5 %, and the figure is its passing end. The lower bound must pass
and the upper must fail. Otherwise the result is undecided, and `toggle_rate` raises `OutOfRange`
(a `SpiceError`), as it does for any run that cannot be read. The bisection assumes that a divider
that passes at one rate passes at every lower rate. A scan of 4 / 0.13 over 2 / 0.13 at 21 rates
from 0.1 to 8 GHz showed a single change from pass to fail at tt and at ss. One bisection is 9 runs
of about 2 s each, so a call takes about 20 s.

For comparison, the kit's `sg13g2_dfrbp_1` is wired the same way (Q_N to D, 1 fF on Q) with a
rail-to-rail clock of the same shape. Its RESET_B is held low through the operating point and
released before the first clock edge, because the slave loop has no defined state at DC. It passes
when Q crosses VDD / 2 once per period and swings at least 80 % of VDD.

From `python3 study/sizing/divider.py build/divider 1.0 1.0 2.0 1.0 2.0 2.0 4.0 2.0 3.0 2.5`
(committed bias cell and reference):

| Latch | pair_upper W / L (µm) | pair_lower W / L (µm) | tt (GHz) | ss (GHz) |
|---|---|---|---|---|
| `dlat` | 1 / 0.13 | 1 / 0.13 | < 0.1 | < 0.1 |
| `dlat` | 2 / 0.13 | 1 / 0.13 | 1.71 | 1.30 |
| `dlat` | 2 / 0.13 | 2 / 0.13 | 1.97 | 1.60 |
| `dlat` | 4 / 0.13 | 2 / 0.13 | 1.26 | 1.06 |
| `dlat` | 3 / 0.13 | 2.5 / 0.13 | 1.55 | 1.35 |
| `sg13g2_dfrbp_1` | | | 3.64 | 2.25 |

Pairs of 1 / 0.13 at both levels do not divide at all with the clock at the window edges. The slave
loses its state within a few ns of the first hold phase, so the outputs settle at the symmetric
point. With 2 µm upper pairs the divider works at every rate up to its limit, and above that limit
it fails first on swing, not on a missing toggle. Wider upper pairs slow it down again, because the
upper pairs add their gate and drain capacitance to every output. Earlier review probes gave about 1 GHz at tt for 4 / 0.13 over
2 / 0.13, and about 3 GHz (tt) and 2 GHz (ss) for `sg13g2_dfrbp_1`, close to the figures here. They
also gave about 2 GHz for 1 / 0.13 pairs, which this bench does not reproduce because its clock stays
at the window edges.

### Mismatch at the slow corner

`study/sizing/mismatch.py` checks the output window under device mismatch. Each sample is one ngspice
run at ss (125 °C, 1.08 V) with the kit's `mos_ss_mismatch` section, `res_typ`, the rppd reference
and the awake `mcml_sleepbias`. The bias cell drives one `and2` and one `mcml_buf_1`, and every CML
input sits at the worst level of the window in `tech/slice.toml` (high at VDD − 0.03 V, low at
VDD − 0.24 V). The run takes one operating point per `and2` state (a1b1, a1b0, a0b1, a0b0), and the
buffer takes its two states on the first two. A sample holds the window when every high output is
within 0.03 V of VDD and every low output is at least 0.24 V below VDD, each by more than the solver's
tolerance (RELTOL times VDD, as in the sweep). A sample whose run failed, or whose output lacks a
figure or holds one that does not parse, fails. Every count below comes from runs under
`build/mismatch/` with this rule.

```
python3 study/sizing/mismatch.py OUT [role=w | role=w/l | XMNAME=w/l | vref=V ...] [--samples 30] [--attribute] [--loop]
```

`role=...` resizes a template role through `stage.trial`. `XMNAME=w/l` resizes one device by its
instance name, in whichever cell holds it. `vref=V` replaces the outside reference voltage. Sigma is
the sample standard deviation over the seeds. With 30 samples a sigma is known to about ±13 %, so
rows that differ by less than that are not told apart. Levels are given in mV below VDD.

#### Seeds

Sample N runs with seed N, through the `.option seed=N` line that `stage.header` writes. ngspice 45
takes this option before it expands the subcircuits, and the kit's `agauss()` draws (w, l, delvto and
factuo of each device) are made during that expansion, in netlist order. Every run prints the drawn
delvto and factuo of all 34 MOS devices. Seed 1 run a second time repeats all 80 figures, and seeds 1
and 2 differ in all 68 draws. A deck without a seed draws differently on every run.

#### Mismatch on some devices

In ngspice 45 a device with `mm_ok=0` takes no random numbers at all. With `stage.without_mismatch`
alone, every later device therefore gets the draws of the device before it, and the samples are no
longer the same samples. `mismatch.isolate` places a twin after every quiet device, with mismatch on
and every terminal on ground, and the twin takes those draws. Each attribution run is checked against
the run with mismatch on every device: the varied devices must have drawn the same values, and the
quiet ones none (delvto 0, factuo 1). `tests/test_mismatch.py` shows both effects on a three-device
deck.

The groups are named by instance. The gate groups cover the `and2` and the buffer:

| Group | Devices |
|---|---|
| ota | XMAIN XMAREF XMATAIL XMAP1 XMAP2 XMAUP XMAP3 XMAN1 XMADOWN |
| replica | XMRLOAD XMRPAIR XMRTAIL XMFPAIR XMFTAIL |
| diode | XMDIODE |
| loads | XMLY XMLYN XMLX XMLXN |
| pairs | XMUA XMUAN XMLB XMLBN XMPA XMPAN |
| tail | XMT |
| switches | XMINVP XMINVN XMCLAMP XMPASS XMVRFNOFF XMCAP XMVRFPOFF |

#### Committed sizes

`python3 study/sizing/mismatch.py build/mismatch/committed --attribute` runs the template as
committed, with the pairs from `study/sizing/pair_sweep.py`. 9 of 30 samples hold the window.

| State | VOL, no mismatch | VOL mean | VOL sigma | Swing mean | Swing sigma |
|---|---|---|---|---|---|
| and2_a1b1 | 245.0 | 251.2 | 26.7 | 226.4 | 25.9 |
| and2_a1b0 | 318.0 | 329.4 | 56.8 | 326.0 | 55.9 |
| and2_a0b1 | 299.2 | 305.4 | 45.1 | 299.5 | 44.0 |
| and2_a0b0 | 330.5 | 343.4 | 61.3 | 343.2 | 60.6 |
| buf_a1 | 246.5 | 252.3 | 24.6 | 235.3 | 24.6 |
| buf_a0 | 246.5 | 250.5 | 32.5 | 231.6 | 33.6 |

| Figure | Least (seed, state) | Greatest (seed, state) |
|---|---|---|
| VOL | 205.5 (30, buf_a0) | 584.9 (3, and2_a0b0) |
| VOH | 0.0 (12, and2_a0b0) | 36.6 (3, and2_a1b1) |

Seeds 3 to 9, 12, 14 to 20, 22, 24 and 26 to 28 and 30 fail, 21 in all. Thirteen of them fail on the
`and2`'s VOL in state a1b1, which ranges from 208.2 to 305.2 mV over the 30 seeds, fifteen on the
buffer's VOL, four (3, 4, 14 and 28) on the `and2`'s VOH in state a1b1 and one (20) on the buffer's
VOH. Six of the failures lie within the solver's tolerance of an edge, which the run counts as a miss
as the sweep does (RELTOL times VDD, 1.08 mV). The script lists the failing outputs of each seed.

Even without mismatch the levels sit close to the window at ss with worst-level inputs. In state a1b1
the low output takes its current through both pairs, and the 0.21 V input difference leaves part of
the tail current on the high side, so VOL is only 5 mV inside the limit. The buffer is 6.5 mV inside.
In the other `and2` states the leaked current lands on the low output as well, so VOL goes beyond the
replica's 0.30 V, and the spread grows with it. The greatest VOL (seed 3, a0b0) comes from a weak
load. XMLY drew a delvto of +18.6 mV and sits in saturation (VSD 0.559 V against a VDSAT of 0.435 V
at 4.0 / 2.0). That output is inside the window, but it takes the next gate's input far below VDD.

| Mismatch on | and2_a1b1 VOL sigma | and2_a0b0 VOL sigma | and2_a1b1 swing sigma | buf_a1 VOL sigma | Holding |
|---|---|---|---|---|---|
| every device | 26.7 | 61.3 | 25.9 | 24.6 | 9 / 30 |
| ota only | 6.4 | 13.8 | 6.0 | 6.5 | 27 / 30 |
| replica only | 13.9 | 32.7 | 13.0 | 14.2 | 18 / 30 |
| diode only | 4.0 | 8.5 | 3.2 | 4.1 | 26 / 30 |
| loads only | 9.4 | 18.6 | 9.2 | 8.8 | 18 / 30 |
| pairs only | 7.8 | 1.8 | 10.9 | 10.6 | 11 / 30 |
| tail only | 11.8 | 25.4 | 10.2 | 9.0 | 15 / 30 |
| switches only | 0.0 | 0.0 | 0.0 | 0.0 | 30 / 30 |
| root sum of squares of the groups | 23.2 | 48.2 | 22.9 | 23.1 | |
| all but replica | 20.7 | 43.7 | 20.6 | 19.2 | 9 / 30 |
| all but tail | 22.5 | 52.4 | 22.7 | 20.9 | 10 / 30 |
| all but loads | 22.5 | 51.7 | 21.9 | 22.8 | 9 / 30 |
| all but pairs | 25.7 | 61.4 | 23.6 | 24.1 | 15 / 30 |
| replica tails only (XMRTAIL XMFTAIL) | 10.8 | 24.0 | 10.1 | 11.1 | 23 / 30 |
| replica load only (XMRLOAD) | 8.6 | 18.3 | 8.0 | 8.8 | 20 / 30 |
| replica pairs only (XMRPAIR XMFPAIR) | 1.9 | 4.0 | 1.7 | 1.9 | 30 / 30 |
| ota pair only (XMAIN XMAREF) | 4.6 | 9.9 | 4.3 | 4.7 | 22 / 30 |
| ota mirrors only | 5.4 | 11.9 | 5.1 | 5.5 | 26 / 30 |

The mirrors dominate: the replica and reference tails, the gate's tail, and then the loads with the
replica load among them. The diode enters only once, because a shift of its threshold moves all three
mirrors together. The pairs matter where the 0.21 V input difference does not steer the whole tail
current (a1b1 and the buffer). In a0b0 the whole tail current reaches the low output whichever pair
conducts. The group sigmas add in squares to 23.2 mV against 26.7 mV with every device varied,
because the groups act together through the load's triode curve, and the all-but-one rows agree.

#### Stacked pairs before the sweep

Before the sweep's sizes were committed, the template had `pair` at 1.0 / 0.13. We ran
`python3 study/sizing/mismatch.py build/mismatch/upper4_lower2 pair=1.0 pair_upper=4.0 pair_lower=2.0 --attribute`
and the same with `pair_upper=3.0 pair_lower=1.5` (`.../upper3_lower1.5`) and `pair_upper=2.0 pair_lower=2.0`
(`.../upper2_lower2`):

| pair_upper / pair_lower | Holding | and2_a1b1 VOL, no mismatch | and2_a1b1 VOL sigma | Least VOL (seed, state) | Greatest VOH (seed, state) | Root sum of squares, and2_a1b1 |
|---|---|---|---|---|---|---|
| 4.0 / 2.0 | 14 / 30 | 247.1 | 27.0 | 208.8 (12, and2_a1b1) | 33.8 (3, and2_a1b1) | 23.8 |
| 3.0 / 1.5 | 7 / 30 | 231.1 | 24.0 | 196.4 (12, and2_a1b1) | 40.6 (3, and2_a1b1) | 21.4 |
| 2.0 / 2.0 | 2 / 30 | 220.6 | 22.0 | 189.9 (12, and2_a1b1) | 45.5 (3, and2_a1b1) | 19.2 |

The buffer's VOL is 259.1 mV without mismatch in all three. At 4.0 / 2.0 the `and2` in state a1b1
fails in 11 of the 30 samples (one of them within the solver's tolerance), with VOL from 208.8 to
306.4 mV. At 3.0 / 1.5 and 2.0 / 2.0 it fails
even without mismatch. The groups rank in the same order as at the committed sizes.

#### Larger devices

Each row is `python3 study/sizing/mismatch.py build/mismatch/NAME SIZES` on the committed template.
W*L sums the gate area of every MOS device in a cell.

| Sizes | Holding | and2_a1b1 VOL, no mismatch | and2_a1b1 VOL sigma | buf_a1 VOL, no mismatch | buf_a1 VOL sigma | Least VOL (seed) | W*L bias / buf / and2 (µm²) |
|---|---|---|---|---|---|---|---|
| committed | 9 / 30 | 245.0 | 26.7 | 246.5 | 24.6 | 205.5 (30) | 14.88 / 1.395 / 2.63 |
| `tail=4.0/1.0` | 9 / 30 | 244.9 | 20.5 | 248.7 | 19.9 | 210.2 (30) | 23.88 / 4.395 / 5.63 |
| `load=1.0/0.4` | 9 / 30 | 242.6 | 21.9 | 244.1 | 22.0 | 203.7 (30) | 15.18 / 1.995 / 3.23 |
| `amp_in=2.0/1.0 amp_p=1.0/1.0 amp_n=1.0/1.0` | 9 / 30 | 243.9 | 25.3 | 245.4 | 22.2 | 205.2 (12) | 22.38 / 1.395 / 2.63 |
| `tail=4.0/1.0 load=1.0/0.4` | 10 / 30 | 243.1 | 15.4 | 246.7 | 16.5 | 209.1 (30) | 24.18 / 4.995 / 6.23 |
| `XMRTAIL=4.0/1.0 XMFTAIL=4.0/1.0` | 0 / 30 | 191.6 | 13.3 | 192.5 | 10.7 | 170.3 (24) | 20.88 / 1.395 / 2.63 |
| `pair=1.5` | 12 / 30 | 238.5 | 24.7 | 274.6 | 29.3 | 203.4 (12) | 15.08 / 1.590 / 2.63 |
| `pair=2.0` | 11 / 30 | 236.4 | 24.1 | 283.5 | 31.3 | 201.9 (12) | 15.21 / 1.720 / 2.63 |
| `pair_upper=6.0 pair_lower=5.0` | 14 / 30 | 279.4 | 35.2 | 246.5 | 24.6 | 205.5 (30) | 14.88 / 1.395 / 4.06 |
| `pair=2.0 pair_upper=6.0 pair_lower=5.0` | 25 / 30 | 268.0 | 31.0 | 283.5 | 31.3 | 225.6 (12) | 15.21 / 1.720 / 4.06 |
| `pair=2.0 pair_upper=6.0 pair_lower=5.0 tail=4.0/1.0 load=1.0/0.4` | 30 / 30 | 265.6 | 16.8 | 281.7 | 18.7 | 243.5 (30) | 24.51 / 5.320 / 7.66 |
| the same with `amp_in=2.0/1.0 amp_p=1.0/1.0 amp_n=1.0/1.0` | 29 / 30 | 263.4 | 15.1 | 279.2 | 15.5 | 240.3 (12) | 32.01 / 5.320 / 7.66 |
| `pair=1.0 pair_upper=4.0 pair_lower=2.0 vref=0.33` | 21 / 30 | 265.8 | 28.3 | 279.3 | 27.4 | 224.1 (12) | 14.95 / 1.460 / 2.76 |
| `pair_upper=4.0 pair_lower=3.0 pair=1.5` (`build/mismatch/upper4_lower3_pair1.5`) | 19 / 30 | 251.6 | 27.3 | 274.6 | 29.3 | 213.2 (12) | 15.08 / 1.590 / 3.02 |
| `pair_upper=4.0 pair_lower=4.0 pair=2.0` (`build/mismatch/upper4_lower4_pair2`) | 19 / 30 | 252.0 | 27.1 | 283.5 | 31.3 | 214.1 (12) | 15.21 / 1.720 / 3.28 |
| the same with `tail=4.0/1.0 load=1.0/0.4` (`build/mismatch/upper4_lower4_pair2_tail_load`) | 25 / 30 | 250.8 | 15.1 | 281.7 | 18.7 | 231.4 (30) | 24.51 / 5.320 / 6.88 |

A 4x tail (4.0 / 1.0, the same W/L) cuts the and2_a1b1 sigma from 26.7 to 20.5 mV, and a 4x load
(1.0 / 0.4) cuts it to 21.9 mV. Together they reach 15.4 mV for 3.6 µm² more per x1 gate and 9.3 µm²
more in the bias cell. A 4x OTA gains only 1.4 mV and needs more compensation (see below).

Mismatch alone does not set the count, though. With the nominal VOL only 5 to 6.5 mV inside the
limit, more than half the samples fail at every spread we tried, and the count rises only once the
nominal levels move away from the edge. Wider stacked pairs (6.0 / 5.0) lift the `and2` in state a1b1
by 34 mV, and wider buffer pairs (`pair=2.0`) lift the buffer by 37 mV. Because `pair` also sizes the
replica pair, they lower the `and2` by 9 mV. With both and the 4x tail and load, all 30 samples hold,
with the least VOL 3.5 mV inside the limit (seed 30). `vref=0.33` raises IREF and the swing together
by 11 % and changes the interface, so it is listed only for comparison. The 6.0 µm upper pair misses the sweep's
margin bar at ss (the upper device keeps less than 50 mV), so that set is outside the bars. The widest
pairs that meet every bar of the sweep, 4.0 over 4.0 µm with a 2.0 µm buffer pair, hold 19 of 30, and
25 of 30 with the 4x tail and load as well.

The attribution of that last set
(`python3 study/sizing/mismatch.py build/mismatch/pair2_upper6_lower5_tail_load pair=2.0 pair_upper=6.0 pair_lower=5.0 tail=4.0/1.0 load=1.0/0.4 --attribute`)
gives 16.8 mV for the and2_a1b1 VOL with every device varied and 14.9 mV as the root sum of squares.
The replica now leads (8.1 mV), ahead of the OTA (7.0 mV), the gate's tail (7.0 mV), the loads
(5.4 mV) and the pairs (4.8 mV).

The replica and reference tails use role `tail`, the same as the diode and every gate's tail, which
keeps them matched. Sizing them alone (XMRTAIL and XMFTAIL at 4.0 / 1.0, diode and gate tails at
2.0 / 0.5) lowers the sigma but brings the nominal VOL 53 mV (and2_a1b1) to 54 mV (buffer) closer to
VDD. The longer device carries a different current at the same gate voltage. A separate role would
therefore be needed to size the replica tails alone, and it could not change their L without this
offset. Scaling role `tail` as a whole avoids the problem.

#### VRFP loop at the trial sizes

`vrfp_loop.py` builds its cells from the committed template, so `--loop` runs its kick
(`vrfp_loop.run`) on the trial bias cell and buffer instead, for example
`python3 study/sizing/mismatch.py build/mismatch/loop_tail_load --samples 2 --loop tail=4.0/1.0 load=1.0/0.4`:

| Sizes | VRFP tt / ss / ff (V) | Sign changes, 1 load | Undershoot, 1 load (mV) | Sign changes, 30 loads | Undershoot, 30 loads (mV) |
|---|---|---|---|---|---|
| committed | 0.315 / 0.145 / 0.498 | 1 / 0 / 3 | 1.6 / 0.0 / 3.6 | 0 / 0 / 1 | 0.0 / 0.0 / 0.4 |
| `tail=4.0/1.0` | 0.312 / 0.139 / 0.497 | 1 / 0 / 2 | 2.3 / 0.0 / 4.3 | 0 / 0 / 1 | 0.0 / 0.0 / 0.2 |
| `load=1.0/0.4` | 0.362 / 0.183 / 0.547 | 1 / 0 / 3 | 2.1 / 0.0 / 4.6 | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 |
| `tail=4.0/1.0 load=1.0/0.4` | 0.359 / 0.177 / 0.546 | 1 / 0 / 3 | 3.5 / 0.0 / 5.4 | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 |
| `pair=2.0 tail=4.0/1.0 load=1.0/0.4` | 0.353 / 0.170 / 0.541 | 2 / 0 / 4 | 5.6 / 0.0 / 6.0 | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 |
| `amp_in=2.0/1.0` | 0.315 / 0.148 / 0.498 | 3 / 1 / 8 | 6.7 / 6.3 / 11.5 | 1 / 0 / 3 | 1.3 / 0.0 / 3.3 |
| `amp_in=2.0/1.0 amp_p=1.0/1.0 amp_n=1.0/1.0` | 0.314 / 0.144 / 0.498 | 8 / 2 / not settled | 30.4 / 23.9 / not settled | 3 / 1 / 6 | 9.6 / 1.0 / 10.6 |
| the same with `comp_cap=4.0/8.0` | 0.314 / 0.144 / 0.498 | 1 / 0 / 2 | 0.4 / 0.0 / 4.2 | 0 / 0 / 2 | 0.0 / 0.0 / 2.1 |

The larger tail and load leave the loop about as damped as the committed cell, and the 4x load raises
VRFP by 40 to 50 mV. With the 4x OTA, VRFP still moves by 12 mV peak to peak over the last 100 ns at
ff with one load. The OTA then needs four times the compensation capacitance (24 µm² more) to settle.
Wider OTA inputs alone (`amp_in=2.0/1.0`) ring longer at every corner.

#### Open points

- The load and tail margins (VDS − VDSAT) and the gate delay have not been rerun at the larger tail
  and load. The 4x load puts four times the gate area on VRFP and twice the drain area on each output.
- No set of sizes here leaves more than a few mV between the least of 30 samples and the limit. The
  nominal levels at ss with worst-level inputs decide the count more than the spread does.

#### What stays short

We keep the sweep's sizes. At them 9 of 30 samples hold the window at ss, and sizing the devices that
move the swing most (the shared `tail` role and the loads at 4x) cuts the spread to 15.4 mV but holds
10 of 30, because the nominal levels sit 5 to 6.5 mV inside the window. Within the sweep's bars the
most we found is 25 of 30 (4.0 over 4.0 µm, buffer pair 2.0 µm, 4x tail and load), at about 2.6 times
the gate area of the AND and 3.8 times that of the buffer, and a slower latch. The shortfall stands in
`signoff/pending` as `brief:study:mismatch_window`.

#### Run times

One sample takes about 0.5 s on one thread. The 30 samples, the run without mismatch and the repeat
of seed 1 take 6 to 8 s with two runs at a time. `--attribute` adds 570 runs (14 sets of devices and
5 parts of groups, 30 seeds each) in 123 to 160 s, and `--loop` adds 6 transient runs in 64 to 93 s.

## Bias cell

`mcml_sleepbias` makes the tail line from a diode of the tail's W/L fed by IREF. The pass PMOS (gate
SLEEP, body on its VRFN terminal) passes the diode node to VRFN, and NMOS switches gated by SLEEP pull
VRFN, VRFP and the IREF node to VSS in sleep.

VRFP comes from a replica half gate (load, pair, tail) and a reference branch with a 15 kΩ rppd
resistor in four legs, a pair device and a tail. Both pair devices take SLEEP_N from an inverter in
the cell, so they open both branches in sleep, and both tails see the drain voltage of a gate's tail.
A symmetrical OTA, with its tail on the diode node at 1/8 of the tail's W/L, drives VRFP until the
replica's low node equals VDD − IB·R. We chose rppd over rhigh because rhigh drifts by −2300 ppm/K,
which would shrink the swing by about 20 % at 125 °C.

The OTA alone rings with one buffer on VRFP, so a PMOS capacitor of 8 µm² (gate on VRFP) sits in the
cell. `python3 study/sizing/vrfp_loop.py build/vrfp_loop` kicks VRFP with a 2 µA, 5 ns pulse and
compares VRFP after the pulse with its last value. Excursions under 0.1 mV are not counted, and a run
whose VRFP still moves by more than 0.1 mV in its last 100 ns fails. The pulse itself lifts VRFP, so
the peak above the settled level is the kick's own step and the undershoot is the ringing:

| Corner | Loads | VRFP (V) | Sign changes after the kick | Peak above (mV) | Undershoot (mV) |
|---|---|---|---|---|---|
| tt | 1 | 0.315 | 1 | 11.6 | 1.6 |
| tt | 30 | 0.315 | 0 | 16.3 | 0.0 |
| ss | 1 | 0.145 | 0 | 31.9 | 0.0 |
| ss | 30 | 0.145 | 0 | 32.7 | 0.0 |
| ff | 1 | 0.498 | 3 | 1.9 | 3.6 |
| ff | 30 | 0.498 | 1 | 6.3 | 0.4 |

`benches/sleepbias.sp` loads the cell with 30 buffers (30 tails on VRFN, 60 load gates on VRFP) and
an enabled PMOS-mirror reference, sleeps for 200 µs and wakes. With `python3 -m mcml.schematics
build/bias_schematics` and then `python3 study/sizing/bias_corners.py build/bias_corners build/bias_schematics`:

| Corner | VRFN (V) | VRFP (V) | Active (µA) | Sleep (µA) | Ratio |
|---|---|---|---|---|---|
| tt | 0.463 | 0.315 | 695.3 | 0.0130 | 0.0019 % |
| ss | 0.487 | 0.149 | 641.4 | 0.162 | 0.025 % |
| ff | 0.430 | 0.495 | 754.9 | 0.0050 | 0.0007 % |

### Sleep without the VRFP pull-down

In sleep the OTA is off, and an NMOS gated by SLEEP pulls VRFP to VSS. `python3
study/sizing/review_probes.py pulldown build/pulldown` runs the bench (200 µs sleep, 10 ns step
limit) on the committed schematic and on a copy without that NMOS (`XMVRFPOFF`). The means are the
bench's own figures over the second half of the sleep. The output is `X1_N` of the first gate.

| Bias cell | Corner | VRFP, sleep mean (V) | VRFP, end of sleep (V) | Output drop, sleep mean (mV) | Output drop, end of sleep (mV) |
|---|---|---|---|---|---|
| committed | tt | 1.82e-06 | 1.78e-06 | 0.00215 | 0.00231 |
| committed | ss | 2.69e-06 | 2.67e-06 | 0.0421 | 0.0421 |
| no pull-down | tt | 0.463 | 0.486 | 0.00489 | 0.00543 |
| no pull-down | ss | 0.0638 | 0.0633 | 0.0458 | 0.0459 |

Without the pull-down VRFP floats to a mean of 0.46 V at tt, still rising to 0.49 V at the end of the
sleep, and to 0.06 V at ss. The loads still conduct at either level and the tails are off, so the
outputs stay at VDD. The pull-down sets the level of VRFP in sleep, and the outputs do not depend on
it.

### Wake-up

The wake-up times need a finer step than the 10 ns that the bench takes by default over its 200 µs
sleep. `python3 study/sizing/review_probes.py wake build/wake` runs the bench on the schematic at tt:

| Sleep | Step limit | VRFN wake (ns) | VRFP wake (ns) |
|---|---|---|---|
| 200 µs | 10 ns | 32.7 | 102.7 |
| 200 µs | 1 ns | 37.9 | 34.9 |
| 20 µs | 1 ns | 37.9 | 34.9 |

The 10 ns limit triples the VRFP wake-up, while a 20 µs sleep gives the same times as a 200 µs sleep
with a 1 ns limit. We therefore take the wake-up from a 20 µs sleep with a 1 ns limit. From
`python3 study/sizing/bias_corners.py build/bias_wake build/bias_schematics tlong=20u tmax=1n`:

| Corner | VRFN wake (ns) | VRFP wake (ns) |
|---|---|---|
| tt | 37.9 | 34.9 |
| ss | 33.1 | 43.1 |
| ff | 40.7 | 29.7 |

The wrapper's wake-up count should take the later of the two lines at each corner. The signoff rows
`bias_wake` and `bias_vrfp_wake` measure the extracted cell the same way at tt and ss. Its wiring adds
a few ns, so the datasheet of `mcml_sleepbias` holds the figures to use.

### Reference start-up delay

The bench's `tref` holds the outside reference off for a while after IREF_EN rises, as a slow
reference would. From `python3 study/sizing/bias_corners.py build/bias_reference_delay build/bias_schematics
tref=1u tlong=20u tmax=1n`:

| Corner | VRFN wake (ns) | VRFP wake (ns) |
|---|---|---|
| tt | 1038 | 1034 |
| ss | 1033 | 1042 |
| ff | 1041 | 1029 |

Both lines settle about 30 to 40 ns after the reference starts, as they do with no delay, so the
reference's settling time adds directly to the wake-up. No test or signoff row sets `tref`, and the
wrapper's wake-up count will take it in.

# Sizing of the x1 gate and the bias cell

These notes cover issue 2: the x1 buffer and `mcml_sleepbias`. The chosen sizes live in
`tech/slice.toml` under `[devices]`, and the scripts here read them from there. Every script runs
ngspice 45 with the kit's `cornerMOSlv.lib` sections at tt (25 °C, 1.20 V), ss (125 °C, 1.08 V) and
ff (−40 °C, 1.32 V), one thread per run, and keeps its runs under the folder it is given. A script
stops with one line when a bench is given a parameter that it does not define, or when ngspice prints
a figure line that does not hold one finite number. `review_probes.py` holds the probes that
`doc/design_review.rst` quotes.

## Gate

The buffer was sized with `python3 study/sizing/buf_sizing.py build/h2/sz/final`. The tail takes
20 µA from a diode of its own size, and VRFP is set so that the on side sits exactly 0.30 V below VDD,
as the replica in the bias cell does. Margins are VDS − VDSAT from the PSP model.

| Role | Device | W / L (µm) | Fingers |
|---|---|---|---|
| pair | `sg13_lv_nmos` | 1.0 / 0.13 | 1 |
| tail | `sg13_lv_nmos` | 2.0 / 0.5 | 2 |
| load | `sg13_lv_pmos` | 0.5 / 0.2 | 1 |

| Corner | VRFP (V) | Swing (V) | Steered share | Tail current (µA) | Pair margin (mV) | Tail margin (mV) | Load VDSAT − VSD (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.312 | 0.299 | 99.4 % | 20.5 | 186 | 330 | 99 |
| ss | 0.141 | 0.297 | 98.6 % | 19.3 | 164 | 163 | 157 |
| ff | 0.492 | 0.300 | 99.7 % | 21.9 | 184 | 487 | 62 |

The first template values (load 0.5 / 0.5) could not carry 20 µA at 0.30 V at tt or ss even with
VRFP at 0 V, so we shortened the load to 0.2 µm. The load stays in triode at every corner, with the
least room at ff. A 1.0 µm tail left only 15 mV of tail margin at ss, so the tail became 2.0 / 0.5,
which also keeps the mirror within 10 % of IREF at all three corners.

We checked the same sizes in a two-level stack (`--two-level`, a lower pair device with its gate at
VDD). At ss the tail keeps 96 mV and the upper pair 160 mV, the upper pair steers 91.5 % of the tail
current and the swing is 0.283 V.

### Drive 2

`mcml_buf_2` doubles the loads and the tail by fingers of the x1 finger width (`scale = "fingers"` in
`tech/slice.toml`). The first drive-2 cell doubled the widths instead, so each load was one 1.0 µm
finger and the tail had 2 µm fingers. `python3 study/sizing/review_probes.py drive2 build/b2/drive2`
runs `benches/buf_levels.sp` on the schematics with both sizings of `mcml_buf_2`:

| `mcml_buf_2` sizing | Corner | x2 swing (V) | x1 swing (V) | x2 tail (µA) |
|---|---|---|---|---|
| committed (fingers) | tt | 0.305 | 0.301 | 41.1 |
| committed (fingers) | ss | 0.304 | 0.299 | 38.8 |
| committed (fingers) | ff | 0.318 | 0.314 | 44.0 |
| old (width) | tt | 0.399 | 0.301 | 43.6 |
| old (width) | ss | 0.379 | 0.299 | 41.4 |
| old (width) | ff | 0.424 | 0.314 | 45.8 |

The old tail carries 6 % more current at tt, but the one-finger load is 23 % more resistive than two
0.5 µm fingers, so most of the excess swing comes from the load.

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
cell. `python3 study/sizing/vrfp_loop.py build/b2/loop` kicks VRFP with a 2 µA, 5 ns pulse and
compares VRFP after the pulse with its last value. Excursions under 0.1 mV are not counted, and a run
whose VRFP still moves by more than 0.1 mV in its last 100 ns fails. The pulse itself lifts VRFP, so
the peak above the settled level is the kick's own step and the undershoot is the ringing:

| Corner | Loads | VRFP (V) | Sign changes after the kick | Peak above (mV) | Undershoot (mV) |
|---|---|---|---|---|---|
| tt | 1 | 0.313 | 1 | 11.3 | 1.9 |
| tt | 30 | 0.313 | 0 | 16.0 | 0.0 |
| ss | 1 | 0.142 | 0 | 31.3 | 0.0 |
| ss | 30 | 0.142 | 0 | 32.2 | 0.0 |
| ff | 1 | 0.496 | 3 | 1.6 | 3.9 |
| ff | 30 | 0.496 | 1 | 6.1 | 0.5 |

`benches/sleepbias.sp` loads the cell with 30 buffers (30 tails on VRFN, 60 load gates on VRFP) and
an enabled PMOS-mirror reference, sleeps for 200 µs and wakes. From
`python3 study/sizing/bias_corners.py build/h2/bc cells` (schematic):

| Corner | VRFN (V) | VRFP (V) | Active (µA) | Sleep (µA) | Ratio |
|---|---|---|---|---|---|
| tt | 0.463 | 0.312 | 703.2 | 0.0131 | 0.0019 % |
| ss | 0.490 | 0.144 | 659.5 | 0.163 | 0.025 % |
| ff | 0.429 | 0.494 | 758.0 | 0.0051 | 0.0007 % |

### Sleep without the VRFP pull-down

In sleep the OTA is off, and an NMOS gated by SLEEP pulls VRFP to VSS. `python3
study/sizing/review_probes.py pulldown build/b2/pulldown` runs the bench (200 µs sleep, 10 ns step
limit) on the committed schematic and on a copy without that NMOS (`XMVRFPOFF`). The means are the
bench's own figures over the second half of the sleep. The output is `X1_N` of the first gate.

| Bias cell | Corner | VRFP, sleep mean (V) | VRFP, end of sleep (V) | Output drop, sleep mean (mV) | Output drop, end of sleep (mV) |
|---|---|---|---|---|---|
| committed | tt | 1.82e-06 | 1.79e-06 | 0.00216 | 0.0023 |
| committed | ss | 2.69e-06 | 2.67e-06 | 0.0424 | 0.0425 |
| no pull-down | tt | 0.462 | 0.485 | 0.00491 | 0.00543 |
| no pull-down | ss | 0.0637 | 0.0633 | 0.0462 | 0.0463 |

Without the pull-down VRFP floats to a mean of 0.46 V at tt, still rising to 0.49 V at the end of the
sleep, and to 0.06 V at ss. The loads still conduct at either level and the tails are off, so the
outputs stay at VDD. The pull-down sets the level of VRFP in sleep, and the outputs do not depend on
it.

### Wake-up

The wake-up times need a finer step than the 10 ns that the bench takes by default over its 200 µs
sleep. `python3 study/sizing/review_probes.py wake build/b2/wake` runs the bench on the schematic at tt:

| Sleep | Step limit | VRFN wake (ns) | VRFP wake (ns) |
|---|---|---|---|
| 200 µs | 10 ns | 33.7 | 103.7 |
| 200 µs | 1 ns | 37.8 | 33.8 |
| 20 µs | 1 ns | 37.8 | 33.8 |

The 10 ns limit triples the VRFP wake-up, while a 20 µs sleep gives the same times as a 200 µs sleep
with a 1 ns limit. We therefore take the wake-up from a 20 µs sleep with a 1 ns limit. From
`python3 study/sizing/bias_corners.py build/lead/bc cells tlong=20u tmax=1n` (schematic):

| Corner | VRFN wake (ns) | VRFP wake (ns) |
|---|---|---|
| tt | 37.8 | 33.8 |
| ss | 33.0 | 39.0 |
| ff | 40.7 | 29.7 |

The wrapper's wake-up count should take the later of the two lines at each corner. The signoff rows
`bias_wake` and `bias_vrfp_wake` measure the extracted cell the same way at tt and ss. Its wiring adds
a few ns, so the datasheet of `mcml_sleepbias` holds the figures to use.

### Reference start-up delay

The bench's `tref` holds the outside reference off for a while after IREF_EN rises, as a slow
reference would. With `python3 -m mcml.schematics build/lead/cells` and then `python3
study/sizing/bias_corners.py build/lead/tref build/lead/cells tref=1u tlong=20u tmax=1n` (schematic):

| Corner | VRFN wake (ns) | VRFP wake (ns) |
|---|---|---|
| tt | 1038 | 1033 |
| ss | 1032 | 1038 |
| ff | 1041 | 1029 |

Both lines settle about 30 to 40 ns after the reference starts, as they do with no delay, so the
reference's settling time adds directly to the wake-up. No test or signoff row sets `tref`, and the
wrapper's wake-up count will take it in.

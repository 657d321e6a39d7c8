# Sizing of the x1 gate and the bias cell

These notes cover issue 2: the x1 buffer and `mcml_sleepbias`. The chosen sizes live in
`tech/slice.toml` under `[devices]`, and the scripts here read them from there. Every script runs
ngspice 45 with the kit's `cornerMOSlv.lib` sections at tt (25 °C, 1.20 V), ss (125 °C, 1.08 V) and
ff (−40 °C, 1.32 V), one thread per run, and keeps its runs under the folder it is given.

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
cell. `python3 study/sizing/vrfp_loop.py build/h2/loop` kicks VRFP with a 2 µA, 5 ns pulse:

| Corner | Loads | VRFP (V) | Sign changes after the kick | Undershoot (mV) |
|---|---|---|---|---|
| tt | 1 | 0.313 | 1 | 1.9 |
| tt | 30 | 0.313 | 0 | 0.0 |
| ss | 1 | 0.142 | 0 | 0.0 |
| ss | 30 | 0.142 | 0 | 0.0 |
| ff | 1 | 0.496 | 3 | 3.9 |
| ff | 30 | 0.496 | 1 | 0.5 |

`benches/sleepbias.sp` loads the cell with 30 buffers (30 tails on VRFN, 60 load gates on VRFP) and
an enabled PMOS-mirror reference, sleeps for 200 µs and wakes. From
`python3 study/sizing/bias_corners.py build/h2/bc cells` (schematic):

| Corner | VRFN (V) | VRFP (V) | Active (µA) | Sleep (µA) | Ratio |
|---|---|---|---|---|---|
| tt | 0.463 | 0.312 | 703.2 | 0.0131 | 0.0019 % |
| ss | 0.490 | 0.144 | 659.5 | 0.163 | 0.025 % |
| ff | 0.429 | 0.494 | 758.0 | 0.0051 | 0.0007 % |

The wake-up times need a finer step than the 10 ns that the 200 µs sleep allows. A 10 ns limit put the
VRFP wake-up at about 100 ns, but with a 1 ns limit it is about as fast as VRFN. We take them from a
20 µs sleep with a 1 ns limit, which gave the same times as a 200 µs sleep at tt. From
`python3 study/sizing/bias_corners.py build/lead/bc cells tlong=20u tmax=1n` (schematic):

| Corner | VRFN wake (ns) | VRFP wake (ns) |
|---|---|---|
| tt | 37.8 | 33.8 |
| ss | 33.0 | 39.0 |
| ff | 40.7 | 29.7 |

The wrapper's wake-up count should take the later of the two lines at each corner. The signoff rows
`bias_wake` and `bias_vrfp_wake` measure the extracted cell the same way at tt and ss. Its wiring adds
a few ns, so the datasheet of `mcml_sleepbias` holds the figures to use.

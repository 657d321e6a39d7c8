# MCML slices for IHP SG13G2

We build a small library of power-gated MOS current-mode logic (MCML) cells for the IHP SG13G2 open
PDK and tile them into a pitch-matched decade-counter macro. Every cell is a row cell on our own site
`mcml_site` (0.48 um by 7.56 um), drawn by our own generators on `klayout.db`, with a schematic written
apart from the layout, a LEF, a Verilog model and a datasheet in `doc/cells/`.

The template numbers are in `tech/slice.toml` and are read only through `mcml/template.py`. The plan
is in the shared architecture notes and our review table is `doc/design_review.rst`.

## Cells

| Cell | Function | Ports |
|---|---|---|
| `mcml_buf_1`, `mcml_buf_2` | X = A, differential | A A_N X X_N VRFP VRFN VDD VSS |
| `mcml_sleepbias` | VRFP and the sleep-gated tail line VRFN | IREF SLEEP VRFP VRFN VDD VSS |
| `mcml_tap` | NWell and substrate ties, VRFN and VRFP straps | VRFP VRFN VDD VSS |
| `mcml_fill_1`, `_2`, `_4` | rails, NWell band and bias lines | VRFP VRFN VDD VSS |

Cells still to come are listed in `signoff/pending`.

## Use

    make          # build every view under build/, route the library block, run signoff
    make test     # the project's own tests

`make update` copies the generated schematics, LEF and Verilog over the committed ones, and `make
datasheets` rewrites `doc/cells/` from the last signoff run.

The generators are also registered as KLayout PCells in a library named `MCML`
(`from mcml import pcells; pcells.register()`), with the devices `sg13_lv_nmos` and `sg13_lv_pmos`,
the ties, the vias and every row cell. Place them through `pcells.create()`, which raises on a refused
size instead of leaving an error cell.

## Tools

The flow needs the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with its Python module, ngspice 45,
Magic, netgen, OpenROAD and `signoff`, the sign-off command of this machine. `signoff run
signoff/mcml.toml` judges the library. Only a run whose last line is `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means every failing item is on `signoff/pending`, which CI prints.

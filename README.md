# MCML slices for IHP SG13G2

We build a small library of power-gated MOS current-mode logic (MCML) cells for the IHP SG13G2 open
PDK and tile them into a pitch-matched decade-counter macro. Every cell is a row cell on our own site
`mcml_site` (0.48 um by 7.56 um), drawn by our own generators on `klayout.db`, with a schematic written
apart from the layout, a LEF, a Verilog model and a datasheet in `doc/cells/`.

The template numbers are in `tech/slice.toml` and are read only through `mcml/template.py`. The plan
is in the shared architecture notes and our review table is `doc/design_review.rst`.

## Cells

| Cell (GDS and LEF) | PCell in `MCML` | Function | Ports |
|---|---|---|---|
| `mcml_buf_1`, `mcml_buf_2` | `mcml_buf`, drive = 1 or 2 | X = A, differential | A A_N X X_N VRFP VRFN VDD VSS |
| `mcml_dlat_1` | `mcml_dlat_1` | latch, Q follows D while CLK = 1 and holds while CLK = 0 | D D_N CLK CLK_N Q Q_N VRFP VRFN VDD VSS |
| `mcml_dfr_1` | `mcml_dfr_1` | rising-edge flip-flop, RESET_B = 0 clears Q | D D_N CLK CLK_N RESET_B Q Q_N VRFP VRFN VDD VSS |
| `mcml_sleepbias` | `mcml_sleepbias` | VRFP and the sleep-gated tail line VRFN | IREF SLEEP VRFP VRFN VDD VSS |
| `mcml_tap` | `mcml_tap` | NWell and substrate ties, VRFN and VRFP straps | VRFP VRFN VDD VSS |
| `mcml_fill_1`, `_2`, `_4` | `mcml_fill_1`, `mcml_fill_2`, `mcml_fill_4` | rails, NWell band and bias lines | VRFP VRFN VDD VSS |

A cell drawn in several drives is one PCell with a `drive` parameter, and the cell it places takes the
name of the GDS and LEF cell (`mcml_buf` with drive = 2 places `mcml_buf_2`). IREF, VRFP and VRFN are
analog pins, INOUT with USE ANALOG in the LEF and `inout` in the Verilog models. SLEEP and RESET_B are
CMOS inputs.

Cells still to come are listed in `signoff/pending`.

## Set-up

The flow expects these tools and paths:

- the IHP SG13G2 kit under `$PDK_ROOT`, as `$PDK_ROOT/ihp-sg13g2`,
- OpenROAD-flow-scripts under `$FLOW_HOME`. The test block reads the kit's tech LEF from ORFS,
  `$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef` (see `blocks/libtest/flow.tcl`),
- `PDK=ihp-sg13g2` for ngspice, with the kit's `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`
  copied beside a deck that is run by hand.

Set the three variables before anything else, with the folders of your own installation:

    export PDK_ROOT=... PDK=ihp-sg13g2 FLOW_HOME=...

Every module that reads the kit (rules, PCell defaults, ngspice set-up, capacitance tables) stops with
one line when `PDK_ROOT` is not set. There is no default folder.

Inside the checkout `import mcml` works as it is. To import it from another folder, install the
checkout in editable mode with `pip install -e .`, which also asks for `klayout` at the version of
`.ci/requirements.txt`. The package reads `tech/slice.toml` from the checkout it was installed from,
so a plain `pip install .` gives a copy that fails on its first template read. `pip` installs into
the interpreter it belongs to. To keep the project apart and still see the `klayout` module that is
installed beside the tools, use a virtual environment that inherits the system's packages:

    python3 -m venv --system-site-packages .venv
    . .venv/bin/activate
    pip install -e .

The tests run from the checkout root with `python3 -m pytest -q tests` (or `make test`).

### Reading the library in OpenROAD

Every cell LEF names the site `mcml_site`, which only `lef/mcml_site.lef` defines, so that file must be
read right after the tech LEF. Reading `lef/*.lef` in glob order reads `mcml_buf_1.lef` first. OpenROAD
then warns that each cell read before `mcml_site.lef` "references unknown site mcml_site" and leaves
that cell without a site, so it cannot be placed in a row. These lines read the library in a working
order:

```tcl
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef lef/mcml_site.lef
foreach lef [lsort [glob lef/mcml_*.lef]] {
  if {[file tail $lef] ne "mcml_site.lef"} { read_lef $lef }
}
```

`blocks/libtest/flow.tcl` also reads the site first, from the freshly built LEF under `build/lef`.

## Use

    make          # build every view under build/, route the library block, run signoff
    make test     # the project's own tests

On 2 cores (`taskset -c 0,1 make` on a clean clone of commit 903d296) `make` took 334 s, nearly all of
it in signoff. Signoff runs its checks side by side: the KLayout runs of `drc`, `abutment` and
`routed` overlap the ngspice runs of `logic` and `spec`, and with 2 cores we saw at most two ngspice
and two KLayout processes at once (sampled every 2 s).

`make update` copies the generated schematics, LEF and Verilog over the committed ones, and `make
datasheets` rewrites `doc/cells/` from the last signoff run. The datasheet generator stops with one
line naming the file or figure when the run's `report.json` or `spec/values.csv` is missing, garbled
or lacks a figure of a cell, when the verdict is none of signoff's, or when a schematic device has no
size it can read (continuation lines are joined first). It also holds two figures to a second method:

- the `lvs` area must equal the LEF outline within the rounding of the SIZE numbers written,
- the `pex` wiring capacitance must lie within a factor of the square root of 2 (`AGREEMENT`) of a
  hand estimate from the cell's GDS (`mcml/wiring.py`). The estimate takes the area and edge
  capacitance of the kit's tech LEF for every wire and the kit's stack for facing wires on one metal.
  It cannot see coupling between metals, shielding, or wires on VSS and VDD, whose capacitance Magic
  drops. The datasheet of each cell gives both figures.

The port table takes each pin's direction and use from the cell's LEF.

The generators are also registered as KLayout PCells in a library named `MCML`
(`from mcml import pcells; pcells.register()`), with the devices `sg13_lv_nmos` and `sg13_lv_pmos`,
the ties, the vias and every row cell. Place them through `pcells.create()`, which raises on a refused
size instead of leaving an error cell. Its message lists the library's cells for an unknown name,
the cell's parameters for an unknown parameter and the drawn drives for a refused `drive`.

### Drawing a cell

Every CML logic cell is one stage, described in `mcml/layouts/gates.py` and drawn by
`mcml/layouts/stage.py`. A description lists the devices with their nets as the schematic wires them,
the units they form and the pin nets. It holds no column, track or width:

| Item | Meaning |
|---|---|
| `Part` | one device: name, template role, drain, gate, source and body |
| `Unit` | devices on one Activ in strip order, neighbours sharing a strip; `over` names the units it stands on, else it sits as low as the rail allows |
| `pins` | the pin nets; X and X_N of a pair take neighbouring Metal2 tracks, P on the left |

The generator searches in the build, and every search stops at a count:

- The placer (`mcml/layouts/pack.py`) puts each unit, in the description's order, at the leftmost
  position on the 5 nm grid that breaks no kit space to the units before it and keeps off the left
  edge, the rails and the NWell band (`clashes` in `mcml/layouts/place.py`). The first positions
  tried are `STEP` grid steps apart, and a unit that stands on others keeps its Activ over theirs.
  This first placement gives a width. Units whose Activ share a height must stand side by side, which
  bounds the width from below; between the two, the placer searches each site fewer in full,
  backtracking each unit a site at a time, until a width holds no placement. A unit that fits nowhere
  in the row, or a search past `POSITIONS` unit positions, is refused in one line.
- The router (`mcml/layouts/route.py`) takes the placements of the least width in search order, up to
  `PLACEMENTS` of them, and then up to `WIDER` sites more. For each it tries up to `PIN_ROW_CHOICES`
  pairs of Metal3 rows for the pin stubs, those that most tracks cross clear of Via1 first. It then
  tries up to `PIN_SETS` sets of pin tracks, least distance from each pin's nearest Via1 first, and
  skips a set that leaves a Via1 with no way out along its track. Each set gets up to `ATTEMPTS` net
  orders, and each routing pass up to `RIPS` rip-ups. Strips on VSS or VDD join their rail in Metal1
  as the unit is drawn.
- `python3 -m mcml.layouts` prints, for each stage cell, its width, the least placement width, each
  count the search reached and the time it took, and the total time of all cells at the end.

Every pin stub crosses two free Metal3 tracks (`pins.min_access`). `study/layout/README.md` measures
what that costs: no site at the committed sizes, and with one access point the library test block
does not route.

Units of more than two fingers on separate gates alternate their gate contacts above and below the
Activ. The bias cell (`mcml/layouts/sleepbias.py`) keeps its own order of units and its fallback
plans, each unit at the first track that clears the same rules, and it uses the same router. The
schematics stay written by hand in `mcml/schematics/`, so LVS compares two independent views.

Each cell's width is in its LEF and datasheet.

### Placing the cells

Rows alternate R0 and MX from `rows.first` in `tech/slice.toml`, so that neighbouring rows share a
rail. VRFN and VRFP are special nets that join by abutment only, along a row on the cells' Metal3
lines and between rows on the full-height Metal2 straps of `mcml_tap`. They are never routed, so
mark them special before routing and check afterwards that neither has a wire. The taps stand in
aligned columns, at the same x in every row, at both ends of each row and never more than
`latchup.max_slice` apart, so that the straps of one column meet at the shared row edges. Place
them by hand, because `tapcell` can stagger the rows. `blocks/libtest/flow.tcl` does all of this
for the test block and is the reference for a macro.

Cells use every Metal2 track and may be any whole number of sites wide. Their Metal2 stops a full
spacing inside the top and bottom edges, except for the tap's bias straps, which run to the edges and
may meet any cell in the row above or below. No cell draws Metal4 or Via3. The macro's through
columns and its VDD and VSS stripes run on Metal4 over the cells, and each column is joined to its pin
by a Via3-Metal3-Via2 stack. The column tracks are `[columns]` of
`tech/slice.toml`, with the N column of a pair next right of its P. A stripe drops to the Metal1 rails
only over a fill or on one of the tap's drop tracks (`[tap]`), because other cells may have Metal2
within a spacing of the rail. A tap must therefore stand where its drop tracks miss the columns.

### Bias reference

The swing of every gate is IREF times the rppd reference resistor inside `mcml_sleepbias`. The macro
therefore requires IREF to be made as a voltage over an rppd resistor of the same construction (four
legs of 0.5 by 7.025 um in series), mirrored into the IREF pin and switched off while SLEEP is high.
The swing is then that voltage times a resistor ratio, and it follows neither the resistor corner nor
the temperature. The benches and the signoff fixture model the reference this way, with `vref` of
`tech/slice.toml` (20 uA at typical resistance and 25 C), and `mcml.spice.outside_reference` writes
the lines that `tests/test_benches.py` holds them to.

A plain constant current gives a swing that follows the rppd corner instead. In the sizing sweep
(`python3 study/sizing/pair_sweep.py OUT`, schematic, inputs at the worst levels of the output window)
the swings at the slow corner are:

| Gate | IREF | rppd bcs (V) | rppd typ (V) | rppd wcs (V) |
|---|---|---|---|---|
| `mcml_buf_1` | voltage over rppd | 0.2304 | 0.2290 | 0.2296 |
| `mcml_buf_1` | constant 20 uA | 0.2183 | 0.2313 | 0.2445 |
| two-level AND, 3.0 over 2.5 um pairs | voltage over rppd | 0.2214 | 0.2208 | 0.2219 |
| two-level AND, 3.0 over 2.5 um pairs | constant 20 uA | 0.2104 | 0.2229 | 0.2356 |

These are the swings that a gate restores from the weakest legal input, below the 0.30 V that the
bias cell sets for fully switched inputs. The datasheet of `mcml_sleepbias` gives the same table.

## Tools

The flow needs the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with its Python module, ngspice 45,
Magic, netgen, OpenROAD and `signoff`, the sign-off command of this machine. The tests also run Icarus
Verilog (`iverilog`, `vvp`), `tclsh` and `patch`. `signoff run
signoff/mcml.toml` judges the library. Only a run whose last line is `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means every failing item is on `signoff/pending`, which CI prints.

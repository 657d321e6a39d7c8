Design-review findings
======================

We keep every finding of the plan's reviews here with its failing case, severity, fix, and the test or
run that covers it. Where the part is not built yet, the row names the plan step that brings it and the
``signoff/pending`` row that holds it open. Plan steps are those of the architecture's issue order
(step 1 is the template, the first cells and the routed block).

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The counter needs six two-input gates (A, T1, T2, TC, P, T3) but the slices held four, and TC had
       no converter.
     - Gate list per slice, three gates and two converters in slice 3, A on ``mcml_ugate_2``.
     - Step 7, ``spec:counts`` on the extracted macro (pending ``mcml:spec:counts``).
   * - 2
     - high
     - Nets between slices had no vertical layer.
     - Through columns for the clock pair, RST, SE, SLEEP, CE, SI, the counter's inter-slice pairs and
       the five outputs, on the Metal4 tracks of ``[columns]`` in ``tech/slice.toml``, with the N column
       of a pair next right of its P. The tiler draws them over the cells and joins each to its pin by
       a Via3-Metal3-Via2 stack. This replaced the first scheme, Metal2 columns on even tracks kept
       empty in every cell (finding 15).
     - ``tests/test_template.py`` (columns on distinct tracks inside the widest slice, pairs on
       neighbouring tracks, garbled entries) and ``tests/test_layouts.py`` (no cell draws Metal4 or
       Via3). LVS of ``mcml_count10`` comes with step 7.
   * - 3
     - high
     - An ideal IREF source fed an open switch in sleep, so its node rose to about 7 V and 20 uA stayed in
       I(VDD).
     - IREF_EN turns the outside reference off, the bias cell clamps IREF to VSS in sleep, and benches
       model the reference as an enabled PMOS mirror counted in I(VDD).
     - ``benches/sleepbias.sp`` and the ``bias_standby`` row of ``signoff/mcml.toml``. In
       ``tests/test_benches.py`` the sleep ratio, sleep current and output drop are compared with a DC
       operating point in the sleep state, and the active current with a hand sum of the tails and bias
       branches. Stack and macro rows come with steps 3 and 7.
   * - 4
     - high
     - The scheme (b) pass PMOS had its body at VDD and woke the tail line in microseconds at the fast
       corner.
     - Pass PMOS in an NWell of its own tied to its VRFN terminal, RST held high through wake-up, N from
       the worst of three corners with a 2x margin.
     - LVS of ``mcml_sleepbias`` (body net) and the stretch row ``bias_wake`` at typ and slow in signoff.
       ``tests/test_benches.py`` runs the bias bench on the schematic at the fast corner (-40 C, 1.32 V)
       and holds its wake-up within 3x of typical. The planted bug ``tests/faults/pass_body_at_vdd.patch``
       moves the pass PMOS body to VDD in a copy of the schematic generator. That copy woke in 1153 ns
       against 33.9 ns for the committed cell (10 ns step, 20 us sleep), and the test catches it. The
       typical wake-up of both lines is compared with a separate run at a 0.1 ns step in the same file.
       The wrapper's N comes with step 9.
   * - 5
     - high
     - One Liberty file held CML and 50 % VDD thresholds.
     - Three Liberty files, one threshold set each, read back by the characteriser.
     - Step 2 onwards (pending ``mcml:liberty`` and ``mcml:arcs``).
   * - 6
     - high
     - Reset under the clock pair made a third level that could never keep 50 mV of saturation margin.
     - At most two levels, reset and set as their own tailed pairs.
     - Step 2 (``mcml_dfr_1``) and the sizing study of step 6.
   * - 7
     - high
     - RST and SE through CML converters leaked 2.85 uA of 18.4 uA at slow.
     - RST, S, SE and SLEEP stay rail-to-rail CMOS pairs.
     - Step 3 and ``spec:controls`` in step 7.
   * - 8
     - high
     - CI was planned at 100 minutes against the brief's 60.
     - Stage budgets summing to 56 minutes on 2 cores, stage times printed by CI.
     - ``.ci/run`` prints the time of each stage and the total.
   * - 9
     - high
     - The tap at the left end of a slice allowed only 20 um of slice (LU.b), and bottom rows had no tap.
     - Tap in the middle of each slice and in each bottom row, slices at most 40 um.
     - ``latchup.max_slice`` in ``tech/slice.toml`` with its tests, and signoff ``drc``, which places
       each row cell between taps. DRC of ``mcml_stack4`` comes with step 3.
   * - 10
     - medium
     - Slice 0 sat unmirrored on the bottom row, so VDD met VSS.
     - Rows alternate R0 and MX from the bottom row up.
     - ``rows.flip`` in ``tech/slice.toml``, signoff ``abutment`` (every pair in every flip, rows sharing
       rails) and the routed block, whose rows alternate.
   * - 11
     - medium
     - The area aim for a whole slice was out of reach.
     - Area is reported per bit and like for like against sg13g2_sdfrbp_1 and sg13g2_dfrbp_1.
     - signoff goals, once ``mcml_dfr_1``, ``mcml_sdfr_1`` and the macro exist (pending
       ``mcml:goals:*``).
   * - 12
     - low
     - One fault entry was to fail two checks.
     - One named ``[[fault]]`` entry for each check.
     - signoff ``faults``, from step 2 (pending ``brief:fault:*``).

Second review of the plan
-------------------------

These cases were found by reading the plan. R2.1 was run on the extracted cell by signoff and on the
schematic by a study probe, and R2.2 is covered by the layout tests. R2.4 was run only as the study
probe named in its row. R2.3 and R2.5 have no part yet, and nothing was run for them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2.1
     - high
     - In sleep the VRFP driver turns off and VRFP floats, so the loads may turn off and outputs drift
       to mid-rail.
     - An NMOS gated by SLEEP pulls VRFP to VSS in sleep, so every load stays on and outputs sit at VDD.
     - ``benches/sleepbias.sp`` averages over the second half of a 200 us sleep. The ``bias_out_sleep``
       row of ``signoff/mcml.toml`` holds a gate output within 30 mV of VDD there, and ``bias_vrfp_sleep``
       records VRFP (a few uV). ``python3 study/sizing/review_probes.py pulldown DIR`` runs the bench on
       the schematic with and without the pull-down. Without it VRFP averaged 0.46 V (typ) and 0.06 V
       (slow) over the second half of the sleep, with the outputs still within 0.05 mV of VDD, so in this
       circuit the pull-down defines the level rather than rescuing the outputs (table in
       ``study/sizing/README.md``).
   * - R2.2
     - high
     - Full-height cell Metal2 columns short unrelated nets when OpenROAD places row cells freely.
     - Cells may draw Metal2 on any track but stop it a full Metal2 space (``metal2.end_inset``) inside
       the top and bottom edges, and they draw no Metal4 (F.11). The through columns run on Metal4
       (finding 15). The tap's bias straps are the only full-height cell Metal2, and taps are aligned.
     - ``tests/test_layouts.py`` (Metal2 one grid step past the inset, straps only on the tap's strap
       tracks, a cell with Metal4 or Via3) and the routed block.
   * - R2.3
     - high
     - The wrapper has no power-up state, so READY can rise with the counter never reset.
     - A power-on reset input forces SLEEPING, so the machine leaves through WAKING and RESETTING.
     - Step 9 (pending ``brief:wrapper:power_on_reset``).
   * - R2.4
     - medium
     - The wake-up wait leaves out the outside reference's own start-up time.
     - A maximum IREF settling time after IREF_EN is an interface requirement, modelled in the wake-up
       bench and counted in N.
     - ``benches/sleepbias.sp`` has a start-up delay parameter ``tref`` for the reference. No test or
       signoff row sets it. The study probe ``python3 study/sizing/bias_corners.py DIR CELLS tref=1u
       tlong=20u tmax=1n`` gives the wake-up with a 1 us reference delay (table in
       ``study/sizing/README.md``). The requirement and N come with step 9 (pending
       ``brief:interface:iref_settling``).
   * - R2.5
     - medium
     - CMOS output slews measured at 20 % and 80 % of the CML swing scale badly to the glue's 20 % to
       80 % of VDD.
     - The two files with CMOS outputs use 20 % and 80 % of VDD as slew thresholds, with CML input ramps
       given as the equivalent slew on that scale.
     - Steps 5 and 8 (pending ``brief:liberty:cmos_slew_thresholds``).

Review of the built cells
-------------------------

These are findings 13 to 21 of the shared review of the built cells and the plan change. Rows 13, 14,
16, 17 and 19 were run in this step as the sweep, the mismatch run and the signoff runs named in
them. Row 15 has its template and cell rules, held by the tests named in it, while the tiler that
draws the columns is still to come. Rows 18, 20 and 21 have no part yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - high
     - One pair size (1/0.13) for both levels. Six AND stages, each driving the next one's lower pair,
       fell to the wrong logic value at slow.
     - Roles ``pair_upper`` and ``pair_lower`` in ``tech/slice.toml`` (3.0/0.13 over 2.5/0.13), and the
       buffer's ``pair`` (0.75/0.13), chosen as the narrowest widths that meet the window and the
       margins at typ and slow with both resistor corners (``python3 study/sizing/pair_sweep.py DIR
       --divider``, table in ``study/sizing/README.md``).
     - The sweep and ``tests/test_pair_sweep.py``. The chain bench ``benches/chain.sp`` comes with the
       universal gate, step 5 (pending ``brief:bench:chain``).
   * - 14
     - high
     - Each cell's ``levels`` drove ideal 0.30 V inputs, so a cell that loses swing passed alone.
     - Every CML input of every cell's ``levels`` is driven at the window's worst levels (VDD - 0.24 V,
       VDD - 0.03 V), and outputs must meet the same window.
     - Signoff ``logic`` of ``mcml_buf_1`` and ``mcml_buf_2`` at typ and slow on the extracted cells.
       ``tests/test_levels.py`` holds every CML cell's ``levels`` in ``signoff/mcml.toml`` to the window
       of ``tech/slice.toml``, with cases one step past each edge. The swing rows ``buf_swing_x1`` and
       ``buf_swing_x2`` drive the same levels and have a minimum of 0.21 V.
   * - 15
     - medium
     - Cells keep the even Metal2 tracks empty for the macro's columns, which costs area in every cell.
     - Through columns and the VDD and VSS stripes on Metal4 (``[metal4]`` and ``[columns]`` of
       ``tech/slice.toml``), drawn by the tiler over the cells, each column joined to its pin by a
       Via3-Metal3-Via2 stack. Cells use every Metal2 track, may be any number of sites wide and draw
       no Metal4 or Via3. A stripe drops to the rails only on the tap's drop tracks or over a fill,
       which keep those tracks free of Metal2 from edge to edge.
     - ``tests/test_template.py`` (Metal4 pitch and width against the kit's tech LEF, columns distinct
       and inside the widest slice, the N column next right of its P, strap and drop tracks inside the
       tap, garbled and missing entries), ``tests/test_layouts.py`` (a cell with Metal4 or Via3 fails,
       Metal2 on any track passes, the tap's drop tracks and every fill track stay free full height, a
       pair whose N is not on the next track right fails) and ``tests/test_lef.py`` (pins on any track,
       bias straps only on the tap's strap tracks). The columns and stripes come with the tiler, step 3
       (pending ``brief:cell:mcml_stack4``).
   * - 16
     - high
     - The swing followed the rppd corner with a constant IREF, so a window fixed in volts failed at one
       resistor corner.
     - IREF is specified as a voltage over an rppd resistor mirrored into the macro (``[reference]`` of
       ``tech/slice.toml``). Benches and the signoff fixture model it so, and the README and the bias
       cell's datasheet state the requirement.
     - ``tests/test_benches.py`` holds the reference lines of both benches and of the fixture to
       ``mcml.spice.outside_reference`` and checks by hand that IREF times the inner resistor stays at
       ``vref`` over the resistor corners and temperature. The sweep runs both references at ``res_bcs``
       and ``res_wcs`` (swing spread table in ``study/sizing/README.md``). Signoff itself runs typical
       resistors only (pending ``brief:study:resistor_corners``).
   * - 17
     - high
     - Saturation margins judged with inputs at the window's edges read high, while a self-consistent
       chain left the upper device 42 mV at slow.
     - Margins of the conducting upper device and the tail are judged with inputs from real buffers and
       the stage's own deepest VOL.
     - The sweep's margin columns. The chosen 3.0/2.5 stage keeps 86.0 mV on the upper device and
       185.8 mV on the tail at slow (least over the resistor corners).
   * - 18
     - medium
     - From an unknown state with RST = 1, an X on D kept Q at X through reset.
     - RST and S take precedence over every CML pair.
     - Step 2, the Verilog model and signoff ``logic`` of ``mcml_dfr_1`` (pending ``brief:cell:mcml_dfr_1``).
   * - 19
     - low
     - A non-conducting upper device at window inputs showed a negative margin, which a rule on every
       device flags.
     - The margin rule names the conducting upper device and the tail.
     - The sweep judges only the upper device that carries the current while B is high, and the tail.
       ``tests/test_pair_sweep.py`` has cases just past 50 mV.
   * - 20
     - high
     - Liberty thresholds written as shares of VDD, which signoff reads as shares of each pin's swing.
     - 50 % delay and 20 %/80 % slew thresholds in every file, one file for the cells and the converter.
     - Step 2, signoff ``liberty`` and ``arcs`` (pending ``mcml:liberty`` and ``mcml:arcs``).
   * - 21
     - medium
     - ``cell_leakage_power`` counted the fixture's bias cell and reference as the cell's leakage.
     - No leakage in the Liberty files; each cell's sleep current goes in the per-cell table.
     - Steps 2 and 8 (pending ``brief:doc:cell_table``).

Review of the first three cells and of the area plan
----------------------------------------------------

This is finding 25 of the shared review of the first three cells. Findings 24, 26, 31 and 32 are in the
next section with ``mcml_dfr_1``; findings 22, 23 and 27 come with the parts that answer them (the
noise margin under mismatch and the characteriser).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 25
     - medium
     - The generator could not draw a new cell from a description. The unit columns and pin tracks in
       ``mcml/layouts/gates.py`` came from searches whose scripts were never committed; probe
       flip-flops needed 16 to 78 trials each, and 15 of 15 hand-picked pin sets of the scan flip-flop
       failed.
     - A description lists devices, units and ``over`` only. The placer (``mcml/layouts/pack.py``)
       packs each unit leftmost on the grid, keeps a unit's Activ over the units it stands on, and
       searches each site fewer in full down to the bound of the Activ that share a height. The router
       orders the pin rows by the tracks clear of Via1, the pin track sets by the distance to each net's
       nearest Via1 with P and N on neighbouring tracks, and skips a set that leaves a Via1 no way out.
       Every search stops at a count, and ``python3 -m mcml.layouts`` prints the counts and the time.
       ``mcml_buf_1``, ``mcml_buf_2`` and ``mcml_dlat_1`` come out at 5, 9 and 11 sites as before, each
       at its Activ bound.
     - ``tests/test_stage_layout.py``: the three widths no wider than before, no placement one site
       fewer, each search bound at the count its cell used and one fewer, the patched latch with each
       bound halved, a unit that fits nowhere, garbled descriptions. Signoff ``drc``, ``lvs``, ``pex``,
       ``routed``, ``abutment`` and ``faults`` of the signoff run of 2026-12-20 19:18 UTC.

The flip-flop and its reset
---------------------------

These are findings 24, 26, 31 and 32 of the shared review of the first three cells, answered by
``mcml_dfr_1``, and two findings of our own from building it. Figures marked "schematic probe" came
from decks run by hand at slow on the schematic (RESET_B released 1 ns before and after a CLK rise,
D opposing, the clock from an x1 buffer); the others name the signoff run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 24
     - high
     - A separate tailed reset pair summed onto Q must carry more than the latch's own current, and
       adds two tails to each flip-flop.
     - Each latch's tail current passes a rail-driven pair: the feed switch (``reset_feed``, gate RB)
       between the clock pair's common node and the tail, and the pull switch (``reset_pull``, gate
       RST) from the latch's true output to the tail. No tail is added.
     - ``spec:dfr_tail_margin`` and ``spec:dfr_upper_margin`` (at least 50 mV at slow with the feed
       switch in the path, clock and D from x1 buffers: 99 and 106 mV on the extracted cell in the
       signoff run of 2026-12-20 23:06 UTC), ``spec:dfr_reset`` and ``spec:dfr_reset_low`` (Q against
       the Verilog model, and never past mid-swing while RESET_B is low), ``logic`` and ``lvs`` of
       ``mcml_dfr_1``, ``tests/test_schematics.py`` (the flop's devices).
   * - 26
     - high
     - With the complement of RST from one inverter in the bottom row both reset devices are off at
       release and every tail of the macro is cut.
     - The cell has the one CMOS pin RESET_B and makes RB and RST itself with three inverters, so no
       column carries a complement and each cell's release stands on its own.
     - ``spec:dfr_reset`` with a second flip-flop whose RESET_B comes from the kit's
       ``sg13g2_inv_1`` loaded with 50 fF, ``tests/test_template.py`` (row 32).
   * - 31
     - medium
     - A plain inverter for RST gave no make-before-break; the hold differential dipped to 0.151 V
       and 0.067 V at slow in the review's probe.
     - Two inverters give RB a sharp edge from any RESET_B edge, and a third makes RST from RB. The
       review's weak pull-down for that third stage made the dip deeper, not shallower: with a 0.3/1.0
       pull-down and a 1.0 um pull switch the least hold differential was 0.094 V (release after the
       rise) and 0.119 V (before), against 0.173 V and 0.218 V with a plain stage and a 3.0 um pull
       switch (schematic probe, sharp edge). The third stage is therefore a plain inverter of the
       ``switch_n`` and ``switch_p`` sizes; the dip comes from F.13.
     - ``spec:dfr_release_hold`` (open, ``signoff/pending``), the mismatch run of
       ``study/reset/release.py``.
   * - 32
     - low
     - ``tech/slice.toml`` ``[columns]`` listed RST, RST_N, SE, SE_N and SLEEP columns.
     - One RESET_B and one SCE column; SLEEP reaches only the bias cell.
     - ``tests/test_template.py::test_rail_driven_controls_take_one_column_each``.
   * - F.13
     - high
     - While RESET_B is low the feed switch is off, and the clock pair's common node and the nodes
       under the upper pairs float up through the upper devices to about 0.94 V at slow, against
       0.43 V in operation. At release the tail current first discharges them, so the holding latch's
       load lifts its low output. With a 1.0 um pull switch the holding differential fell to 0.094 V
       at slow, and with the kit inverter's slow edge Q was still inside the
       window 0.8 ns after the release (schematic probe, sampled before the next clock edge).
     - The pull switch is 3.0 um, so that it keeps Q down while the feed switch discharges the
       node, and RST follows RB through a plain inverter. This raised the least hold differential to
       0.174 V (sharp edge) and 0.122 V (slow edge) at slow on the schematic. It is still under our own
       bound of 0.21 V, the window's differential. On the extracted cell (signoff run of 2026-12-20
       23:06 UTC) the least was 0.129 V at typ, and at slow 0.148 V with the sharp edge and 0.07 mV with
       the kit inverter's edge, where 3 of 19 samples of Q sat inside the window though none on the
       wrong side. That least comes at the release 1 ns before a CLK rise: the master starts to follow D
       about 0.5 ns after RESET_B crosses mid-supply and has only just passed mid-swing when the clock
       crosses, so at slow the cell needs more than 1 ns from release to a clock edge. The routed cell's
       wiring on the common nodes, which the schematic probes lack, makes it worse.
     - ``spec:dfr_release_hold`` and ``spec:dfr_reset``, both open in ``signoff/pending``; the next sizes
       (plan step 2a), shorter common-node wiring, or a keeper that holds the common node near its
       level while reset is held are the remedies still to try.
   * - F.14
     - medium
     - The stage generator could not draw the flip-flop. The placer's forward check scanned every later
       unit from the left edge at each step and spent its positions before a first placement; the full
       search below 33 sites had no end; the first arrangements needed 15 nets across one cut of 13
       Metal3 rows; a pad across a row and a Metal2 piece stretched to the minimum area blocked other
       nets even while ripping up; and the packed placements ran out of rip-ups.
     - Each unit's search starts where it last fitted (placing more units only moves a fit right);
       ``NARROWING`` bounds the search below the first width and the narrowest placement found
       stands; PMOS units may stand over their NMOS partners; pads and stretched pieces belong to
       their net and go when it is ripped up; a description may ask for its unit groups to be moved
       apart, one Metal2 track more at each try up to ``SPREAD``; ``RIPS`` is 1000. A lone Via1 (an
       open gate) is stretched to the minimum area, and GatPoly keeps half its space from the top and
       bottom edges for the mirrored row. ``mcml_buf_1``, ``mcml_buf_2``, ``mcml_dlat_1`` and
       ``mcml_sleepbias`` draw the same GDS as before.
     - ``tests/test_stage_layout.py`` (groups moved apart, the flop at one track and refused at none,
       narrowing stopped at its bound, pads ripped with their net, room made through routed nets only,
       a lone Via1, GatPoly at the edges), ``drc``, ``lvs``, ``abutment``, ``routed`` and ``faults``.

Findings of our own
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F.1
     - medium
     - ``mcml_buf_2`` drew each load as one 1.0 um finger against the replica's 0.5 um finger, and its
       schematic gave the tail 2 um fingers against the diode's 1 um. Narrow-width effects then set its
       swing at typ to 0.332 V on the extracted cell (row ``buf_swing_x2`` of the datasheet
       ``doc/cells/mcml_buf_2.md`` as committed in 02ba865, from the signoff run of 22:57 UTC that day)
       and 0.399 V on the schematic (``python3 study/sizing/review_probes.py drive2 DIR``), against
       0.30 V.
     - Loads and tail scale by fingers at constant finger width (``scale = "fingers"`` in
       ``tech/slice.toml``), in both the schematic and the layout.
     - The ``buf_swing_x2`` row of ``signoff/mcml.toml`` (0.305 V at typ, 0.304 V at slow after the fix,
       in ``doc/cells/mcml_buf_2.md`` from the signoff run of 2026-12-20 10:31 UTC) and
       ``tests/test_schematics.py``.
   * - F.2
     - medium
     - The bias bench's 10 ns step limit sampled the wake-up too coarsely. VRFP read 103.7 ns against
       33.8 ns with a 1 ns limit at typ on the schematic (``python3 study/sizing/review_probes.py wake
       DIR``).
     - The wake-up rows run a 20 us sleep with a 1 ns step limit. In the same probe a 20 us and a 200 us
       sleep, both at 1 ns, gave 37.8 ns (VRFN) and 33.8 ns (VRFP) at typ.
     - The ``bias_wake`` and ``bias_vrfp_wake`` rows of ``signoff/mcml.toml``. ``tests/test_benches.py``
       compares both figures at typ with a run from the settled sleep state at a 0.1 ns step.
   * - F.3
     - high
     - A latch of two 1/0.13 levels loses its state in hold when its clock sits at the window's worst
       levels. In the divide-by-two of two such latches the slave settled at the symmetric point within
       a few ns of its first hold phase, at every rate from 0.1 GHz, at tt and ss.
     - ``pair_upper`` and ``pair_lower`` come from the sweep (3.0 and 2.5 um). Every candidate with a
       1.0 um upper pair fails to divide.
     - ``python3 study/sizing/divider.py DIR 1.0 1.0 ...`` and the toggle-rate columns of the sweep
       (tables in ``study/sizing/README.md``). The ``logic`` check of ``mcml_dlat_1`` drives its clock
       and data at the window's worst levels at typ and slow. It passed on the extracted cell in the
       ``signoff run signoff/mcml.toml`` of 2026-12-20 19:18 UTC, from which ``doc/cells/`` is written.
   * - F.4
     - medium
     - With the chosen buffer pair in the bias cell's replica, the sweep's narrowest stage (3.0/2.0) met
       VOL at slow by 15 uV, far inside ngspice's node tolerance (RELTOL times VDD, 1.08 mV at slow), so
       its pass was a matter of where the solver stopped.
     - The sweep counts a figure within RELTOL times VDD of a bar as undecided, which is a miss. The
       choice is then 3.0/2.5, which meets VOL at slow by 3.8 mV.
     - ``tests/test_pair_sweep.py`` (cases 0.1 mV inside and outside the band, and the 15 uV pass).
   * - F.5
     - high
     - At the chosen sizes only 9 of 30 mismatch samples at slow hold the output window. Without
       mismatch the AND's and the buffer's low levels sit 5 and 6.5 mV inside it, against a sigma of
       about 25 mV that comes mostly from the replica and reference tails, each gate's tail and the
       loads.
     - Not fixed. A 4x tail and load cut the sigma to 15.4 mV but hold 10 of 30. The widest pairs within
       the sweep's bars (4.0/4.0, buffer 2.0) with the 4x tail and load hold 25 of 30.
     - ``python3 study/sizing/mismatch.py DIR --attribute`` (tables in ``study/sizing/README.md``),
       pending ``brief:study:mismatch_window``.
   * - F.6
     - high
     - The first generated buffers shorted A to A_N. Each gate head's Metal1 ran to the nearest free
       track, which lay past the other head, and the placer's spacing check saw one merged shape and no
       space to judge. LVS of ``mcml_buf_1`` and ``mcml_buf_2`` found it.
     - A head's Metal1 must keep the Metal1 space to every head on its side, and the placer refuses a
       unit in which one piece of Metal1 holds the Via1 of two nets.
     - ``tests/test_stage_layout.py`` (two nets on one piece of Metal1 and the same pieces one space
       apart) and ``lvs`` of every generated cell.
   * - F.7
     - high
     - With every Metal2 track free, the router put Via2 pads on the first track, whose Metal3 came
       0.095 um from the cell side. Two such cells side by side broke M3.b in the ``abutment`` check.
       The first fix, no Metal3 on the side tracks, left ``mcml_buf_1`` at 3.36 um.
     - Metal3 keeps half a space from both sides except on the VRFN and VRFP lines, which run across
       every cell. On a side track the Via2 pad stands across its row (0.2 um wide), on even rows only
       and never beside a bias line, and the rows beside it stay clear of Metal3 of any net there. Two
       such pads a row apart broke M3.b in ``drc`` of ``mcml_dlat_1`` before the even-row rule.
     - ``tests/test_stage_layout.py`` (pads at and one grid step past each side limit, odd rows and the
       rows beside a bias line refused, the rows beside a pad blocked for every net) and ``drc`` and
       ``abutment``.
   * - F.8
     - medium
     - In a chain of four one-finger devices on separate gates, as the latch's sampling and hold pairs,
       the inner heads sit 0.51 um apart and no Via1 pad fits beside them, so the quad did not place.
       As two separate pairs the latch was 8.16 um wide.
     - ``devices.mos`` takes ``head = "alternate"``, which puts the even fingers' heads on top and the
       odd ones' below. Units of more than two fingers on separate gates use it, and their heads may
       take a strip's track, which is free beside the Activ. The latch is 5.28 um wide (11 sites), the
       SIZE of ``lef/mcml_dlat_1.lef`` written by ``python3 -m mcml.lef``. The ``lvs`` area of the
       signoff run of 2026-12-20 19:18 UTC, 39.92 um2, agrees with it.
     - ``drc`` and ``lvs`` of ``mcml_dlat_1``.
   * - F.9
     - medium
     - The first generated ``mcml_buf_1`` was 3.36 um wide against 2.88 um drawn by hand, because every
       strip and gate has its own Via1 on a track and the nets cross on Metal2 and Metal3 instead of in
       Metal1 between the pair and the loads.
     - Pads across the row on the side tracks (F.7), and unit columns and pin tracks taken from a search
       over the description (a scratch script, not committed; since finding 25 the generator searches
       in the build). ``mcml_buf_1`` is 2.40 um and ``mcml_buf_2`` 4.32 um (4.80 um drawn by hand).
     - The LEF outlines and the ``area_um2`` figures of ``lvs``.
   * - F.10
     - medium
     - The first latch model wiped its state to X on any illegal clock pair. Behind ``mcml_buf_1`` in
       Icarus the clock pair is briefly equal at every edge, because X and X_N update in separate
       zero-time steps, so the latch lost its state on every falling edge.
     - The outputs are X while the clock pair is illegal, and the state changes only while CLK is 1
       and CLK_N is 0.
     - ``tests/test_verilog.py`` (``test_latch_keeps_its_state_behind_a_buffered_clock``).
   * - F.11
     - high
     - Cell Metal2 at the half-space end inset (0.105 um) met a tap strap, which runs to the edge, in
       the row above or below: M2.b in the ``abutment`` check with ``mcml_dlat_1``. Taps in a macro stand
       in aligned columns, but a freely placed block can put any cell next to a tap vertically.
     - ``metal2.end_inset`` is a full Metal2 space, checked on every cell.
     - ``tests/test_layouts.py`` (the inset and one grid step past it) and ``abutment``.
   * - F.12
     - medium
     - Once the latch was 11 sites wide, the planted ``latch_q_swap`` no longer routed: with Q and Q_N
       exchanged, every pair of pin rows among the four tried held a Via1 of the other output on a pin
       track. The fault's build failed, which the ``faults`` check counts as no catch.
     - The router tries eight pairs of pin rows. The committed cells come out the same, because each
       routes within the first four. Since finding 25 the rows that most tracks cross clear of Via1 come
       first, and the patched latch routes on the first pair.
     - ``tests/test_stage_layout.py`` applies the patch to a copy and draws the latch clean, and
       ``faults``.
   * - F.15
     - medium
     - No document said how long RESET_B stays low after SLEEP falls (issue 29).
     - The ``mcml_sleepbias`` datasheet gives the rule beside its wake rows.
     - ``tests/test_datasheet.py``; the wrapper's N comes with step 9 (finding 4).

Review of the first cells' tests and set-up
-------------------------------------------

These findings came from a read of the tests and code after the first cells landed, and from a try of
the project on a fresh clone. Each fix has a test that fails on the old code.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T.1
     - high
     - Missing inputs passed. A missing ``values.csv`` emptied the datasheet figures, a missing area
       figure dropped its row, a missing ``drc.rpt`` counted as a clean route, a pin ``X`` without
       ``X_N`` skipped the pair check, the body-at-VDD guard passed when ``wake_ns`` was missing, the
       study runner ignored an unknown parameter and dropped unparsed figure lines, and the block's
       Makefile hid the flow's error behind a bare ``Error 1``.
     - Each fails with one line naming the file or item. The flow deletes the old routing report before
       ``detailed_route``, so an empty report can only come from a clean run.
     - ``tests/test_datasheet.py``, ``tests/test_libtest.py``, ``tests/test_layouts.py``,
       ``tests/test_benches.py``, ``tests/test_study.py``.
   * - T.2
     - medium
     - Figures that signoff does not re-simulate had no second method. A deck that doubled the wake-up
       passed every test, and no test named the bias levels, the active and sleep currents or the
       output drop in sleep. The buffer swing was checked only with ideal bias.
     - Each figure is compared once with a second simulation or a hand value, within a bound that fails
       at 2x and 0.5x. The wake-up is compared with a run at a 0.1 ns step, VRFN with a lone diode, VRFP
       with a lone load at the replica drop, the active current with a hand sum, sleep figures with a DC
       operating point, and the swing and tail current of ``benches/buf_levels.sp`` with IREF times the
       reference resistor and IREF times the tail-to-diode ratio.
     - ``tests/test_benches.py`` and ``tests/test_bench_measures.py``.
   * - T.3
     - medium
     - In ``benches/sleepbias.sp`` a line that never leaves the 1 % band after SLEEP falls printed a
       wake-up of minus the whole sleep (-6000 ns in the test's stand-in).
     - Such a line wakes at once and prints 0. The real cell cannot show it, because the pull-downs put
       both lines out of band in sleep.
     - ``tests/test_bench_measures.py``, with stand-in bias cells that settle in both orders, re-enter
       the band, never settle and never leave it.
   * - T.4
     - medium
     - The Verilog buffer model set ``X_N = ~X`` and ignored ``A_N``, so an illegal pair passed.
     - Outputs go to X unless every sampled CML pair is complementary. The rule is written once in
       ``mcml/verilog.py`` for every CML model.
     - ``tests/test_verilog.py`` runs the models in Icarus Verilog over 0, 1, X and Z on every input.
   * - T.5
     - low
     - IREF was ``USE SIGNAL`` in the LEF, and the bias pins were ``INPUT`` or ``OUTPUT ANALOG`` in the LEF
       but ``inout`` in the Verilog.
     - IREF, VRFP and VRFN are ``DIRECTION INOUT`` (as the kit's analog pad) with ``USE ANALOG`` in every
       LEF and ``inout`` in every Verilog model. The routed block places and routes with it.
     - ``tests/test_lef.py`` and ``tests/test_verilog.py`` compare the directions of the LEF and the
       Verilog. The datasheet port table reads them from the LEF (``tests/test_datasheet.py``).
   * - T.6
     - low
     - A LEF pin label 1 dbu outside its pin shape passed without joining any pin.
     - A label must lie inside or on its pin shape.
     - ``tests/test_lef.py``.
   * - T.7
     - low
     - The test harness kept the last value of a figure printed twice, dropped measure lines with
       ``targ=``, and accepted a bench parameter set on two ``.param`` lines.
     - A repeated figure with two values, or a value that is not one number, is refused when read. A
       parameter must be set on exactly one line.
     - ``tests/test_benches.py``.

Third review of the landings
----------------------------

A review of the last three landings tried the project as a new user would, on a fresh clone with an
empty HOME, and audited its claims. Each fix has a test that fails on the old code.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3.1
     - medium
     - The datasheet generator printed a report verdict of ``"banana"``, an ``area_um2`` of 12 beside a
       LEF outline of 39.92 um2, and a ``wiring_fF`` of -5. A schematic whose sizes stood on a ``+``
       continuation line gave an empty W/L/NG row.
     - The verdict must be one of signoff's. The ``lvs`` area must equal the LEF outline within the
       rounding of the SIZE numbers written, and the wiring must be positive. Continuation lines are
       joined, and a device without a readable w and l (and ng for a MOS) stops the generator. Each
       refusal is one line naming the file and the figure.
     - ``tests/test_datasheet.py``, with cases one step past each end of the outline's rounding and
       one step past the wiring bound.
   * - R3.2
     - medium
     - Nothing compared the ``pex`` wiring figure with a second method.
     - ``mcml/wiring.py`` estimates the wiring of a GDS by hand rules: the kit's tech LEF area and edge
       capacitance for every wire, plates across the space of facing wires on one metal from the kit's
       stack, and GatPoly over field oxide. The generator refuses a figure more than a factor of the
       square root of 2 from it. In the signoff run of 2026-12-20 19:18 UTC the extracted figures are
       0.74 (``mcml_tap``, mostly VSS and VDD wires that Magic does not count) to 1.15
       (``mcml_sleepbias``, the most crossings) times the estimate.
     - ``tests/test_wiring.py`` (hand values of a lone wire, facing wires, a shielded pair and poly;
       the committed figure of every cell against the cell as drawn, and its 2x and 0.5x refused).
   * - R3.3
     - medium
     - ``stage.check`` bounded unit columns and pin tracks only below. A load unit moved to column 12
       drew a 7.68 um ``mcml_buf_1`` with no fault.
     - A description stated its width in ``sites``, and a unit or pin at or past it was refused. Since
       finding 25 a description holds no column, track or width: the placer and router choose them
       inside the cell they draw, so the case cannot be written.
     - ``tests/test_stage_layout.py`` (``test_descriptions_carry_no_placement_numbers`` and the bound
       cases of finding 25).
   * - R3.4
     - low
     - The alternate-head refusal was tested at fingers of 0.3 and 1.0 um, while its edge lies between
       0.635 and 0.64 um.
     - Tested at the edge and one grid step past it.
     - ``tests/test_devices.py``.
   * - R3.5
     - low
     - ``mcml/spice.py`` fell back to a fixed kit folder when ``PDK_ROOT`` was unset, while the other
       modules refused. Run folders of the study were named ``build/lead/...`` and ``build/b2/...``.
     - Every module that reads the kit refuses in one line without ``PDK_ROOT``. The run folders are
       named after what they hold.
     - ``tests/test_kit_root.py``, ``tests/test_wiring.py``.
   * - R3.6
     - low
     - Reading ``lef/*.lef`` in glob order into OpenROAD left the cells read before ``mcml_site.lef``
       without a site. The README gave no venv line and no time for ``make``.
     - The README gives the OpenROAD lines that read the site first, the venv line and the time of
       ``make`` on 2 cores.
     - ``tests/test_readme.py`` runs the README's OpenROAD lines and checks every cell's site.

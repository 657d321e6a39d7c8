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
     - Metal2 through columns for the clock pair, RST, SE, SLEEP, CE, SI, the counter's inter-slice
       pairs and the five outputs, on the even Metal2 tracks of ``tech/slice.toml``. Cells keep those
       tracks empty and the tiler draws the columns.
     - ``tests/test_template.py`` (columns on even tracks, none shared) and ``tests/test_layouts.py`` (no
       cell Metal2 on an even track). LVS of ``mcml_count10`` comes with step 7.
   * - 3
     - high
     - An ideal IREF source fed an open switch in sleep, so its node rose to about 7 V and 20 uA stayed in
       I(VDD).
     - IREF_EN turns the outside reference off, the bias cell clamps IREF to VSS in sleep, and benches
       model the reference as an enabled PMOS mirror counted in I(VDD).
     - ``benches/sleepbias.sp`` and the ``bias_standby`` row of ``signoff/mcml.toml``. The sleep ratio is
       compared with a second simulation in ``tests/test_benches.py``. Stack and macro rows come with
       steps 3 and 7.
   * - 4
     - high
     - The scheme (b) pass PMOS had its body at VDD and woke the tail line in microseconds at the fast
       corner.
     - Pass PMOS in an NWell of its own tied to its VRFN terminal, RST held high through wake-up, N from
       the worst of three corners with a 2x margin.
     - LVS of ``mcml_sleepbias`` (body net) and the stretch row ``bias_wake`` at typ and slow in signoff.
       ``tests/test_benches.py`` runs the bias bench on the schematic at the fast corner (-40 C, 1.32 V)
       and holds its wake-up within 3x of typical. A copy with the pass PMOS body moved to VDD woke in
       1153 ns against 34 ns at typ in that test's run, so the test catches it. The wrapper's N comes with
       step 9.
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

These cases were found by reading the plan. Each was run where the part exists.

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
       records VRFP (a few uV). A schematic probe without the pull-down left VRFP at 0.46 V (typ) and
       0.06 V (slow) after 200 us with the outputs still at VDD, so in this circuit the pull-down defines
       the level rather than rescuing the outputs.
   * - R2.2
     - high
     - Full-height cell Metal2 columns short unrelated nets when OpenROAD places row cells freely.
     - Cells draw Metal2 only on odd tracks and stop it 0.105 um inside the top and bottom edges; the
       tiler draws the columns on even tracks. The tap's bias straps are the only full-height cell
       Metal2, and taps are aligned.
     - ``tests/test_layouts.py`` and the routed block.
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
     - ``benches/sleepbias.sp`` has a start-up delay parameter for the reference. The requirement and N
       come with step 9 (pending ``brief:interface:iref_settling``).
   * - R2.5
     - medium
     - CMOS output slews measured at 20 % and 80 % of the CML swing scale badly to the glue's 20 % to
       80 % of VDD.
     - The two files with CMOS outputs use 20 % and 80 % of VDD as slew thresholds, with CML input ramps
       given as the equivalent slew on that scale.
     - Steps 5 and 8 (pending ``brief:liberty:cmos_slew_thresholds``).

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
       swing to 0.33 V on the extracted cell and 0.40 V on the schematic at typ, against 0.30 V.
     - Loads and tail scale by fingers at constant finger width (``scale = "fingers"`` in
       ``tech/slice.toml``), in both the schematic and the layout.
     - The ``buf_swing_x2`` row of ``signoff/mcml.toml`` (0.305 V at typ, 0.304 V at slow after the fix)
       and ``tests/test_schematics.py``.
   * - F.2
     - medium
     - The bias bench's 10 ns step limit sampled the wake-up too coarsely. VRFP read about 100 ns against
       34 ns with a 1 ns limit at typ on the schematic.
     - The wake-up rows run a 20 us sleep with a 1 ns step limit, which gave the same wake-up as a
       200 us sleep at typ.
     - The ``bias_wake`` and ``bias_vrfp_wake`` rows of ``signoff/mcml.toml``.

Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. The findings below (R1 to R12) were fixed in the plan. A second reading of the plan
and the specification added S1 to S3; nothing was simulated for that reading, so each case
names the run or part that now answers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A long-L pfet_01v8 mirror load needs Vsg of 0.9 to 1.05 V, so at 1.4 V the diode side
       sits below the tail node plus a saturation voltage and gain and offset collapse.
     - serious
     - Load is pfet_01v8_lvt in weak inversion, with vdd - Vsg(load) at least the floor plus 4 Vt.
     - regulation bench at every corner (rows output_low, output_high, output_corners)
   * - R2
     - At ss_cold, 1.4 V and 100 uA the pass gate has 1 mV above the amplifier's output floor.
     - serious
     - Pass device near minimum L, pair sized so the floor stays at or below 0.55 V. The pass
       device is drawn at L = 0.18 um, not 0.15 um, because the shorter one leaks enough at
       ff_hot to lift vout at 1 uA (doc/failures.rst).
     - own row gate_margin (at least 50 mV, every corner); the sizing holds the same floor
   * - R3
     - Supply rejection at 1 kHz is fu/1 kHz; 30 kHz gives 27 dB at ss_cold.
     - serious
     - fu of 45 kHz at ss_cold as the target; the sizing scores rejection at ss_cold.
     - psrr bench, row supply_rejection at every corner
   * - R4
     - No unity-gain frequency meets both rejection and phase margin across ss_cold to ff_hot.
     - serious
     - Nulling resistor on res_xhigh_po, output bleed mirrored from nbias, phase margin scored at ff_hot.
     - loop bench, row phase_margin (ten load and capacitance points, every corner)
   * - R5
     - A dead bias passes the transient rows, since its current is "within 5% of final" from t = 0.
     - serious
     - Settling measured to the settled end value, with fixed windows on that end value.
     - own rows bias_current, gate_margin and startup_final at every corner
   * - R6
     - An ideal load sink drives vout negative before the pass device conducts.
     - serious
     - Loads are nfet_01v8 mirror sinks fed through a real source impedance.
     - every bench with a load
   * - R7
     - One deck per test runs the sizing on about one core.
     - serious
     - One deck per candidate with its mismatch copies and every test, eight decks in parallel,
       DC screening before the small-signal and transient runs, corners for the elite only.
     - runs/size_first_release and runs/size (throughput ratio of the batched deck against one
       circuit a deck)
   * - R8
     - Candidates that meet different mismatch draws, and the selection of the best of many noisy
       estimates, read the winner's 3-sigma about 30% low.
     - serious
     - Same seed and device order in every deck, each elite scored again on a second batch,
       5 mV of the window kept as margin.
     - sizing.decks (tied-off padding units keep the order), sizing.evaluate (seed 2 batch,
       25 mV floor on the output error)
   * - R9
     - ngspice drops res_xhigh_po's temperature coefficient, so corners understate the bias spread.
     - serious
     - Crossing runs outside CI with the resistor lengths scaled by 1.063 at 0 C and 0.894 at 70 C,
       and the sizing's extreme-corner decks scaled the same way (L2).
     - runs/crossings (ss_cold_scaled, ff_hot_scaled), runs/size
   * - R10
     - The tail slews the gate 55 mV in 5.5 to 8.7 us at ss_cold, not 3 us.
     - minor
     - Undershoot budgeted through the Miller path.
     - load_step bench, row load_step_undershoot at every corner
   * - R11
     - The right-half-plane zero gm_pass/Cm is below 500 kHz.
     - minor
     - Superseded by the nulling resistor.
     - loop bench
   * - R12
     - Start-up overshoot of about 0.36 V at ss_cold, which would not decay without load or bleed.
     - minor
     - The bleed; overshoot printed for the datasheet.
     - startup bench (overshoot_mv)
   * - S1
     - Settling windows looser than the rows (0.5 to 2 times the bias, 0.98 to 1.02 V) let late
       settling pass, and a rail that overshoots stops a window measure on its way up.
     - serious
     - Benches print the last time the signal is outside 5% (bias) or 2% (vout) of its own
       settled end value; the fixed windows check only that end value.
     - bias_start and startup benches; rows bias_startup, startup_time, bias_current, startup_final
   * - S2
     - The assembled regulator layout is never compared with its netlist, and a four-port top level
       leaves no place for loop injection.
     - serious
     - DRC, LVS and extraction on the whole regulator, and the extracted rows on that netlist.
       The top level already brings vfb out in leith_rail_core, which the loop bench uses.
     - signoff/leith_rail_core.toml (DRC, LVS, row core_output); every row of
       signoff/leith_rail.toml runs on the extracted core
   * - S3
     - Scaling only the bias resistor in the temperature runs leaves Rz 12% high at 70 C and
       overstates the phase margin by about 2 degrees.
     - serious
     - Scale the length of every res_xhigh_po device, Rz included, by the same factor.
     - spice/resistor_temperature.py scales all 13 resistor segments of the extracted core, for
       the crossings and for signoff/leith_rail_tc.toml

Review of the first release
---------------------------

The first release met every binding row on the schematic at tt, ss_cold and ff_hot. A review of
that design, made by simulating and reading it, found L1 to L9, and the figures in the failing
cases are the review's. Each fix is at the cause, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Supply already at 1.4 V at ss_cold, bias held in its zero-current state through the
       operating point and released at t = 0: st peaks at 0.15 V, the injector never conducts,
       and the core starts from its own leakage after about 0.2 s. The start-up relied on the
       supply's slope.
     - serious
     - st is pulled up by 16 series pfet_01v8 (0.42 um by 19.5 um, gates at vss), a channel
       current at any slope. Six bias units pull st back down once the core runs, so the
       injector turns off; the stack's current is part of the quiescent current.
     - static_start bench, own row static_start (at most 200 us, every corner); planted fault
       injector_on_nbias fails it; runs/crossings (static start and 100 ms ramp at ss_cold and
       ff_hot)
   * - L2
     - ff_hot, 1 uA, 50 pF: 50.1 deg, 48.0 deg with every res_xhigh_po length scaled by 0.894,
       mean minus 3 sigma 45.5 deg over 30 samples, before extraction.
     - serious
     - The sizing's extreme-corner decks carry the scaled lengths (1.063 at ss_cold, 0.894 at
       ff_hot) and a phase floor 5 deg above the row. A sizing run started from the first
       release's sizes and limited by counts chose the new sizes.
     - runs/size; runs/crossings (loop over 30 samples at ss_cold_scaled and ff_hot_scaled on
       the extracted core)
   * - L3
     - The loop bench's voltage- and current-injection copies drew different mismatch (outputs
       at 1.0050 and 1.0026 V in one ff_hot sample), so the combination mixed two circuits.
     - serious
     - One copy, and two ac runs on the same operating point with the injection sources' ac
       magnitudes swapped by alter.
     - loop bench; own row phase_margin_mismatch (30 samples, every corner, each at least 45 deg)
   * - L4
     - The Miller loop through Cm and Rz stays closed at the loop break, so a local loop can ring
       behind a good global phase margin.
     - serious
     - A ring bench: closed-loop operating point, a 10% load step with 100 ns edges at 1, 10 and
       100 uA with 5 and 50 pF. It finds a 1.5 MHz ring of the pass device's local loop that
       decays to 0.185 of itself in one period at worst (tt, extracted core, signoff sim ring).
       The first form of the bench read the ring about the final level and misjudged it
       (doc/failures.rst).
     - ring bench, own rows ring_decay (at most 0.25) and ring_tail (at most 50 uV) at every
       corner; runs/ring_measure
   * - L5
     - Mutants of the deck-to-cost path survived every test: worst taken as best over decks, the
       rejection or dropout sign flipped, the Miller cap left out of C_tot, the undershoot read as
       the overshoot, I_Q halved, the pass area counted once, the elite rule reverted, the
       mutation step halved or K_p doubled.
     - serious
     - Golden tests on a stored deck output (tests/cases/deck_tt_batch2), worst over decks with
       unequal values in both orders, the elite rule with a stubbed runner, and the mutation
       step's mean magnitude against its closed form (0.0507 of the interval, within 3%).
     - tests/test_evaluate.py, tests/test_measure.py, tests/test_genetic.py
       (test_mutation_step_mean_magnitude), tests/test_cost.py
   * - L6
     - Clamps on the undershoot and I_Q ran before cost's positivity check, so a flipped I_Q sign
       won; a catch of ValueError swallowed the injection-sign error.
     - serious
     - Clamps removed; only the no-crossing case is caught; a screened copy with a non-positive
       DC loop gain stops the run.
     - test_flipped_quiescent_sign_raises, test_zero_undershoot_raises,
       test_negative_loop_gain_in_a_screened_copy_raises, test_swapped_current_sign_is_caught
   * - L7
     - The cost departed from the dissertation's FoM_c without saying so (undershoot for delta V,
       dropout and V_LR taken differently, A_c left out, C_tot estimated, roulette by rank).
     - serious
     - Each departure and its reason is stated where the cost, the evaluation and the
       optimizer are defined.
     - sizing/cost.py, sizing/evaluate.py, sizing/genetic.py (read)
   * - L8
     - make size deleted the committed record before running, printed no line per generation,
       hard-coded the elite count, and kept code used only by tests.
     - minor
     - Output to build/size by default, a finished record copied into runs/ by hand, one line per
       generation, the elite from the optimizer's settings, dead code removed, the commit and
       circuit constants in the record.
     - runs/size (record.jsonl, stdout.txt); test_elite_count_is_the_optimizer_s
   * - L9
     - Corners and floors repeated the limits file; sizes had copies in the schematics and would
       have a third in the layout.
     - minor
     - The sizing reads corners and floors from the sign-off files (tomllib); the layout scripts
       read runs/size/chosen.json, which the schematics are tested against.
     - test_corners_are_the_limits_file_s, test_floors_are_the_specification_s,
       tests/test_schematic_sizes.py, layout/common.tcl

Review of the start-up and floorplan
------------------------------------

One reviewer, given only the specification and the change, read the static start-up and the
core's floorplan. The review ran while the leaf layouts were being drawn, not wholly before them,
so its layout findings were fixed in the drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The start-up stack at L = 20 um falls in a pfet_01v8 bin whose ss parameters ngspice's
       default mode refuses, so every ss run would stop.
     - fatal
     - Stack drawn at L = 19.5 um.
     - static_start and bias_start benches at ss_cold
   * - P2
     - The bias resistor segments do not fit beside the bias units as single strips.
     - serious
     - Each segment is drawn as two strips of half its length, side by side in one column with a
       dummy strip at each side.
     - DRC and LVS of signoff/leith_rail_core.toml
   * - P3
     - Cm needs a side above the MIM generator's 30 um limit.
     - serious
     - The generator's limits are raised to 60 um in the pass cell's call.
     - DRC (KLayout and Magic) and LVS of signoff/leith_rail_core.toml
   * - P4
     - The pass cell uses metal3 and metal4 (MIM and its top plate), so core tracks could short
       to it.
     - serious
     - The core keeps its metal3 tracks and metal4 crossing clear of the pass cell.
     - DRC and LVS of signoff/leith_rail_core.toml
   * - P5
     - Trapezoidal integration rings on nodes released from .ic, so start-up measures read the
       ringing.
     - minor
     - static_start and bias_start integrate with Gear.
     - static_start and bias_start benches

Review of the third release
---------------------------

The drawn regulator with its model and datasheet was read and simulated outside its own benches.
Each case was reproduced with the shortest run, then fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - signoff simulates with the kit's combined model set, where ngspice ignores res_xhigh_po's
       temperature coefficient, so ss_cold and ff_hot judged every row with the bias resistor and
       Rz at their 25 C values; the factors were cited as if measured on silicon.
     - serious
     - The factors come from the combined card (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 about
       25 C) in spice/resistor_temperature.py, cited by name. A second configuration,
       signoff/leith_rail_tc.toml, runs every row on copies of the extracted netlists with every
       res_xhigh_po length scaled to its corner's temperature, made by a make step.
     - signoff/leith_rail_tc.toml in CI (make signoff); the datasheet quotes both
   * - T2
     - 8 of 15 one-line mutants of the model's assembled path survived every test.
     - serious
     - The model is split into functions named after their quantities, each tested on made-up
       block figures with known answers, and one three-sigma function serves every record.
     - tests/test_model_figures.py, tests/test_model_records.py (each of the 8 mutants was
       applied to a scratch copy and is caught)
   * - T3
     - make table on a fresh clone ran the model bench without build/venv and hid the failure.
     - minor
     - table needs the venv, prints the table and ends with the sign-off runs' status.
     - Makefile (make -n read; not run from a fresh clone)
   * - T4
     - The bias probe's W and L, the resistor deck's lengths and the count of strips with their
       noise put back were typed in or unchecked, and the curves typed the loop's corner.
     - minor
     - Read from runs/size/chosen.json and the netlist, the strip count checked, and the loop
       curve takes the corner with the lowest margin from its own run.
     - tests/test_model.py, tests/test_model_figures.py; doc/curves/plot.py
   * - T5
     - The output's gain from vdd peaks above 0 dB near 1.4 MHz, beyond the 1 MHz sweep; the
       start-up overshoot, the output row's supply, the bias unit and the start-up stack were
       misstated.
     - minor
     - psrr bench and curve swept to 10 MHz, the peak printed and stated (+2.9 dB at ss_cold before the boost, +3.3 dB with it,
       5 pF); 106 mV overshoot from runs/crossings; 1.8 V at every corner; 13.35 nA; the stack's
       pfets are on.
     - psrr bench (gain_peak_db, printed); doc/datasheet.md
   * - T6
     - static_start and bias_start hung one tail unit on nbias, where the core hangs 12 tail and 8
       bleed units and now the boost's 4.
     - minor
     - Both benches hang the amplifier, pass and boost cells on nbias with the regulator around
       them. The static start at ss_cold reads 9.7 us on the schematic against 6.8 us before.
     - static_start and bias_start benches, rows static_start and bias_startup
   * - T7
     - runs/ held the model's record generator and the resistor scaling that CI would depend on.
     - minor
     - The generator is model/records.py, and the scaling is spice/resistor_temperature.py, which
       the make step, the crossings and the records call.
     - tests/test_model_records.py; Makefile

Review of the boost plan
------------------------

The plan's review of the boost and the reference (W1 to W10) was read against the boost. The
reference's cases (W1, W5, W7, W8, W9) belong to the reference and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W2
     - A boost that latches on after its first trigger, or comes up on after a brown-out, passes
       the quiescent row, which is taken with nothing stepping.
     - serious
     - Supply current 50 us after the last edge against its figure before the first.
     - rows boost_release (big step) and boost_release_brownout (brown-out, open: the brown-out
       leaves a relaxation oscillation, runs/boost)
   * - W3
     - A 40 mV/us supply edge needs about 0.13 uA into Cm and Cgd for the whole edge, which the
       0.16 uA tail gives only at about 80 mV of input error.
     - serious
     - The drawn boost trips on the rail's slope only, so it does not act on supply edges and
       the supply step stays at 73 to 136 mV on the schematic. A supply-edge trip of kick
       brought it to 54 to 60 mV and is not drawn (runs/boost, attempt 8).
     - row line_step (open, signoff/pending)
   * - W4
     - The brown-out row had no dwell and only a dip to 0.6 V.
     - serious
     - The bench holds each dip 200 us, dips to 0.6 V and to 1.0 V, and times the recovery from
       the end of the return edge.
     - brownout bench, rows brownout_peak and brownout_recovery (open, signoff/pending)
   * - W6
     - The tail was given as 0.19 uA; it is 12 x 13.35 nA = 0.16 uA.
     - minor
     - Corrected wherever the project states it.
     - bias_current row (13.35 nA at tt from bias_start)
   * - W10
     - A boost loop from vout through the detector to the gate is not broken by an injection at
       vfb.
     - minor
     - Both detectors and the auxiliary amplifier sense vfb, so the loop bench's break at the
       vout to vfb joint opens every loop through the output. At rest kick is low and the
       auxiliary amplifier carries no current, so it adds no gain to the loop.
     - loop bench and rows phase_margin, phase_margin_mismatch; ring rows

Review of the boost
-------------------

One reviewer, given only the specification, the boost's rows and the change, read the boost
cell and simulated it on the schematic (signoff's models, with its own copies of the decks)
while the cell was being drawn. The small load step of the ring bench never trips it (au and ad
stay above 1.37 V and kick below 67 uV at every corner), and no detector sits tripped at rest in
30 mismatch samples at any corner. The faults found are below, with B8, which the first sign-off
run on the extracted core showed, and B9 and B10, which came up while B5 and B6 were worked on
the extracted core. B10 is fixed; the others stay open, and the boost's missed rows stand in
signoff/pending with their records in runs/boost.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With kick held on, the loop through the auxiliary amplifier keeps 4.6 deg of phase margin
       at tt, 10 uA, 5 pF (9.7 deg at ss_cold, 6.6 deg at ff_hot). Its gm is about 20 times the
       error amplifier's and works into Rz, so vout rings near 7 MHz while the boost is on.
     - serious
     - Open. A boost that cannot ring needs a transconductor with little gain near zero error
       (a dead zone) or a one-sided pull; not drawn.
     - rows big_step_undershoot, big_step_overshoot, big_step_recovery (open)
   * - B2
     - The big-step bench's 50 ns step read the ring coarsely: 172.5 mV into 5 pF at ss_cold
       against 225.7 mV at 1 ns.
     - serious
     - The big-step, supply-step and brown-out benches step at 5 ns, within 1% of the 1 ns
       figure.
     - big_step, line_step and brownout benches
   * - B3
     - Over 30 mismatch samples the boost hunts after the 100 to 1 uA edge: recovery up to
       69.9 us (ss_cold) and 3.3 uA still drawn 50 us after the edge (tt).
     - serious
     - Open, with B1.
     - rows big_step_recovery and boost_release at the three corners; the mismatch run is the
       review's own and is not in CI, because 90 big-step runs would double CI's time
   * - B4
     - On a supply edge the rise or dip detector trips three to seven times in 10 us, and the
       boost adds 118.5 mV of overshoot on the falling edge (tt, 50 pF).
     - serious
     - Open. A supply-edge trip of kick brought the step to 54 to 60 mV on the schematic
       (runs/boost, attempt 8) and is not drawn.
     - row line_step (open)
   * - B5
     - During a dip to 0.6 V nbias falls to 0.26 V, MK3 cannot discharge kick, and the
       auxiliary amplifier holds the gate low, so the rail follows vdd and peaks at 1.38 V on
       the return; after a dip to 1.0 V the boost hunts for about 100 us.
     - serious
     - Open. The auxiliary amplifier's pull-down works from far less supply than its standard
       pfet mirror; with the mirror in lvt pfets the kicked amplifier held the rail after the
       dip to 0.6 V (1.03 to 1.06 V) and the start-up (84 mV at ss_cold), but the lvt mirror
       leaks into the gate at 70 C (B9) and was not kept. After the dip to 1.0 V the bias stays
       alive, kick is low, and the rise detector trips only once the rail has followed vdd by
       about 190 mV (1.19 V). Attempts 14 to 18 in runs/boost.
     - rows brownout_peak and boost_release_brownout (open), brownout_recovery (met)
   * - B6
     - The same start-up kick raises the start-up overshoot from 48 to 344 mV at tt.
     - serious
     - Open, with B5: the lvt mirror brought it to 84 mV at ss_cold and was not kept; an nfet on
       nbias in the auxiliary tail (attempt 14) left 158 mV at ss_cold.
     - row startup_peak (open)
   * - B7
     - The boost's cost was given as 17 nA; it is 18.6 nA at no load (0.3583 against
       0.3397 uA at tt) and 31 nA with 1 uA of load.
     - minor
     - Figures corrected in the datasheet.
     - row quiescent_boost (met)
   * - B8
     - On the extracted core the undershoot into 5 pF at tt is 332 mV against 136 mV on the
       schematic. The detectors run on 1.5 to 6 nA, and the layout's 60 to 80 fF on au, ad, uu,
       pb and adrain slow every trip; the schematic with those wire loads added reads 309 mV.
     - serious
     - Open. Neither a stronger kick discharge nor stronger loads helped (runs/boost, wire-load
       attempts), nor a dip detector that pulls the gate directly (attempt 15, 259 mV at best).
       A detector resting at a few nanoamps needs about 200 mV of dip to reach the microampere
       the gate needs, and a comparator chain loses a microsecond on its wired nodes; the
       analysis is in runs/boost.
     - rows big_step_undershoot, big_step_overshoot, big_step_recovery and line_step (open)
   * - B9
     - The lvt mirror of B5's attempt leaks into the pass gate at 70 C while kick is low. At W 2,
       L 0.5 um vout at ff_hot fell from 0.9990 to 0.9915 V and the regulation bench's lowest
       output over 30 mismatch samples to 0.9690 V, under 0.97 V; at W 1 um it fell to 0.9924 V,
       and the model, which holds no boost, then missed the extracted core by 6.7 mV at ff_hot
       against model_agreement's 5 mV.
     - serious
     - Not drawn. A switch in MA4's source cut the leak but unsettled the benches' operating
       points, and L 1 um did not draw (runs/boost, attempt 17). The cell keeps its standard
       mirror until a leak-free lvt mirror, or the boost in the model, is built.
     - rows output_low and model_agreement at ff_hot (met with the standard mirror)
   * - B10
     - The brown-out bench measured its recovery as the last crossing of the 2% band after the
       return edge; a rail that never leaves the band gives no crossing, the measure failed and
       the run printed the other copy's figure.
     - minor
     - The bench takes the last sample outside the band instead, and a rail that stays inside
       has recovered at once (0 us).
     - brownout bench, row brownout_recovery

Review of the tail boost
------------------------

The kicked boost was replaced by one without memory that adds current to the error amplifier's
own tail (runs/boost, "The tail boost"). The findings K1 to K7 on the kicked boost and F1 to F5 of
the plan's own review are answered first, each with the run or row that now covers it. Figures
marked S are from `bash .ci/run` on a clean clone of commit 63f0f6b (the extracted core, worst copy
of each bench); those marked D are from `signoff sim signoff/leith_rail.toml` on the extracted core
of commit e9ca291, an earlier drawing of the same cell.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Finding on the kicked boost
     - Now
     - Covered by
   * - K1
     - The rail rang at 7.7 to 12.2 MHz after the step up and reached 1.324 V at ss_cold; the
       bench read overshoot only after the step down.
     - The bench reads overshoot after either edge and the ring after either edge. After the
       step up the rail now rises 2.9 to 4.1 mV above its 100 uA level (S); the ring's decay per
       period after the step up is 0.18 to 1.47, above 0.25 at every corner.
     - rows big_step_overshoot and big_step_ring (open)
   * - K2
     - kick was a memory; recovery at ss_cold doubled to 34.4 us.
     - The cell holds no latch and no capacitor; every current in it follows the error at once.
       Recovery is 14.2 us at ss_cold and 18.3 us at tt (S), against 16.9 and 20.1 us with no
       boost.
     - row big_step_recovery (open)
   * - K3
     - The auxiliary amplifier could only pull the gate down below 1.3 V of supply, and drove the
       rail to 1.24 V on the falling edge of the dip to 1.0 V, outside the bench's window.
     - There is no second amplifier, and the brown-out window starts at the falling edge. Over
       the falling edge and the dip the rail now stays at or under 1.002 V (S, every corner).
     - row brownout_peak (open, see N3)
   * - K4
     - kick followed vdd at power-up and the rail followed the supply to 1.35 V.
     - The tail sinks stand behind a limit on nbias, so they carry nothing while the bias is
       dead. The start-up peak is 96.6 mV at ff_hot, within its row (S).
     - row startup_peak (met)
   * - K5
     - The brown-out peak comes from the core's gate winding up in dropout.
     - Not fixed, and made worse after the deep dip: see N3.
     - row brownout_peak (open)
   * - K6
     - The rising supply edge was unchanged.
     - The boost acts on the error at vfb on both edges: 155 mV at ss_cold, against 215 mV with
       no boost (S, runs/boost).
     - row line_step (open)
   * - K7
     - The boost was 8200 um2.
     - 51.26 um by 54.26 um, 2781 um2; the core is 0.0186 mm2 (`make layout`).
     - README, area

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Finding of the plan's review
     - Now
     - Covered by
   * - F1
     - Adaptive biasing is too weak; the boost needs a class-AB strength, each transfer run as an
       ideal element first.
     - The ideal transfers were run at three corners (runs/boost). The class-AB tail (the pair's
       starved side held at 80 nA) nearly meets the undershoot rows, but only if it acts at once:
       a 50 ns lag costs 56 mV and a 100 ns lag 103 mV of the 5 pF undershoot at tt.
     - runs/boost, ideal transfers
   * - F2
     - A boosted gm puts gm Rz far above one, and no bench saw a ring.
     - New row big_step_ring; the loop bench prints the margin with the tail held at three times
       its rest: 32.9 deg at ss_cold, against 45 (S).
     - rows big_step_ring (open) and phase_margin_boosted (printed, not gated)
   * - F3
     - A positive-feedback bias latches under mismatch.
     - The cell has no positive-feedback loop: its sensors are copies of fixed diodes, and the
       only loop is the regulator's own.
     - none needed
   * - F4
     - On the return from the dip to 1.0 V the gate must move 167 to 186 mV on the error alone.
     - After the dip to 1.0 V the rail peaks at 1.14 to 1.27 V (S); the wind-up limit and the
       supply-edge lift of the bound were not built.
     - row brownout_peak (open)
   * - F5
     - A tail that follows a pass replica is not common mode at balance.
     - The sinks follow the error, not the load; at rest they carry only their rest currents.
     - rows phase_margin and ring_decay (met)

One reviewer, given only the specification, the boost's rows and the change, read the cell and
ran it, added as transistor lines to the extraction of commit e98613b (as attempt 3 of
runs/boost), with the project's benches and decks of its own: operating points at 1.8, 1.4 and
1.0 V, an open-loop sweep of vfb and 30 mismatch seeds at 1.8 V at each corner. It found no
second operating point, the tail sinks stay off (at most 0.1 nA) while the bias is dead in the
deep dip, boost_release holds, and vref present before vdd does not move vref by more than
1 mV at 0.6 V of supply. It did not run the loop bench, the line step without the boost, the
start-up at ss_cold and ff_hot, or mismatch at 1.4 V. The reviewed cell had level chains of three
units and a limit of eight units of W 17.75, L 1.82 um. The drawn cell's chains have four units,
which brought quiescent_boost from 0.3720 to 0.3652 uA on the extracted core; its limit is four
units of W 12, L 0.5 um, after N3's first cause, which also brought the start-up peak at ff_hot
from 100.7 to 96.9 mV; and its sensors copy an eighth and a sixteenth of their diodes, against a
quarter and an eighth, after one mismatch sample of the temperature-true configuration at ff_hot
lost its operating point at 100 uA in the loop bench (N6). Its findings, with the drawn cell's
figures where they were run again (D):

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The ring after the step up into 50 pF rises from 0.08 without the boost to 0.58 with it
       (tt); the boost raises the loop's gain-bandwidth on each half period of the ring.
     - serious
     - Open. A boost that stays off near zero error (a dead zone) rings less but gives up
       undershoot (runs/boost, tail40 and attempt 2).
     - row big_step_ring (open)
   * - N2
     - The big-step rows are missed at every corner (drawn cell: 363, 452 and 333 mV into 5 pF
       at tt, ss_cold and ff_hot, S), though each is better than with no boost (502, 535, 450 mV).
     - serious
     - Open; the undershoot rows need the error sensed within tens of nanoseconds from a
       current the pair already carries (runs/boost).
     - rows big_step_undershoot, _50p, _overshoot, _recovery (open)
   * - N3
     - The deep brown-out's peak is worse with the boost: 1.541 V at tt and 1.729 V at ff_hot
       after the dip to 0.6 V, against 1.429 and 1.515 V without it (S). On the return edge the
       rail is still in dropout, the rail-low sensor asks for the full limit and the gate winds
       down further than the 160 nA tail alone would take it. In the reviewed cell the limit's
       258 um2 gate also held nbias at 0.30 V through the dip (1.702 V at tt); the drawn limit's
       gate is 48 um2.
     - serious
     - Open. A wind-up limit on the gate or a sensor that stays off while the supply is in
       dropout; neither is drawn.
     - row brownout_peak (open)
   * - N4
     - No headroom at 1.4 V: vgn stands at vref plus an lvt nfet's Vgs under body effect,
       1.433 V at tt, above a 1.4 V supply, so the level chain runs in triode and the rail-low
       side's extra tail current at vfb = 0.90 V falls from 202 nA (1.8 V) to 13 nA (ss_cold,
       1.4 V). At 1.0 V of supply the rail-low side is off.
     - serious
     - Open. A native diode and sensor would leave headroom but the diode-connected native runs
       with too little drain voltage to be copied (runs/boost, option n1).
     - rows big_step_undershoot at ss_cold (open)
   * - N5
     - The short (L 0.5 um) sensors and mirrors copy with large systematic errors because their
       drain voltages differ: the rail-low gain is 10.2 at tt and 27 at ff_hot against the
       drawn 5, and the tail's rest current grows 15.8 nA at tt and 58.9 nA at ff_hot.
     - serious
     - Open. Longer units did not draw in the layout script and were not kept.
     - rows quiescent_boost (met at tt, 0.35606 uA, S), phase_margin_mismatch
   * - N6
     - Mismatch sets the rest current: over 30 seeds at 1.8 V the extra tail current has a mean
       of 24.3 nA at tt and 75.0 nA at ff_hot, and at most 127.9 and 209.1 nA.
     - serious
     - The sensors copy an eighth and a sixteenth of their diodes, half the reviewed ratios; every
       sample then holds, but the lowest margin of the 30 samples fell from 64.5 deg before the
       tail boost to 49.6 deg at ff_hot (S). Larger sensor and mirror areas are still open.
     - rows phase_margin_mismatch (met, S), quiescent_boost (tt only)
   * - N7
     - The schematic's note says that vref sees only the two chains' mismatch, which is not so at
       1.4 V, where the starved chain left 3.2 nA into vref (0.32 mV through 100 kOhm) in the
       reviewed cell.
     - minor
     - The note now names the supply range.
     - schematic note
   * - N8
     - The line step with the boost reads 99.1 mV at tt; the same bench without the boost was
       not run by the reviewer.
     - minor
     - Without the boost it reads 161 mV at tt (runs/boost, none).
     - row line_step (open)

Review of the reference and the stand-alone top
-----------------------------------------------

One reviewer, given only the specification, the reference's and the top's rows and the change,
read the first schematic of leith_rail_ref (six levels, a start-up keyed on the top level, vref
straight from the buffer with no capacitor) and ran it in plain ngspice on the schematic netlists,
at the three corners, with ten mismatch seeds at ss_cold. The first layout cut was drawn from the
same sizes table while the review ran; every fix below went into that table, from which the
schematic and the layout are both written, so the drawn cell carries them. Findings, with the
figures of the drawn cell where they were run again (T: the temperature-true configuration on the
extracted top; the runs are named in the Results table of the README):

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The top does not start at tt or ss_cold: after a 100 us ramp with the trim pins on the rail
       the reference is still dead at 900 us (ng 3 to 6 mV, pc within 30 mV of vdd), because
       pulling pg down cannot reach ng while the cascodes are off, and the start-up's sense node
       v6 floats to 0.62 to 0.94 V on leakage.
     - serious
     - The start-up is keyed on ng and lifts st from pc; st pulls pg and pc down and ties pt to pg.
     - rows top_startup, ref_static_start (T)
   * - V2
     - The buffer oscillates by itself: a limit cycle of 0.61 to 1.15 V with 100 fF on vref, and
       vout swings 0.75 to 1.17 V in the top.
     - serious
     - A 32 um MIM capacitor on the follower's drain node x makes that loop's dominant pole.
     - rows top_startup, top_psrr, the plateau checks of trim_search (T)
   * - V3
     - The reset value follows process: 1.0278, 1.0034 and 0.9794 V at ss_cold, tt and ff_hot; the
       two mixed levels add 0, 18 and 54 mV, so reset_window fails at ss_cold.
     - serious
     - One mixed level, not two, and a follower 85 mV shorter than the diode above it to bring
       the sum back to 1 V; the spread stays about 2.5% (schematic: 1.028, 1.003 and 0.976 V).
     - rows reset_window_high, reset_window_low (T)
   * - V4
     - The trim range falls short at ss_cold: steps of 2.6 to 2.8 mV leave 43 mV below the reset
       code against about 61 mV that a mean-plus-three-sigma sample needs.
     - serious
     - A larger base resistor (17 strips of 100 um): about 2.9 to 3.5 mV a step, 16 steps down.
       The spread that the range must span is smaller after V3.
     - rows trimmed_window_high, trimmed_window_low (T)
   * - V5
     - Supply ripple reaches vref at 1 kHz: -29.8, -29.0 and -23.9 dB at tt, ss_cold and ff_hot for
       the reference alone, and the top's vout/vdd is -14.7 dB at ss_cold.
     - serious
     - Inputs drain into vref, the K side of the generator has a cascode on the pnp's emitter, and
       the trim units' reference current a cascode too.
     - row top_psrr (T)
   * - V6
     - Slow settling and a large start-up peak: pg carries 95 pfet units (3040 um2), src is still
       more than 1% off 1.3 ms after a start, and the rail peaks at 1.73 V at tt.
     - minor
     - The trim units hang on their own gate pt, the other mirror units are 1.26 by 10.08 um, and
       the start-up pulls pg through a 2 by 0.5 um nfet. The reference still settles in about
       300 us, and the kick still lifts the rail.
     - rows ref_static_start (T, open), top_startup_peak (printed)
   * - V7
     - A 100 ms supply ramp to 1.4 V leaves the rail at 0.38 to 0.46 V: XMY pulls down XMP's source.
     - serious
     - A comparator of generator copies holds the start-up on to half the running current.
     - rows top_slow_ramp_low, top_slow_ramp_high
   * - V8
     - At ss_cold, 1.8 V the top rejects 29.8 dB: supply-following tracks' substrate capacitance
       steers the nanoamp generator.
     - serious
     - None stands: a vdd n-well reached 38.2 dB but slowed the brown-out recovery at 1.4 V by
       12.5% (run AA).
     - rows top_psrr_1v8, top_psrr (open), top_brownout_recovery_1v4

The plan's review of the reference (above) gives five cases that the reference's rows answer:

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Id
     - Case
     - Covered by
   * - W1
     - The reset-code rail must hold the specification's untrimmed +-30 mV, and the trim range is
       sized from that window.
     - rows reset_window_high and reset_window_low, 30 samples at each corner on the extracted
       top (T); the trim range is sized from the same window (W9)
   * - W5
     - The stand-alone top needs the boost's transient rows, the reference's start-up must not add
       onto a brown-out's recovery, and trim bits that ride on the rail must not flip in a dip.
     - rows top_big_step_*, top_line_step, top_brownout_peak, top_brownout_recovery,
       top_boost_release, top_boost_release_brownout, trim_bit_hold_one and trim_bit_hold_zero
       (T), every trim pin riding on the rail through 10 kOhm
   * - W7
     - The top's quiescent row adds up from its parts.
     - row top_quiescent, 0.41 uA, printed against the 0.4 uA stretch row as top_quiescent_stretch
   * - W8
     - Monotonic trim must be checked under mismatch, where the mid-code step's unit mismatch is
       about 5.6 units' sigma.
     - rows trim_monotonic_low and trim_monotonic_high, every sample of the trim search at every
       corner; the trim units are 2 by 16 um pfets (2.3% current sigma each, schematic), so the
       mid-code step's three sigma is about 39% of a step
   * - W9
     - A range of 4 sigma of the spread leaves parts that pass the reset window untrimmable.
     - 16 steps below and 15 above the reset code, about 47 mV and 44 mV at tt (T), more than the
       window's 30 mV plus one step

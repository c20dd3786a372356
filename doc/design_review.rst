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
     - runs/crossings/prepare.py scales all 13 resistor segments of the extracted core

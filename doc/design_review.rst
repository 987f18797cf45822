Design review
=============

The plan was reviewed before design work, the first landed schematic was reviewed again from simulations, and a second reading of the plan added two cases. We keep each finding here with its failing case, its severity, the fix we made or the reason for none, and the test or run that covers it in this project. A finding whose part is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With equal halves and words 16, the trimmed legs' extra conductance made bits 7 to 9 heavy by 2.1, 7.4 and 18.5 LSB.
     - high
     - The series resistors above nodes 6, 7 and 8 are shortened to 0.969R, 0.969R and 0.977R, sized by the nodal solution in scripts/ladder_lengths.tcl with the kit's length formula and heads (largest word-16 bit error 0.025 LSB in that solution).
     - function_tt and function with words 16 (track_lsb 0.062 LSB at tt), and the linearity bench's word-16 weights of bits 6 to 9 (62.95, 125.96, 251.91 and 503.83 LSB of vref/1024 at tt, all 1.6% under binary with the gain error, INL 0.062 LSB).
   * - R2
     - The paper's full-scale rule put the MSB at word 31 and left a sawtooth that failed DNL in about 7% of draws.
     - high
     - The scale is anchored to the untrimmed bits, LSB_ref = (V(127) - V(64))/63, the MSB word is chosen first and each other word nearest its share of twice the calibrated MSB.
     - Procedure tests choose-1.4 and trim-3.2 (exact ladder gives words 16), choose-1.5 and trim-3.3 (untrimmed bits 0.5% light), and inl_mismatch and dnl_mismatch on 16 samples at tt (at most 0.229 and 0.299 LSB on the extraction).
   * - R3
     - Shared vref or vss rail resistance adds INL that a capacitance-only extraction does not show.
     - high
     - vref and the ladder's vss reach the switches on star routes. The layout script computes every route's resistance from its drawn shapes, the kit's sheet resistances and its via resistance, and every bench that holds the drawn core puts the shared vref and vss routes in series with those pins (see R12).
     - Test routes-2.1 to routes-2.7 and the make target routes on the drawn core (shared routes 0.26 and 0.46 ohm, each group of branch and leg routes equal within 0.06 ohm), and the linearity and model rows on the extraction, whose benches hold the shared routes.
   * - R4
     - Unequal vref-side and vss-side switches break superposition by 0.34 LSB.
     - medium
     - Switches sized for under 24 ohm at 3.0 V and -40 C on the vref side, with the vss side within 5 ohm.
     - The linearity bench prints the vref side of the bit-9 switch (18.3 ohm at tt, 20.0 at ss_cold, 20.2 at ff_hot). At the crossing of ss, 3.0 V and 125 C it reaches 37.8 ohm, and row inl_ss_hot holds INL there (0.113 LSB). The vss side is no longer printed, since at code 511 the reference current also returns through the calibration ladders. The model bench fits the weights over the whole code sweep, and row model holds the model to the extracted core within 0.104 LSB at every corner.
   * - R5
     - The reference current peaks at alternating codes and at calibration words near 11 and 21.
     - medium
     - R = 24 kOhm and 96 kOhm calibration units.
     - Bench current sweeps every code with words 16, finds each calibration ladder's highest-current word at the peak code, and sweeps every code again with those words (161 uA at code 725 with words 5, 11, 0 and 11 at tt).
   * - R6
     - A typical leakage density under-estimated power-down current at ff, 3.6 V and 125 C.
     - high
     - Every device with vdd across it in power-down is at L >= 1 um or stacked, and drivers are narrow.
     - Bench pdcurrent at ff_hot, 0.020 uA from vdd and 0.029 uA from vref.
   * - R7
     - A dead bias is a DC solution, and a dead buffer passes the noise row.
     - medium
     - Benches that start from an operating point withhold their figure when the bias is under 80% of nominal or out - inp exceeds 5 mV.
     - The guards of benches noise and loop, the same guard on the model bench's loop and noise operating point, and the planted fault dead_bias (below).
   * - Second review, case 1
     - A bias that never starts passes function, wake, startup and current, since each compares the circuit with its own final state.
     - high
     - Every transient bench withholds its figure when the final bias current is under 80% of nominal, and function also when the span from code 8 to 1015 is more than 3% off nominal.
     - The faults dead_bias_function, dead_bias_wake, dead_bias_startup and dead_bias_current apply tests/faults/dead_bias.patch, which puts the kick device's drain on the NMOS gate line, and each row fails on it.
   * - R8
     - A .dc code sweep jumped to a false solution (out at vdd, 0.64 A) and kept it.
     - high
     - Every swept point is checked, and a failing point withholds the figure.
     - Benches current, linearity and model screen every swept point, and test screen-1.2 feeds the screen such a sweep. The linearity bench now sweeps the core and the buffer apart (see R14), which avoided the false solution on all 16 samples at tt.
   * - R9, R13
     - The bias start-up has no operating point at ss_cold, so .op of the buffer with its bias fails.
     - high
     - The start-up now compares a weak always-on pull-up with a copy of the pair's input device, and the cascode gate takes a trickle of its own in place of a copy of the loop current, which had given gmin stepping a fold. The benches that power up ramp the reference and pins with the supply (doc/failures/operating-point-with-supply-at-zero.md).
     - noise, phase_margin and the linearity rows at ss_cold, and the crossings, where the operating points converge without ngspice's transient fallback.
   * - R10
     - Loop gain falls to 45 dB at code 8, where the output NMOS is in triode.
     - medium
     - The loop bench measures codes 8, 512 and 1015 and reports the worst.
     - phase_margin (88.8, 71.5 and 71.9 deg at tt on the extraction).
   * - R11
     - m= on kit devices shares one mismatch draw between the copies.
     - medium
     - thistle_bias xmn2 and the buffer's tail and load are drawn as one device each, w=640u ng=64, w=20u ng=2 and w=80u ng=8, so that each gets the spread of its own area.
     - inl_mismatch and dnl_mismatch on 16 samples at tt.
   * - R12, second review, case 2
     - Route resistors are ideal elements, which fail LVS once the core is drawn, and a capacitance-only extraction drops route resistance from the INL runs.
     - high
     - The core's schematic has lost its estimated resistors and capacitors. thistle_dac and the benches that place the blocks apart put the layout script's shared vref and vss resistances in series with the core's pins, read from build/layout/thistle_core_routes.spice.
     - LVS of thistle_core, test routes-2.3 and routes-2.4, and every bench on the extraction.
   * - R14
     - A whole-DAC code sweep takes minutes.
     - high
     - The linearity, current and model benches sweep the core with the buffer held and the buffer's transfer alone, and combine them, which is exact at DC. The DC benches read the extracted core with parallel fingers merged and without its capacitors, and the linearity bench sets a 1 Tohm shunt on every node (doc/failures/extracted-sweep-speed.md).
     - The linearity bench prints each phase's time and agreement_lsb (under 1e-4 LSB at the corners and on the 16 samples), the current bench prints agreement_ua (under 1e-6 uA at tt), the model bench prints agreement_lsb (under 1e-4 LSB at the corners), and tests transfer-1.1 to transfer-2.6, fingers-2.1 to fingers-2.6 and dc_netlist-1.1 to dc_netlist-1.3 cover the steps. One linearity run takes 2 to 14 minutes on the extraction.
   * - Crossings
     - At ss, 3.0 V and 125 C the bit switches reach 38 ohm on the vref side, over the 24 ohm of R4.
     - low
     - No change to the switches, since INL there stays at 0.113 LSB. The case is kept as row inl_ss_hot.
     - Row inl_ss_hot in signoff/thistle.toml and the crossings run in doc/crossings.md.

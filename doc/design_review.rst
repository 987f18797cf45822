Design review
=============

The plan was reviewed before design work, and the first landed schematic was reviewed again from simulations. We keep each finding here with its failing case, its severity, the fix we made or the reason for none, and the test or run that covers it in this project. A finding whose part is not built yet says so.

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
     - Procedure tests choose-1.4 and trim-3.2 (exact ladder gives words 16), choose-1.5 and trim-3.3 (untrimmed bits 0.5% light), and inl_mismatch and dnl_mismatch on 16 samples at tt (at most 0.243 and 0.354 LSB).
   * - R3
     - Shared vref or vss rail resistance adds INL that a capacitance-only extraction does not show.
     - high
     - The schematic carries star routes as estimated resistors (0.5 ohm shared, 2 ohm a branch, 1 ohm a leg).
     - Not yet covered. The layout script's route table and its test come with the drawn core.
   * - R4
     - Unequal vref-side and vss-side switches break superposition by 0.34 LSB.
     - medium
     - Switches sized for under 24 ohm at 3.0 V and -40 C on the vref side, with the vss side within 5 ohm.
     - The linearity bench prints both sides of the bit-9 switch (18.3 and 18.9 ohm at tt, 20.3 and 23.2 ohm at ff_hot). ss_cold has no operating point yet, and the model row is not built.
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
     - The guards of benches noise and loop. The planted dead-bias fault is not built yet.
   * - R8
     - A .dc code sweep jumped to a false solution (out at vdd, 0.64 A) and kept it.
     - high
     - Every swept point is checked, and a failing point withholds the figure.
     - Benches current and linearity screen every swept point, and test screen-1.2 feeds the screen such a sweep. The linearity bench now sweeps the core and the buffer apart (see R14), which avoided the false solution on all 16 samples at tt.
   * - R9, R13
     - The bias start-up has no operating point at ss_cold, so .op of the buffer with its bias fails.
     - high
     - Not fixed yet. The start-up must be reworked so that its DC equations are well conditioned.
     - noise and phase_margin at ss_cold, which fail and stand in signoff/pending.
   * - R10
     - Loop gain falls to 45 dB at code 8, where the output NMOS is in triode.
     - medium
     - The loop bench measures codes 8, 512 and 1015 and reports the worst.
     - phase_margin (88.8, 71.5 and 71.8 deg at tt).
   * - R11
     - m= on kit devices shares one mismatch draw between the copies.
     - medium
     - Not fixed yet (thistle_bias xmn2 and the buffer's tail and load still use m).
     - Not yet covered.
   * - R12
     - Route resistors are ideal elements, which fail LVS once the core is drawn.
     - high
     - Not fixed yet; they leave the schematic when the core is drawn.
     - Not yet covered.
   * - R14
     - A whole-DAC code sweep takes minutes.
     - high
     - The linearity bench sweeps the core alone and the buffer's transfer alone in one ngspice process and combines them, and checks eight codes on the whole circuit. Bench current still sweeps the whole circuit three times (12 min at tt).
     - The linearity bench prints each phase's time (2 to 3 min a run) and agreement_lsb (under 1.5e-4 LSB at tt and on the 16 samples), and tests transfer-1.1 to transfer-2.6 cover the combination.

Design review
=============

The plan was reviewed before design work, the first landed schematic was reviewed again from simulations, and a second reading of the plan added two cases. The landed macro was then reviewed from wake, step and supply runs (R15 to R20), and the plan for the drawn macro and the production trim was read against it (R21 to R25). We keep each finding here with its failing case, its severity, the fix we made or the reason for none, and the test or run that covers it in this project. A finding whose part is not built yet says so.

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
     - Test routes-2.1 to routes-3.3 and the make target routes on the drawn core and macro (shared routes from the macro's pins 0.18 and 0.75 ohm, each group of branch and leg routes equal within 0.03 ohm), and the linearity and model rows on the extraction, whose benches hold the shared routes.
   * - R4
     - Unequal vref-side and vss-side switches break superposition by 0.34 LSB.
     - medium
     - Switches sized for under 24 ohm at 3.0 V and -40 C on the vref side, with the vss side within 5 ohm.
     - The linearity bench prints the vref side of the bit-9 switch (18.3 ohm at tt, 20.0 at ss_cold, 20.2 at ff_hot). At the crossing of ss, 3.0 V and 125 C it reaches 37.8 ohm, and row inl_ss_hot holds INL there (0.180 LSB). The vss side is no longer printed, since at code 511 the reference current also returns through the calibration ladders. The model bench fits the weights over the whole code sweep, and row model holds the model to the extracted blocks within 0.130 LSB at every corner.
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
     - Fault dead_bias applies tests/faults/dead_bias.patch, which puts the kick device's drain on the NMOS gate line in the bias's schematic and layout script, and the startup bench withholds its figure on it. Before the bias was drawn the same slip was caught by function, wake, startup and current.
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
     - phase_margin (89.9, 80.6 and 80.8 deg at codes 8, 512 and 1015 at tt on the extraction).
   * - R11
     - m= on kit devices shares one mismatch draw between the copies.
     - medium
     - thistle_bias xmn2 and the buffer's tail and load are drawn as one device each, w=640u ng=64, w=20u ng=2 and w=120u ng=12, so that each gets the spread of its own area.
     - inl_mismatch and dnl_mismatch on 16 samples at tt.
   * - R12, second review, case 2
     - Route resistors are ideal elements, which fail LVS once the core is drawn, and a capacitance-only extraction drops route resistance from the INL runs.
     - high
     - The core's and the macro's schematics have lost their estimated resistors and capacitors. Every bench puts the shared vref and vss resistances, from the macro's pins to the core's star points, in series at the pins, read from build/layout/thistle_dac_routes.spice, which layout/thistle_dac.tcl writes from its own routes and the core's report. The buffer and the bias return to the vss pin on a route of their own, which the decks that place the blocks apart put in series with their vss. Only those decks keep the 20 fF estimate of the ibias wiring; the benches of signoff/thistle.toml that hold the whole macro have no node for it, and the flat macro's extraction in signoff/thistle_dac.toml carries the drawn wiring instead.
     - LVS of thistle_core, test routes-2.3 and routes-2.4, and every bench on the extraction.
   * - R14
     - A whole-DAC code sweep takes minutes.
     - high
     - The linearity, current and model benches sweep the core with the buffer held and the buffer's transfer alone, and combine them, which is exact at DC. The DC benches read the extracted core with parallel fingers merged and without its capacitors, and the linearity bench sets a 1 Tohm shunt on every node (doc/failures/extracted-sweep-speed.md).
     - The linearity bench prints each phase's time and agreement_lsb (under 1e-4 LSB at the corners and on the 16 samples), the current bench prints agreement_ua (under 1e-6 uA at tt), the model bench prints agreement_lsb (under 1e-4 LSB at the corners), and tests transfer-1.1 to transfer-2.6, fingers-2.1 to fingers-2.6 and dc_netlist-1.1 to dc_netlist-1.5 cover the steps. One linearity run takes 2 to 14 minutes on the extraction.
   * - Crossings
     - At ss, 3.0 V and 125 C the bit switches reach 38 ohm on the vref side, over the 24 ohm of R4.
     - low
     - No change to the switches, since INL there stays at 0.180 LSB on the extraction. The case is kept as row inl_ss_hot. The crossings run after the wake repairs misses function at ff, 3.6 V, 125 C (1.095 LSB) and gives wake no figure at ff, 3.6 V, -40 C; both stand in signoff/pending.
     - Row inl_ss_hot in signoff/thistle.toml and the crossings run in doc/crossings.md.
   * - R15
     - On pd release at code 1023 out overshot its final value by 124 mV at tt, after a bias kick that collapsed and a buffer that woke with its Miller network discharged.
     - high
     - The bias trickles are switched by short devices, so the pd edge no longer kicks nc and kick below vss, and nc is up before the kick ends. Xload carries 60 uA, so Xdrive stays on through a slew, and in power-down an NMOS follower holds first at about 2.6 V, so the Miller loop slews out up from its own side at release (doc/failures/wake-overshoot.md).
     - Row wake_overshoot from the wake bench, at every corner.
   * - R16
     - On the carry 512 to 511 the ladder node jumps 38.8 mV and out 10.9 mV, 1.16 nV s, since bits 0 to 8 reach vref before bit 9 lets go.
     - medium
     - Each side of a leg has its own gate pair, driven with the core's redrawing in schematic and layout alike (R22). Each side turns off through a strong pull-down and on through a weak pull-up, with no loop, so it lets go before the other side makes. DC code sweeps stay fast once the buffer and the bias no longer share the core's vss route (doc/failures/driver-dc-sweep.md).
     - Row glitch from the step bench on the three extracted blocks (0.495, 0.644 and 0.462 nV s at tt, ss_cold and ff_hot), and the same row of signoff/thistle_dac.toml on the macro's flat extraction (0.495, 0.647 and 0.465 nV s), both in the clean-clone CI run of 2b87b51.
   * - R17
     - vdd to out gave 43 dB at 100 kHz and 23 dB at 1 MHz at code 512.
     - high
     - The ripple entered at the ladder node through the input pair's well, tied to vdd, not through the output stage. The pair now sits in its own well fed through a 40 kHz low-pass of rhigh and a MIM capacitor (doc/failures/supply-ripple-at-ladder.md).
     - Rows psrr_100k and psrr_1m (stretch) from the psrr bench, at codes 512 and 1015, with code 64 printed.
   * - R18
     - The gain error of -1.6% is by construction and was not documented.
     - low
     - The datasheet gives the nominal -1.5625%, its reason and its spread over the corners and the 16 samples.
     - gain_error_pct printed by the linearity bench, quoted in the datasheet's results section.
   * - R19
     - The drawn core is 0.25 mm2, mostly empty.
     - high
     - The core is redrawn as one row of units at one pitch, the calibration ladders and attenuators folded beside their legs, the switches and drivers below: 83,766 um2. The assembled macro is 117,990 um2.
     - The goals on thistle_core.area_um2 (0.1 mm2) and thistle_dac.area_um2 (0.13 mm2), and doc/gradient.md (`make gradient`), where a 0.1% per 100 um gradient moves INL before calibration by at most 0.0077 LSB, against 0.0085 LSB in the first drawing.
   * - R20
     - Planted faults took 9 of CI's 29 minutes.
     - low
     - The dead-bias fault is one entry aimed at the startup bench. The attenuator fault reruns its model row, whose corners run side by side.
     - The CI log prints each configuration's wall time and each bench's.
   * - R21
     - Benches broke the loop inside thistle_buffer at its inner net, which a drawn buffer no longer has.
     - high
     - thistle_buffer has its inverting input as port fb, closed to out in thistle_dac. The loop, model and buffer_loop benches break the loop at pins, and the current bench lists the three cells it simulates. The core's own configuration reads the buffer and bias from their extractions.
     - Rows phase_margin, model and buffer_pm on the extractions.
   * - R22
     - A repair or fault aimed at the schematic of a drawn block does nothing.
     - high
     - tests/faults/dead_bias.patch changes the bias's schematic and its layout script alike, with a build step, and is aimed at the startup bench. attenuator8_short patches the core's schematic and its PCell table. The drivers' repair came with the core's redrawing, in the schematic and the layout script alike, and layout_leg_half and attenuator8_short were carried to the new script.
     - Faults dead_bias and attenuator8_short in signoff/thistle.toml, and layout_leg_half in signoff/thistle_core.toml.
   * - R23
     - Overshoot was held only on pd release, while the product wakes by power-up.
     - high
     - The wake bench releases pd and ramps the supply in 10 us and in 100 us with pd low, at codes 64, 512 and 1023, and counts the overshoot on a ramp from vdd = 3.0 V. The excursion below that is printed with its vdd and given in the datasheet's power-up note.
     - Row wake_overshoot, and powerup_excursion_mv printed by the wake bench.
   * - R24
     - The trim flow's reading budget, averaging rule and protocol contradict each other.
     - high
     - The production flow, trim/flow.tcl, drives the search of calibrate::trim. It reads each bit at word 16 with the scale, then at words 0 and 31, the predicted word and a neighbour, so a part costs 29 to 33 readings without repeats on a near-linear response, verification included, four more than the review counted since word 16 of each bit is read as well. A reading is one acquisition. Repeats are sized by their effect on INL over the 500-draw record, and line mode asks for each one. File mode averages repeated readings of a setting and uses what it needs from a larger file, so the 255-setting plan still serves the search. The fuse order is held by fuse records typed into the tests.
     - Row trim_readings (at most 40 a part on the 16 mismatch samples of the linearity bench, which trims through the flow's line protocol at 20 uV rms meter noise), tests/cases/trimflow.test, fault fuse_order, and the record of doc/trimflow.md (`make trimflow`).
   * - R25
     - No CI time budget for three more configurations and two more extracted blocks.
     - medium
     - Configurations run side by side, the buffer's and bias's fingers are merged, the DC benches read all three extractions without capacitors, the dead-bias fault runs one bench at one corner, and the attenuator fault reruns its row without a clean run of its own. With the redrawn core, the buffer and the bias return to the vss pin on their own route, the model's deck reads the route report, the function bench changes codes in 1 ps, and every configuration accepts pivots down to 1e-18 (doc/failures/driver-dc-sweep.md, model-deck-without-routes.md, function-code-ramps.md and small-pivots.md).
     - The CI log's wall time of each configuration and each bench. With the production trim flow in the linearity bench and fault fuse_order, a clean clone's .ci/run of f638b5c took 28 min 38 s, 1715 s of it make test, with signoff/thistle.toml at 1676 s (1276 s of spec and 398 s of faults), signoff/thistle_core.toml at 314 s, signoff/thistle_dac.toml at 253 s, and the buffer's and bias's at 26 and 22 s. Its longest benches were current (523 s) and the longest linearity run (452 s). A clean clone's .ci/run of 2b87b51 took 28 min 55 s, 1732 s of it make test, with signoff/thistle.toml at 1696 s (1385 s of spec and 311 s of faults), signoff/thistle_dac.toml at 279 s, and the core's, buffer's and bias's configurations at 366, 18 and 16 s, side by side. The clean clone's run of a194ef6 had failed after 4013 s in signoff/thistle.toml, with the mismatch linearity run of sample 12 and the current and model benches past their time-outs, and signoff/thistle_dac.toml at 908 s. An earlier run with attenuator8_short as a model-bench command beside its own clean run spent 474 s on faults.

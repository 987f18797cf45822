# Thistle-trim datasheet

## Design

Thistle-trim is a 10-bit voltage-output DAC hard macro for IHP SG13G2, built on sg13_hv devices only. It sets the reference of a buck or LDO loop from a 1.2 V reference, so one LSB is vref/1024 (1.172 mV). The core is an rppd R-2R ladder with transmission-gate bit switches. Each of the four most significant legs is split into two halves, and a 5-bit calibration ladder referenced to that leg's switch node drives the midpoint through an attenuator. One trim step moves the output by a quarter of an LSB, and because the trim follows its bit it corrects that bit's weight and not the offset. A PMOS-input two-stage Miller amplifier in unity gain buffers the ladder into 10 pF, and a beta-multiplier bias of about 5 uA with its own start-up feeds it. The amplifier's input pair sits in an n-well of its own, fed from vdd through a 40 kHz low-pass, so that supply ripple does not reach the ladder node through the pair's well. All three blocks are drawn, and every figure below on the extracted columns comes from their extractions. We calibrate each part once at 3.3 V and 27 C and hold the four trim words as static fuse pins.

## Pins

The ports are those of the top level, thistle_dac.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground, and the return of the ladder and the load |
| vref | input | 1.2 V reference, from a source of 1 ohm or less |
| out | output | buffered ladder voltage into up to 10 pF, pulled to vss in power-down |
| pd | input | power-down, active high |
| code0 to code9 | input | DAC code, code0 the least significant bit, static CMOS levels, the glitch figures assuming edges of about 11 ns |
| trim6_0 to trim6_4 | input | calibration word of bit 6, trim6_0 the least significant bit |
| trim7_0 to trim7_4 | input | calibration word of bit 7 |
| trim8_0 to trim8_4 | input | calibration word of bit 8 |
| trim9_0 to trim9_4 | input | calibration word of bit 9 |

Word 16 (10000) is the nominal trim of every bit. From the macro's vref and vss pins to the core's star points the shared routes are 0.18 and 0.75 ohm by the layout's route reports, and every bench simulates them in series with the pins. Any resistance the integrator adds in series with vref acts in the same way, turning the ladder's code-dependent reference current into INL, so the vref route from the reference to the pin should stay well under 1 ohm.

## Outline and pin placement

The macro is 280.2 x 421.1 um, 117,990 um2, and the core alone 83,766 um2. The LEF places every pin at an edge, as the last micron of its wire, with everything else under obstruction up to TopMetal1, so TopMetal2 is free for routing over the macro.

| Edge | Pins | Layer | x from the lower left corner |
|---|---|---|---|
| bottom | pd, then code0 to code9, then trim6_0 to trim9_4 | Metal4, 0.4 um wide | 6.2 to 130.2 um, in port order, about 4 um apart |
| bottom | vss | Metal5, 10 um wide | 140.2 um |
| bottom | vref | TopMetal1, 8 um wide | 140.2 um |
| top | out | Metal5, 1 um wide | 278.7 um |
| top | vdd | Metal4, 1 um wide | 279.7 um |

Inside the core every resistor stands in one row, the main ladder's units common-centroid about its middle unit. A linear sheet-resistance gradient of 0.1% per 100 um across the drawn positions moves INL before calibration by at most 0.0077 LSB (doc/gradient.md, `make gradient`).

## Operating conditions

| Quantity | Condition |
|---|---|
| Supply, vdd | 3.0 to 3.6 V |
| Reference, vref | 1.2 V, source resistance 1 ohm or less, noiseless in the noise figure |
| Temperature | -40 to 125 C |
| Load on out | 10 pF, capacitive only |
| Codes over which INL and DNL hold | 8 to 1015 |
| Trim words | found at 3.3 V and 27 C, then held over supply and temperature |
| pd | high for power-down, low for operation, a static CMOS level |

No resistive load on out was simulated. Codes 0 to 7 and 1016 to 1023 are valid inputs, but linearity is neither specified nor checked there.

With pd high every bit and trim switch goes to vss, which opens the reference path at every vref-side gate, the buffer and bias turn off and out is pulled to vss. The buffer's output gate is then held high, so that at release the output stage holds out low and the Miller loop slews it up without overshoot. After pd falls, out settles to within 0.5 LSB at code 1023 in the time the wake row gives below. At code 8, where the output stage works at 9 mV, the output takes about 10 us to settle after release, and the function bench, which reads code 8 10 us after release, is 0.19 to 0.34 LSB off the line there at the CI corners.

pd is meant to stay low as a fuse pin, so the macro usually wakes as its supply ramps. From the moment vdd reaches 3.0 V out stays within the wake_overshoot figure of its final value. Below 3.0 V it is not held. As the bias turns on near vdd = 1.9 V on a 10 us ramp at code 64, out rises to the powerup_excursion figure of the wake bench above its final value, about 0.4 V, and then falls back. A regulator enabled before vdd reaches 3.0 V would follow that excursion, so the regulator should be enabled once vdd is in range.

The kit rates hv gates at 3.3 V, for gate lengths of 0.6 um and more. Every device whose gate can see the full supply is drawn at that length or longer, so at the top of the supply range these gates run about 10% above their rating.

The reference and the control pins must not rise ahead of vdd. The bit switches' PMOS devices would otherwise forward-bias into an unpowered n-well, so the reference and every control pin should ramp with or after the supply.

## Calibration

We trim each part on the tester at 3.3 V and 27 C with the production flow, trim/flow.tcl. The flow chooses every setting, asks the tester for one meter acquisition at a time, verifies the part once its fuses are blown, bins it and writes its fuse record. Every quantity that the search uses is a difference of two readings, so the buffer's offset cancels.

- LSB_ref, the scale of the untrimmed bits 0 to 5, is (V(127) - V(64))/63 with every word at 16.
- The contribution of bit b at word w is V(8 + 2^b) - V(8), with that word at w and the other three at 16. Code 8 sets no trimmed bit, so its one reading at words 16 serves every contribution.
- Bit 9 goes first. Its word brings its contribution nearest 512 LSB_ref, and full scale is then twice that contribution. Each of bits 8, 7 and 6 takes the word nearest its binary share of full scale.
- Each bit is read at word 16 with the scale, then at words 0 and 31, then at the word that interpolation between the bracketing words predicts, and at a neighbour until two adjacent words bracket the target.
- Each word is chosen alone, so the flow then predicts from its own readings, with bits 0 to 5 at LSB_ref each, the worst INL of every set that returns some of the chosen words to 16. Among the sets of lowest predicted INL it keeps the one with the most words at 16.

### Line protocol

A tester program starts `tclsh trim/flow.tcl --noise 20e-6 --records fuses.txt` once for a lot and talks to it through its standard input and output. `--noise` is the meter's noise for one acquisition in volts rms, and `--records` names the fuse record file, to which the flow appends one line a part. Only a measure line wants an answer. Every other line from the flow is information.

| Line | From | Meaning |
|---|---|---|
| `part ID` | tester | starts a part, ID in letters, digits, '.', '_' and '-' |
| `repeats N: ...` | flow | acquisitions a setting, and how N was sized |
| `measure W9 W8 W7 W6 CODE` | flow | set trim9 to trim6 and the code, and read out once |
| `READING` or `W9 W8 W7 W6 CODE READING` | tester | one acquisition of out in volts, alone or after its setting |
| `words W9 W8 W7 W6 fuses BITS` | flow | blow these 20 fuses, trim9_4 first and trim6_0 last, then answer the verification's measure lines on the fused part |
| `kept word 16 on bits ...` | flow | the sets' predictions where words returned to 16 |
| `verified INL ... DNL ...` | flow | the verification figures |
| `bin pass`, `bin linearity_fail` or `bin trim_error REASON` | flow | the part's bin |
| `record LINE` | flow | the fuse record line, as appended to the records file |

This is the flow's side of the nominal linearity run at tt (trimflow.log of the bench's run folder in `signoff run signoff/thistle.toml`, clean-clone CI run at f638b5c, extracted blocks), with the tester's answers left out and the measure lines of words 16 shortened.

```
part tt_0
repeats 1: 20.0 uV rms an acquisition, 20.0 uV averaged, within the 30.0 uV a setting at which the mean and worst INL of 500 model draws stay within 0.05 LSB of the noiseless flow's
measure 16 16 16 16 64
measure 16 16 16 16 127
...
measure 16 16 16 0 72
measure 16 16 16 31 72
measure 16 16 16 17 72
words 16 16 16 16 fuses 10000100001000010000
measure 16 16 16 16 8
...
measure 16 16 16 16 1015
verified INL 0.113 LSB and DNL 0.046 LSB at codes 8, 63, 64, 127, 128, 255, 256, 511, 512, 1015, the trimmed bits' carries and the end points, not every code
bin pass
record tt_0 16 16 16 16 10000100001000010000 pass 29
```

### Averaging

The flow asks for each setting N times and averages the answers, with N the smallest count that brings the meter's noise divided by sqrt(N) to 30 uV or under. At 30 uV a setting, the mean and the worst INL of the flow's words over 500 draws of the model stay within 0.05 LSB of those that noiseless readings give (doc/trimflow.md, `make trimflow`). A meter of 20 uV rms therefore reads each setting once, and one of 100 uV rms twelve times, about 370 readings a part. Single draws can lose more than 0.05 LSB to noise at any level, since bit 9's target is 512 LSB_ref and so carries 11.5 times the averaged noise of codes 64 and 127.

### Verification and bins

Once the words are printed, the tester blows the fuses and the flow reads the fused part at codes 8, 63, 64, 127, 128, 255, 256, 511, 512 and 1015. It takes DNL at the carries of bits 6 to 9 and INL at those ten codes against the line through codes 8 and 1015. It also predicts each carry's step from its search readings at the fused words. A step further from its prediction than one trim step plus four sigma of the readings' noise means that a fuse or a word is not as recorded, or that the ladder does not add up as the search assumes. The verification checks the trimmed bits and the fuses, not every code.

| Bin | When | Record |
|---|---|---|
| pass | verified INL at most 1.0 LSB and DNL at most 0.75 LSB, every carry rising | written |
| linearity_fail | otherwise, with the figures on the verified line | written |
| trim_error | a bad reading, a trim response that is not monotonic or spans less than half a step, an unreachable target, or a carry unlike its prediction | none, and the bin line gives the input line and the reason |

A reading is bad in line mode when it is missing (an empty line, or the input ends), garbled, not a number, an overload (9.9e37 or OVLD) or an answer to no request (a setting other than the one asked for, or a reading before any part). A trim error ends that part only. The next `part` line starts the next part, and the records of other parts are left as they were.

### Fuse record

Each part that is not a trim error adds one line to the records file, which begins with a comment line of its field names when the flow creates it.

| Field | Example | Meaning |
|---|---|---|
| part | tt_0 | the part's ID |
| trim9 to trim6 | 16 16 16 16 | the four words in decimal |
| fuses | 10000100001000010000 | the 20 fuse bits in blow order, trim9_4 to trim9_0, then trim8_4 to trim6_0 |
| bin | pass | pass or linearity_fail |
| readings | 29 | the acquisitions that the flow used for the part, verification included |

### Files of readings

The flow also runs from a file, `tclsh trim/flow.tcl --records fuses.txt readings.txt`. A line holds trim9 trim8 trim7 trim6 code and the reading in volts, in any order, with spaces, tabs or commas between fields and # starting a comment. `part ID` lines divide the parts, and readings before the first belong to a part named after the file. The flow averages every reading of a setting and ignores settings that it does not ask for, so the blind plan of `tclsh trim/calibrate.tcl --plan` (255 settings) serves the search. When the file lacks a setting the part ends as incomplete, with a `needs` line for each missing setting. For a plan file these are the verification settings at the fused words, which the tester measures after blowing the fuses and appends under the same part.

`tclsh trim/calibrate.tcl FILE` still picks the nearest word among every word that a plan file holds, and doc/trimflow.md compares its words with the flow's.

### Budget

Without repeats a part costs 3 readings for the scale, 4 for the bits at word 16, 4 for words 0 and 31 of each bit, one or two more a bit where interpolation lands, and 10 for the verification, so 29 to 33 readings on a near-linear response and more where interpolation misses. Our own row trim_readings holds each of the 16 mismatch samples of the linearity bench to 40 readings at 20 uV rms.

## Model

model/thistle_dac.va has the pins of thistle_dac and gives out as the offset plus vref times the sum of the set bits' weights, each of bits 6 to 9 moved by its trim step times (word - 16), through one pole, with white and flicker noise. `make model` compiles it with OpenVAF into build/model/thistle_dac.osdi, which ngspice loads with `osdi` before the netlist. An instance takes an N name and a model card of type thistle_dac.

| Parameter | Meaning | Default |
|---|---|---|
| weight0 to weight9 | bit weights at word 16, as fractions of V(vref, vss) | 2^b / 1024 |
| step6 to step9 | trim step, fraction of V(vref, vss) per word | 0.25 / 1024 |
| offset | output offset, V | 0 |
| pole | output pole, Hz | 1 MHz |
| white, flicker | output noise, white + flicker / f in V^2/Hz | 1e-15, 1e-13 |

The model bench fits every parameter at each corner and writes its card into model.sp of its run folder. At tt the fitted pole is 2.17 MHz, the white noise 32.9 nV/sqrt(Hz) and the flicker corner 5.9 kHz. The model draws no supply or reference current and has no bias start-up.

## Results

Every figure comes from ngspice with the kit's models, in the clean-clone CI run of `make test` at 2b87b51, on the redrawn core. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, worst-case passives) and ff_hot (ff, 3.6 V, 125 C, best-case passives). The blocks figures come from `signoff run signoff/thistle.toml`, where thistle_core, thistle_buffer and thistle_bias are their Magic extractions with parallel fingers merged. The macro figures come from `signoff run signoff/thistle_dac.toml`, the assembled macro's flat extraction with its top routes. The linearity bench trims at 3.3 V and 27 C through the production flow with 20 uV rms of meter noise, and sweeps at the corner with the words held. Its figures come from the clean-clone CI run of `make test` at f638b5c, which adds the flow. A cell with three figures gives tt, ss_cold and ff_hot in that order.

| Row | Bench | Limit | Blocks | Macro | Model |
|---|---|---|---|---|---|
| INL after calibration, inl_lsb | linearity | at most 1.0 LSB | 0.095, 0.071, 0.184 | - | 0.031, 0.035, 0.023 |
| DNL after calibration, dnl_lsb | linearity | at most 0.75 LSB | 0.048, 0.062, 0.037 | - | 0.043, 0.057, 0.026 |
| smallest step, step_min_lsb | linearity | 0 LSB or more | 0.969, 0.970, 0.963 | - | - |
| function, track_lsb | function | at most 1.0 LSB | 0.347, 0.190, 0.328 | 0.344, 0.194, 0.331 | - |
| noise, noise_uv | noise | at most 40 uV | 13.2, 11.8, 15.0 | - | 12.9, 11.6, 14.7 |
| phase margin, pm_deg | loop | at least 55 deg | 80.6, 82.4, 77.5 | - | - |
| wake, wake_us | wake | at most 20 us | 1.63, 2.07, 1.20 | - | - |
| startup, start_us | startup | at most 10 us | 0.31, 0.36, 0.31 | - | - |
| wake overshoot, overshoot_mv | wake | at most 6 mV | 1.40, 1.21, 1.48 | - | - |
| settling, settle_us | step | at most 2 us | 0.53, 0.72, 0.37 | - | - |
| step overshoot, step_overshoot_mv | step | at most 6 mV | 0.029, 0.019, 0.065 | - | - |
| carry glitch, glitch_nvs | step | at most 1 nV s | 0.495, 0.644, 0.462 | 0.495, 0.647, 0.465 | - |
| supply rejection at 100 kHz, psrr_100k_db | psrr | at least 40 dB | 62.6, 64.4, 59.1 | - | - |
| supply rejection at 1 MHz, psrr_1m_db, stretch | psrr | at least 30 dB | 57.4, 53.1, 66.0 | - | - |
| model against transistors, error_lsb | model | at most 0.25 LSB | 0.099, 0.098, 0.135 | - | - |
| largest trim step, trim_step_max_lsb | model | at most 0.3 LSB | 0.262, 0.262, 0.262 | - | - |
| smallest trim step, trim_step_min_lsb | model | at least 0.2 LSB | 0.247, 0.247, 0.247 | - | - |
| power-down current at ff_hot, ipd_ua | pdcurrent | at most 1 uA | 0.015 | - | - |
| supply plus reference at tt, iq_ua | current | at most 400 uA | 181.7 | - | - |
| INL, DNL and smallest step on 16 mismatch samples at tt | linearity | 1.0, 0.75, 0 LSB | 0.249, 0.337, 0.663 | - | - |
| trim readings a part on 16 mismatch samples at tt, trim_readings | linearity | at most 40 | 29 to 33 | - | - |
| INL at ss, 3.0 V, 125 C, inl_ss_hot | linearity | at most 1.0 LSB | 0.188 | - | - |

The model column comes from the model bench in `signoff run signoff/thistle.toml`, which fits model/thistle_dac.va to the three extracted blocks at each corner and runs the compiled model. Its INL and DNL follow the model's own calibration at the corner, where the transistor figures hold words found at 3.3 V and 27 C. Its noise is the compiled model's .noise over the same band. The model has no bias start-up, supply current or loop of its own, so those rows have no model figure. The model row and the trim step rows judge the fit and are shown in the blocks column, where CI runs them. The trim steps of bits 6 to 9 are 0.262, 0.254, 0.249 and 0.247 LSB at tt and move by under 0.001 LSB over the corners.

Each drawn block meets its own row on its extraction alone, with zero DRC errors and an LVS match.

| Configuration | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| signoff/thistle_core.toml | core_inl, INL at the ladder node | at most 1.0 LSB | 0.047 | 0.043 | 0.041 | 83,766 um2 |
| signoff/thistle_buffer.toml | buffer_pm | at least 55 deg | 80.5 | 82.3 | 77.5 | 9,816 um2 |
| signoff/thistle_bias.toml | bias_startup | at most 10 us | 0.31 | 0.36 | 0.31 | 6,149 um2 |

Before calibration the 16 samples of `signoff run signoff/thistle.toml` reach 0.988 LSB of INL and 1.80 LSB of DNL, so the calibration is what brings DNL within its limit. Without mismatch the trim keeps every word at 16.

These printed figures of the same run are held by no row.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| out above its final value before vdd reaches 3.0 V, powerup_excursion_mv | wake | 402 mV at 1.88 V | 494 mV at 1.85 V | 269 mV at 1.88 V |
| settling 8 to 1015 and back to 0.5 LSB, settle_fs_us | step | 2.98 us | 2.90 us | 3.47 us |
| carry peak, glitch_peak_mv | step | 4.8 mV | 5.4 mV | 5.1 mV |
| lowest rejection up to 10 MHz, codes 512 and 1015, psrr_min_db | psrr | 39.0 dB | 38.1 dB | 40.5 dB |
| rejection at 100 kHz at code 64, psrr_100k_code64_db | psrr | 64.4 dB | 67.5 dB | 60.4 dB |

The drivers break before they make, so the carry from 511 to 512 and back no longer drives the ladder node from vref and vss at once. The step bench drives every code pin through 1 kOhm into 5 pF, which gives edges of about 11 ns, and its step overshoot, carry glitch and carry peak figures hold for that drive. Faster code edges raise them, and 2 ns code edges take the carry's glitch over its 1 nV s limit at ss_cold. A scratch run of the step bench on the macro's flat extraction at ss_cold, with every code pin driven through 200 ohm into 5 pF (edges of about 2 ns), read 1.32 nV s and a peak of 11.2 mV on the carry from 511 to 512. That run is not part of CI.

## Gain error and offset

Gain error and offset are untrimmed, printed and not held to a limit. The linearity bench prints them as gain_error_pct and offset_mv.

The gain error has a nominal part fixed by the calibration technique. At word 16 a trimmed leg whose attenuator and calibration ladder add up to Rx = kR is a source of (1 + 1/2k)/(1 + 1/k) of its switch voltage, and the four trimmed legs, sized for a quarter-LSB step, each lose exactly 1/256 of full scale. The macro therefore sits at -1.5625% plus its mismatch. The integrator absorbs the nominal part in the loop's feedback divider.

| Run of `signoff run signoff/thistle.toml`, extracted blocks | gain_error_pct | offset_mv |
|---|---|---|
| tt | -1.602 | 0.048 |
| ss_cold | -1.599 | 0.026 |
| ff_hot | -1.613 | 0.123 |
| ss, 3.0 V, 125 C (row inl_ss_hot) | -1.616 | 0.131 |
| 16 mismatch samples at tt | -1.922 to -1.318 | -0.861 to 0.804 |

The spread of the gain error over the samples comes from resistor mismatch, since the calibration sets each trimmed bit against the untrimmed bits and not against vref. The offset's spread is the buffer's.

## Plots

The plots under doc/plots/ are drawn by `make plots` from the benches of the last `signoff run signoff/thistle.toml`.

![INL and DNL at tt](plots/linearity_tt.png)

The linearity bench's calibrated code sweep at tt, from code 8 to 1015.

![INL and DNL of a mismatch sample](plots/linearity_sample.png)

One of the 16 mismatch samples at tt, where the calibration has words away from 16 to correct.

![Output noise](plots/noise.png)

The output noise density at code 512 from the noise bench, integrated from 10 Hz to 100 kHz for noise_uv.

![Wake-up](plots/wake.png)

The wake bench's release of pd at code 1023, with out and the bias current.

![Loop gain](plots/loop.png)

The buffer's loop gain and phase into 10 pF at codes 8, 512 and 1015 from the loop bench.

![Code steps](plots/step.png)

The step bench's 256 to 768 and 8 to 1015 steps and back, and out less its final value after each edge of the major carry.

![Supply rejection](plots/psrr.png)

The rejection from vdd to out at code 512 from the psrr bench. The input well's filter sets the plateau near 63 dB from 10 kHz to 300 kHz.

![thistle_core layout](thistle_core_layout.png)

The drawn thistle_core, with the unit array in one row, the calibration ladders and attenuators at its sides and the bit switches and drivers below it.

![thistle_buffer layout](thistle_buffer_layout.png)

The drawn thistle_buffer, with the well-filter and Miller capacitors over the circuit.

![thistle_bias layout](thistle_bias_layout.png)

The drawn thistle_bias, with the 1:8 pair as a 3 x 3 array inside its ring and a substrate tap in each gap between unit columns.

# Thistle-trim

Thistle-trim is a 10-bit voltage-output DAC hard macro for IHP SG13G2. It sets the reference of a buck or LDO loop from a 1.2 V reference, on a 3.0 to 3.6 V supply from -40 to 125 C, with every device on sg13_hv. Its linearity comes from a digitally calibrated R-2R ladder. The four most significant legs are each split into two rppd halves, and a 5-bit calibration ladder referenced to that leg's switch node drives the midpoint through an attenuator, so one trim step moves the output by a quarter of an LSB (1.172 mV) and the trim follows its bit. The production trim flow, trim/flow.tcl, finds the four trim words on the tester at 3.3 V and 27 C, verifies the part once its fuses are blown and writes its fuse record, and the words are then held as static fuse-bank pins.

The macro is one GDS with its LEF abstract, 280.2 x 421.1 um (117,990 um2 by signoff's area figure), drawn by layout/thistle_dac.tcl from the three drawn blocks. The core fills the lower 304 um, with the bias and the buffer above it.

![thistle_dac layout](doc/thistle_dac_layout.png)

| Edge | Pins, left to right | Layer | Position from the lower left corner |
|---|---|---|---|
| bottom | pd, code0 to code9, trim6_0 to trim9_4, in port order | Metal4, 0.4 um | x from 6.2 to 130.2 um, about 4 um apart |
| bottom | vss | Metal5, 10 um | x = 140.2 um |
| bottom | vref | TopMetal1, 8 um | x = 140.2 um |
| top | out | Metal5, 1 um | x = 278.7 um |
| top | vdd | Metal4, 1 um | x = 279.7 um |

The LEF (build/layout/thistle_dac.lef, written by `make layout`) gives each pin as the last micron of its wire at the edge, and everything else under obstruction up to TopMetal1. TopMetal2 is free over the whole macro.

```
 vref ──1 Ω──┐
             │       thistle_core                          thistle_buffer
 code[9:0] ──┤  bit switches (TG to vref or vss)          PMOS-input two-stage Miller
 trim6..9 ───┤  10-bit R-2R ladder ── ladder ───────────► inp        out ───┬── out (10 pF)
 pd ─────────┤  4 calibration ladders + attenuators        fb ◄─────────────┤
             └──────────────────────────────                 pd ─► pull-down to vss
                                                                  ibias ▲
 pd ──► thistle_bias: beta multiplier, start-up, power-down ── ibias ──┘
```

## Blocks and pins

Each block is one hand-written SPICE file under ip/ and is drawn by a Magic script of its own under layout/. thistle_dac wires the three leaf blocks and closes the buffer's fb to out. Its drawn routes are in its layout, and the benches put the shared vref and vss routes, from the macro's pins to the core's star points, in series at the pins at the resistance the layout scripts report. A bench that holds the whole macro has one vss node, so there the buffer and the bias share the core's route, which overstates their ground's resistance.

| Block | File | Function |
|---|---|---|
| thistle_core | ip/thistle_core.spice | ladder, calibration ladders, attenuators, bit and trim switches with their drivers |
| thistle_buffer | ip/thistle_buffer.spice | two-stage amplifier with its inverting input on pin fb, in unity gain into 10 pF, with a filtered input well, power-down and output pull-down |
| thistle_bias | ip/thistle_bias.spice | beta-multiplier reference of about 5 uA, start-up and power-down |
| thistle_dac | ip/thistle_dac.spice | top level |

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| vref | input | 1.2 V reference, from a source of 1 ohm or less |
| out | output | buffered ladder voltage, up to 10 pF |
| pd | input | power-down, active high; out is pulled to vss |
| code0 to code9 | input | code, static CMOS levels |
| trim6_0 to trim9_4 | input | calibration words of bits 6 to 9, word 16 is nominal |

## Results

Every figure below comes from ngspice with the kit's models at the corners of signoff/thistle.toml (tt is 3.3 V and 27 C, ss_cold is ss at 3.0 V and -40 C with worst-case passives, ff_hot is ff at 3.6 V and 125 C with best-case passives). They come from the clean-clone CI run of `make test` at 2b87b51, on the redrawn core. The blocks columns are `signoff run signoff/thistle.toml`, where thistle_core, thistle_buffer and thistle_bias are their Magic extractions with parallel fingers merged. The macro columns are `signoff run signoff/thistle_dac.toml`, the assembled macro's flat extraction with its top routes. The linearity bench trims at 3.3 V and 27 C through the production flow, with 20 uV rms of meter noise, and sweeps at the corner with the words held. Its rows and figures come from the clean-clone CI run of `make test` at f638b5c, which adds the flow. Schematic figures were not rerun on the redrawn core.

| Row | Limit | tt blocks | ss_cold blocks | ff_hot blocks | tt macro | ss_cold macro | ff_hot macro |
|---|---|---|---|---|---|---|---|
| INL after calibration, inl_lsb | 1.0 LSB | 0.095 | 0.071 | 0.184 | | | |
| DNL after calibration, dnl_lsb | 0.75 LSB | 0.048 | 0.062 | 0.037 | | | |
| smallest step, step_min_lsb | 0 LSB or more | 0.969 | 0.970 | 0.963 | | | |
| function, track_lsb | 1.0 LSB | 0.347 | 0.190 | 0.328 | 0.344 | 0.194 | 0.331 |
| noise, noise_uv | 40 uV | 13.2 | 11.8 | 15.0 | | | |
| phase margin, pm_deg | 55 deg | 80.6 | 82.4 | 77.5 | | | |
| wake, wake_us | 20 us | 1.63 | 2.07 | 1.20 | | | |
| startup, start_us | 10 us | 0.31 | 0.36 | 0.31 | | | |
| power-down current, ipd_ua | 1 uA | | | 0.015 | | | |
| supply plus reference, iq_ua | 400 uA | 181.7 | | | | | |
| wake overshoot, overshoot_mv | 6 mV | 1.40 | 1.21 | 1.48 | | | |
| settling 256 to 768 and back, settle_us | 2 us | 0.53 | 0.72 | 0.37 | | | |
| step overshoot, step_overshoot_mv | 6 mV | 0.029 | 0.019 | 0.065 | | | |
| carry glitch, glitch_nvs | 1 nV s | 0.495 | 0.644 | 0.462 | 0.495 | 0.647 | 0.465 |
| supply rejection at 100 kHz, psrr_100k_db | 40 dB or more | 62.6 | 64.4 | 59.1 | | | |
| supply rejection at 1 MHz, psrr_1m_db (stretch) | 30 dB or more | 57.4 | 53.1 | 66.0 | | | |
| model against transistors, error_lsb | 0.25 LSB | 0.099 | 0.098 | 0.135 | | | |
| largest trim step, trim_step_max_lsb | 0.3 LSB | 0.262 | 0.262 | 0.262 | | | |
| smallest trim step, trim_step_min_lsb | 0.2 LSB | 0.247 | 0.247 | 0.247 | | | |
| INL, DNL, smallest step on 16 mismatch samples | 1.0, 0.75, 0 LSB | 0.249, 0.337, 0.663 | | | | | |
| trim readings a part on 16 mismatch samples, trim_readings | 40 | 29 to 33 | | | | | |
| INL at ss, 3.0 V, 125 C, inl_ss_hot | 1.0 LSB | | 0.188 | | | | |

Each drawn block also meets its own row on its extraction alone, with zero DRC errors and an LVS match, and so does the assembled macro.

| Configuration | Row | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|
| signoff/thistle_core.toml | core_inl, INL at the ladder node | 0.047 LSB | 0.043 LSB | 0.041 LSB | 83,766 um2 |
| signoff/thistle_buffer.toml | buffer_pm | 80.5 deg | 82.3 deg | 77.5 deg | 9,816 um2 |
| signoff/thistle_bias.toml | bias_startup | 0.31 us | 0.36 us | 0.31 us | 6,149 um2 |
| signoff/thistle_dac.toml | macro_function | 0.344 LSB | 0.194 LSB | 0.331 LSB | 117,992 um2 |
| signoff/thistle_dac.toml | glitch | 0.495 nV s | 0.647 nV s | 0.465 nV s | |

Before calibration the 16 samples reach 0.988 LSB of INL and 1.80 LSB of DNL, so the calibration is what brings DNL within its limit. Each bit's word is chosen alone, and the flow's keep-16 rule acted on two samples. On sample 7 the search chose words 18, 17, 17 and 17 (bits 9 to 6), and the flow keeps all four at 16, which gives 0.155 and 0.136 LSB. The CI run at 2b87b51, which had no such rule, left INL at 0.231 LSB and DNL at 0.291 LSB there. On sample 1 it returns bit 9 from word 14 to 16, which gives 0.249 and 0.247 LSB where word 14 gives 0.329 and 0.443 LSB (the same bench with the rule removed in a scratch copy, not kept). Without mismatch the trim keeps every word at 16. The samples take 29 to 33 readings, and every one bins pass. Gain error is -1.60% at tt, of which -1.5625% comes by construction (doc/datasheet.md gives its reason and spread). On the samples the output's offset spans -0.86 to 0.80 mV. The vref side of the bit-9 switch reads 18.3, 20.0 and 20.2 ohm at tt, ss_cold and ff_hot.

At tt the phase margin is the worst of codes 8 (90.0 deg), 512 (80.6 deg) and 1015 (80.7 deg) on the extraction. The supply current peaks at code 725, with the calibration words of bits 6 to 9 at 5, 11, 0 and 11, the words of highest current found at that code.

The wake bench also prints how far out rises before vdd reaches 3.0 V on a supply ramp, which no row holds. At code 64 on the 10 us ramp it reaches 402, 494 and 269 mV above its final value at tt, ss_cold and ff_hot, near vdd = 1.9 V, as the bias turns on. The step bench, which drives every code pin through 1 kOhm into 5 pF for edges of about 11 ns, prints the full-scale settling (2.98, 2.90 and 3.47 us on 8 to 1015 and back) and the carry's peak (4.8, 5.4 and 5.1 mV), and the psrr bench the lowest rejection up to 10 MHz (39.0, 38.1 and 40.5 dB) and code 64 at 100 kHz (64.4, 67.5 and 60.4 dB).

The step overshoot, carry glitch and carry peak figures hold for that code drive. Faster code edges raise them, and 2 ns code edges take the carry's glitch on the macro's flat extraction over 1 nV s at ss_cold, in a scratch run of the step bench that the datasheet's Results describe.

Against the first design, the 60 uA output stage and the smaller input pair raised INL at ff_hot and noise at tt, and the supply current from 160.4 to 181.7 uA. Holding the output gate high in power-down lets code 8 take about 10 us to settle after pd release, where the output stage has least gain, so the function bench, which reads code 8 10 us after release, reads 0.347 LSB at tt where the first design read 0.063 LSB.

The crossings of process, supply, temperature and passives outside the CI corners are in doc/crossings.md, made by `make crossings` on the schematic before the core was redrawn. Two cases are not met there and stand in signoff/pending. Row function reads 1.095 LSB at ff, 3.6 V, 125 C with worst-case passives, since code 8 has not settled 10 us after pd release (doc/failures/code8-settling-after-release.md). The wake bench's slow ramp at code 512 stops with a time step too small at ff, 3.6 V, -40 C, which leaves the wake row without a figure there (doc/failures/wake-ramp-convergence.md). At ss, 3.0 V and 125 C the bit switches are weakest, and row inl_ss_hot keeps that case in CI (0.188 LSB on the extraction).

Rows and parts still open are listed with their reasons in signoff/pending.

## Model

model/thistle_dac.va is a Verilog-A model of thistle_dac with the same pins, compiled by OpenVAF (`make model`). Its output is the offset plus vref times the sum of the set bits' weights, each trimmed bit's weight moved by its step times (word - 16). One pole and white plus flicker noise follow. The pins are read through a smooth threshold at half the supply and the output settles through an internal RC, since OpenVAF evaluates event functions wrongly.

The model bench (scripts/model_bench.tcl) fits the model at each corner from block simulations of the same netlists as the other benches.

- The ten weights come from a least-squares fit of the core's ladder voltage over codes 8 to 1015 with words 16.
- Each trim step comes from its bit's contribution at words 0 and 31.
- The offset is the fit's intercept plus the buffer's out - in at midscale, from its swept transfer.
- The pole is the loop's unity-gain frequency at code 512, with the loop broken by a series source.
- White and flicker noise are a least-squares fit to the output noise spectrum at code 512.

It then runs the compiled model in ngspice and compares it with the transistors at every code from 8 to 1015, once with words 16 and once with words 12, 20, 10 and 22 on bits 6 to 9, which lean on every fitted step. The transistor side is the core and the buffer swept apart and combined through the buffer's transfer, checked against the whole circuit at eight codes. The bench also calibrates the fitted model with the project's procedure and prints its INL and DNL.

| Figure of bench model in `signoff run signoff/thistle.toml`, extracted blocks | tt | ss_cold | ff_hot |
|---|---|---|---|
| error_lsb, the worse of the two word sets | 0.097 | 0.102 | 0.130 |
| error with words 16 | 0.049 | 0.036 | 0.130 |
| trim steps of bits 6, 7, 8 and 9 (LSB) | 0.262, 0.254, 0.249, 0.247 | 0.262, 0.254, 0.249, 0.247 | 0.262, 0.253, 0.249, 0.247 |
| offset (mV) | -0.020 | -0.020 | -0.052 |
| pole, the loop's unity-gain frequency (kHz) | 2169 | 1843 | 2522 |
| white noise (nV/sqrt(Hz)) and flicker corner (kHz) | 32.9, 5.89 | 30.0, 5.29 | 36.6, 6.62 |
| noise 10 Hz to 100 kHz, transistors and compiled model (uV) | 13.17, 12.93 | 11.81, 11.59 | 14.99, 14.70 |
| model INL and DNL after its own calibration (LSB) | 0.033, 0.047 | 0.037, 0.061 | 0.025, 0.024 |

`make study` runs the model's equations over 500 resistor draws at the kit's rppd matching, with 0 to 4 trimmed MSBs and calibration ladders of 2 to 6 bits, beside the plan's yield bound and the paper's mean-INL formula adapted to an attenuated trim (doc/study.md). At the built four MSBs and 5 bits the mean INL after calibration is 0.135 LSB and the worst 0.241 LSB, and every draw meets the INL and DNL rows. Bit 9's error against the untrimmed bits' scale has a sigma of 0.90 LSB, where the plan estimated 0.5 LSB, so its span of about 4 LSB each way covers 4.4 sigma and the yield bound is 99.998%.

At tt and ss_cold the model's largest departure comes with the words away from 16, at code 832. At ff_hot it comes at code 8 with either word set, where the buffer's output stage works at 9 mV and its error is not the model's offset and pole. A deliberate slip in tests/faults/attenuator8_short.patch draws and netlists bit 8's attenuator at 11R in place of 27R. The fitted step of bit 8 then reads 0.504 LSB at tt (`signoff sim` of bench model on a patched copy), and row trim_step_max fails, which `signoff run` checks as fault attenuator8_short. The other planted faults are a dead bias start-up (tests/faults/dead_bias.patch), drawn and netlisted alike so that LVS still matches, which the startup bench refuses, and a layout slip in the core (tests/faults/layout_leg_half.patch), which LVS catches.

## Production trim

The trim code lives in trim/, apart from the bench and document scripts, so that a test engineer finds it. trim/calibrate.tcl is the procedure, with its search (calibrate::trim), its choice of words (calibrate::choose) and the 255-setting blind plan. trim/flow.tcl is the production flow that a tester program drives line by line, or runs on a file of readings. It asks for one meter acquisition at a time, averages repeats sized from the meter's noise, keeps word 16 on any bit where its own readings predict no worse linearity, verifies the fused part at the carries of bits 6 to 9 and the end points, bins it and appends its fuse record. doc/datasheet.md gives the protocol, the bins and the record's format.

The linearity bench trims every run through that protocol. It starts the flow as a process, answers each measure line from ngspice at 3.3 V and 27 C with a seeded meter noise of 20 uV rms added to each acquisition, and sweeps with the words decoded from the fuse record. The locked linearity rows on the 16 mismatch samples therefore judge the production flow, and our row trim_readings holds each sample to 40 acquisitions, verification included.

`make trimflow` runs the flow over the 500 resistor draws of the calibration-length study through the model's equations at meter noise of 0, 20 and 100 uV rms, against the full plan's words and words 16, and sizes the averaging (doc/trimflow.md). The flow's planted fault, tests/faults/fuse_order.patch, writes and reads the fuse bits in reverse order, which a round trip cannot see and the fuse records typed into tests/cases/trimflow.test catch.

## Layout

thistle_core is drawn by layout/thistle_core.tcl, a Magic script that places the kit's rppd PCells (written by layout/pcells.py in KLayout) and Magic's transistor generators. Every resistor stands in one row of one 2 um pitch. The main ladder sits in the middle, each leg's two halves and each pair of series units mirrored about the middle unit. Each trimmed leg's calibration ladder and attenuator continue the row on its side, bits 6 and 8 to the left and 7 and 9 to the right. The calibration units and attenuators are folded to the main unit's height, and dummies close the row's ends with a ring of dummies above and below. Under the row sit the calibration switches, the bit switches over their drivers, and the vref and vss stars along the bottom edge, where every pin enters. The core is 276 x 303.5 um, 83,766 um2, against 251,540 um2 in its first drawing, and signoff/thistle_core.toml holds it to 0.1 mm2 as a goal.

![thistle_core layout](doc/thistle_core_layout.png)

The drivers break before they make. Each side of a leg has its own gate pair, and each side turns off through a strong pull-down and on through a weak pull-up, with no loop through the gates (doc/failures/carry-glitch-make-before-break.md and doc/failures/driver-dc-sweep.md).

The script also reports every route's resistance from its drawn length, width and vias (build/layout/thistle_core_routes.txt), and layout/thistle_dac.tcl reports the macro's own (build/layout/thistle_dac_routes.txt). From the macro's pins to the core's star points the shared vref and vss routes are 0.18 and 0.75 ohm, of which the core's own are 0.10 and 0.20 ohm. Each star branch is about 8.7 ohm and each leg route about 22.1 ohm, equal within 0.03 ohm in every group. The buffer and the bias return to the vss pin on a TopMetal1 route of their own over the core, 4.06 ohm, so that the ladder's current never flows in their ground (doc/failures/driver-dc-sweep.md gives the DC sweeps that this keeps fast). Extraction keeps capacitance only, so the benches put the two shared routes in series with the macro's pins, and the decks that place the blocks apart put the buffer and the bias behind their own route. `make routes` fails when a shared route exceeds 1 ohm or two routes of a group differ by more than 0.5 ohm. The equal branch and leg routes add to every leg alike and are not simulated.

`make gradient` writes doc/gradient.md. It tilts the sheet resistance of every drawn unit by 0.1% per 100 um in x, in y and at 45 degrees, solves the ladder, and compares the new drawing with the first. The gradient moves INL before calibration by at most 0.0077 LSB in the new drawing and 0.0085 LSB in the first, so folding the calibration ladders into the row kept the main ladder's centroid.

thistle_buffer is drawn by layout/thistle_buffer.tcl, which reads every transistor's size from the schematic. The three layout scripts share their drawing procedures in layout/drawing.tcl. The input pair is one diffusion of interleaved fingers with a dummy at each end, in an n-well of its own on the filtered net well with an n+ ring. The NMOS mirror and its cascodes are interleaved the same way with dummies. The Miller and well-filter capacitors are the kit's cmim PCells and lie over the circuit, and the well resistor is an rhigh PCell of eight stripes. The block is 131.4 x 74.7 um.

![thistle_buffer layout](doc/thistle_buffer_layout.png)

thistle_bias is drawn by layout/thistle_bias.tcl. The pair is a 3 x 3 array of eight-finger units with xmn1 in the middle and the eight units of xmn2 around it, dummies at the row ends and a p+ ring around the array. A p+ tap on vss runs up each of the two gaps between unit columns, which brings the middle units within the kit's 20 um latch-up spacing of a tie. Sign-off's DRC judges that spacing only for each diffusion shape as a whole. A scratch KLayout run that checks every part of each diffusion, not part of CI, puts the farthest n+ diffusion of the block 9.83 um from a tie (doc/failures/bias-array-latch-up-spacing.md). The PMOS mirror is interleaved with xmp2 at the centre and xmp1 and xmout one finger either side. The resistor is the kit's rppd PCell. The block is about 104 x 59 um.

![thistle_bias layout](doc/thistle_bias_layout.png)

Each drawn block has a configuration of kind analog with one row on its extraction: signoff/thistle_core.toml (core_inl), signoff/thistle_buffer.toml (buffer_pm, bench buffer_loop) and signoff/thistle_bias.toml (bias_startup, bench bias_startup). The buffer's bench is fed by the bias's extraction and the bias's bench is loaded by the buffer's bias input, as in thistle_dac. The core's bench reads the buffer and bias from their extractions.

thistle_dac is assembled by layout/thistle_dac.tcl from the three blocks' GDS and the pin lists that their scripts write. It draws the top routes: the ladder to the buffer's inp on Metal3 and Metal4, out back to fb on Metal5, ibias and pd on Metal3 tracks between the core and the blocks above it, pd up the left side, the pin row along the bottom edge, the vdd joins, and the buffer's and bias's own vss route to the pin. signoff/thistle_dac.toml lists thistle_dac alone with its layout and LEF, includes the locked row macro_function and holds its own row glitch, since the code routes reach the ladder's route only in the assembly. Its flat extraction is simulated by the function and step benches, and it holds the macro to 0.13 mm2 as a goal. Its planted fault, tests/faults/ladder_on_fb.patch, lands the ladder's route on the buffer's fb bar, which LVS catches.

## Using it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, OpenVAF, Tcl 8.6, GNU make, Magic, Netgen, KLayout with a Python that imports klayout (`PYTHON_EXE`), and `signoff`, which is a required tool. `make study` and `make plots` also need gnuplot (Debian's gnuplot-nox), and CI runs neither. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | the calibration and code sweep (bench linearity) and the whole-circuit transient (bench function) at tt, printing the words, INL and DNL |
| `make model` | compiles model/thistle_dac.va into build/model/thistle_dac.osdi |
| `make test` | the Tcl tests under tests/, the route check, then `signoff run` on each configuration in signoff/, side by side, printing each one's wall time and each bench's |
| `make layout` | draws every block and assembles the macro into build/layout/, with the route reports and the macro's LEF |
| `make extract` | extracts every drawn block and merges its parallel fingers |
| `make crossings` | the shortest benches at the crossings, written to doc/crossings.md |
| `make layout-plot` | the layout pictures in doc/ |
| `make sim BENCH=noise CORNER=ss_cold` | one bench at one corner while designing |
| `make gradient` | the ladder under a sheet-resistance gradient for the drawn core and its first drawing, written to doc/gradient.md |
| `make lengths` | the nodal solution that sizes the ladder's resistor lengths |
| `make study` | the model's INL after calibration against calibration length over random resistor draws, written to doc/study.md |
| `make trimflow` | the production trim flow over 500 resistor draws of the model at three meter noises, written to doc/trimflow.md |
| `tclsh trim/flow.tcl --noise V --records FILE` | the production trim flow for a tester, line by line, or on a file of readings given as its last argument |
| `make plots` | the datasheet's plots in doc/plots/, from the last `signoff run` |

.ci/run installs the Debian packages it uses and calls `make test`.

## Documents

- doc/datasheet.md is the datasheet, with the production trim flow as a test engineer runs it.
- doc/study.md holds the calibration-length study.
- doc/trimflow.md holds the production trim flow's record over 500 model draws.
- doc/design_review.rst keeps the design review's findings with the test or run that covers each one.
- doc/failures/ holds a short note on each design failure met, with its cause and fix.
- doc/crossings.md holds the crossings run.
- doc/gradient.md holds the gradient record of the drawn core.

On the chip the reference and the control pins must not rise ahead of the supply. The bit switches' PMOS devices then forward-bias into an unpowered n-well, and the benches that power up ramp the reference with the supply for that reason.

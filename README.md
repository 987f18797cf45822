# Thistle-trim

Thistle-trim is a 10-bit voltage-output DAC hard macro for IHP SG13G2. It sets the reference of a buck or LDO loop from a 1.2 V reference, on a 3.0 to 3.6 V supply from -40 to 125 C, with every device on sg13_hv. Its linearity comes from a digitally calibrated R-2R ladder. The four most significant legs are each split into two rppd halves, and a 5-bit calibration ladder referenced to that leg's switch node drives the midpoint through an attenuator, so one trim step moves the output by a quarter of an LSB (1.172 mV) and the trim follows its bit. A Tcl procedure finds the four trim words at 3.3 V and 27 C, and they are then held as static fuse-bank pins.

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

Each block is one hand-written SPICE file under ip/ and is drawn by a Magic script of its own under layout/. thistle_dac wires the three leaf blocks, closes the buffer's fb to out, and holds the drawn core's shared vref and vss route resistances, valued from the layout's route report.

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

Every figure below comes from ngspice with the kit's models at the corners of signoff/thistle.toml (tt is 3.3 V and 27 C, ss_cold is ss at 3.0 V and -40 C with worst-case passives, ff_hot is ff at 3.6 V and 125 C with best-case passives). The extracted columns come from `signoff run signoff/thistle.toml`, where thistle_core is its Magic extraction with parallel fingers merged and thistle_buffer and thistle_bias are schematics with estimated wire loads. The schematic columns come from `signoff sim signoff/thistle.toml BENCH --corner C --samples 0 --schematic`, where every block is a schematic. The linearity bench trims at 3.3 V and 27 C and sweeps at the corner with the words held.

| Row | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|
| INL after calibration, inl_lsb | 1.0 LSB | 0.063 | 0.063 | 0.056 | 0.056 | 0.106 | 0.106 |
| DNL after calibration, dnl_lsb | 0.75 LSB | 0.052 | 0.052 | 0.066 | 0.066 | 0.034 | 0.034 |
| smallest step, step_min_lsb | 0 LSB or more | 0.972 | 0.972 | 0.973 | 0.973 | 0.967 | 0.967 |
| INL, DNL, smallest step on 16 mismatch samples | 1.0, 0.75, 0 LSB | not run | 0.229, 0.299, 0.701 | | | | |
| function, track_lsb | 1.0 LSB | 0.063 | 0.063 | 0.052 | 0.052 | 0.107 | 0.107 |
| noise, noise_uv | 40 uV | 12.1 | 12.1 | 10.9 | 10.9 | 13.7 | 13.7 |
| phase margin, pm_deg | 55 deg | 71.5 | 71.6 | 74.1 | 74.2 | 67.4 | 67.5 |
| wake, wake_us | 20 us | 0.98 | 0.98 | 1.16 | 1.16 | 0.85 | 0.85 |
| startup, start_us | 10 us | 0.56 | 0.56 | 0.55 | 0.55 | 0.51 | 0.51 |
| power-down current, ipd_ua | 1 uA | | | | | 0.020 | 0.016 |
| supply plus reference, iq_ua | 400 uA | 160.4 | 160.4 | | | | |
| model against transistors, error_lsb | 0.25 LSB | not run | 0.097 | not run | 0.102 | not run | 0.104 |
| largest and smallest trim step, trim_step_max_lsb and trim_step_min_lsb | 0.3 and 0.2 LSB | not run | 0.262, 0.247 | not run | 0.262, 0.247 | not run | 0.262, 0.247 |

The drawn core alone meets core_inl in `signoff run signoff/thistle_core.toml`, with INL at the ladder node of 0.047, 0.044 and 0.039 LSB at tt, ss_cold and ff_hot on the extraction. That run also shows zero DRC errors and an LVS match.

Before calibration the 16 samples reach 0.908 LSB of INL and 1.79 LSB of DNL, so the calibration is what brings DNL within its limit. Without mismatch the trim keeps every word at 16. Gain error is -1.60% at tt and the offset 0.007 mV, both printed and not held. On the samples the buffer's offset reaches 0.74 mV. The vref side of the bit-9 switch reads 18.3, 20.0 and 20.2 ohm at tt, ss_cold and ff_hot.

At tt the phase margin is the worst of codes 8 (88.8 deg), 512 (71.5 deg) and 1015 (71.9 deg) on the extraction. The supply current peaks at code 725, with the calibration words of bits 6 to 9 at 5, 11, 0 and 11, the words of highest current found at that code.

The crossings of process, supply, temperature and passives outside the CI corners are in doc/crossings.md, made by `make crossings`. Every row holds there. At ss, 3.0 V and 125 C the bit switches reach 37.8 ohm, and row inl_ss_hot keeps that case in CI (0.113 LSB on the extraction).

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

| Figure of bench model in `signoff run signoff/thistle.toml`, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| error_lsb, the worse of the two word sets | 0.097 | 0.102 | 0.104 |
| error with words 16 | 0.023 | 0.030 | 0.057 |
| trim steps of bits 6, 7, 8 and 9 (LSB) | 0.262, 0.254, 0.249, 0.247 | 0.262, 0.254, 0.249, 0.247 | 0.262, 0.253, 0.249, 0.247 |
| offset (mV) | -0.015 | -0.017 | -0.040 |
| pole, the loop's unity-gain frequency (kHz) | 2249 | 1919 | 2606 |
| white noise (nV/sqrt(Hz)) and flicker corner (kHz) | 32.5, 3.83 | 29.6, 3.44 | 36.2, 4.23 |
| noise 10 Hz to 100 kHz, transistors and compiled model (uV) | 12.09, 11.95 | 10.89, 10.76 | 13.66, 13.48 |
| model INL and DNL after its own calibration (LSB) | 0.033, 0.047 | 0.037, 0.061 | 0.025, 0.024 |

`make study` runs the model's equations over 500 resistor draws at the kit's rppd matching, with 0 to 4 trimmed MSBs and calibration ladders of 2 to 6 bits, beside the plan's yield bound and the paper's mean-INL formula adapted to an attenuated trim (doc/study.md). At the built four MSBs and 5 bits the mean INL after calibration is 0.135 LSB and the worst 0.241 LSB, and every draw meets the INL and DNL rows. Bit 9's error against the untrimmed bits' scale has a sigma of 0.90 LSB, where the plan estimated 0.5 LSB, so its span of about 4 LSB each way covers 4.4 sigma and the yield bound is 99.998%.

The model's largest departure comes with the words away from 16, 0.097 to 0.104 LSB against 0.023 to 0.057 LSB with words 16. A deliberate slip in tests/faults/attenuator8_short.patch draws and netlists bit 8's attenuator at 11R in place of 27R. The fitted step of bit 8 then reads 0.504 LSB at tt (`signoff sim` of bench model on a patched copy), and row trim_step_max fails, which `signoff run` checks as fault attenuator8_short with the model bench at tt. The other planted faults are a dead bias start-up (tests/faults/dead_bias.patch), drawn and netlisted alike so that LVS still matches, which the startup bench refuses, and a layout slip in the core (tests/faults/layout_leg_half.patch), which LVS catches.

## Layout

thistle_core is drawn by layout/thistle_core.tcl, a Magic script that places the kit's rppd PCells (written by layout/pcells.py in KLayout) and Magic's transistor generators. The main-ladder units sit in one row, each leg's two halves and each pair of series units mirrored about the middle unit, with dummies at both ends. The calibration ladders and attenuators flank the array, and the bit switches and drivers sit below it on star routes for vref and vss.

![thistle_core layout](doc/thistle_core_layout.png)

The script also reports every route's resistance from its drawn length, width and vias (build/layout/thistle_core_routes.txt). The shared vref and vss routes are 0.26 and 0.46 ohm, each branch about 8.9 ohm and each leg route about 20.8 ohm, equal within 0.06 ohm in every group. Extraction keeps capacitance only, so the benches put the two shared routes in series with the core's pins, and `make routes` fails when a shared route exceeds 1 ohm or two routes of a group differ by more than 0.5 ohm. The equal branch and leg routes add to every leg alike and are not simulated. A nodal solution of the ladder with 37 ohm on every leg (scripts/ladder_lengths.tcl with its leg route raised) moves no bit by more than 0.06 LSB.

thistle_buffer is drawn by layout/thistle_buffer.tcl, which reads every transistor's size from the schematic. The input pair is one diffusion of interleaved fingers with a dummy at each end, in an n-well of its own on the filtered net well with an n+ ring. The NMOS mirror and its cascodes are interleaved the same way with dummies. The Miller and well-filter capacitors are the kit's cmim PCells and lie over the circuit, and the well resistor is an rhigh PCell of eight stripes. The block is 131.4 x 74.7 um.

![thistle_buffer layout](doc/thistle_buffer_layout.png)

thistle_bias is drawn by layout/thistle_bias.tcl. The pair is a 3 x 3 array of eight-finger units with xmn1 in the middle and the eight units of xmn2 around it, dummies at the row ends and a p+ ring around the array. The PMOS mirror is interleaved with xmp2 at the centre and xmp1 and xmout one finger either side. The resistor is the kit's rppd PCell. The block is about 104 x 59 um.

![thistle_bias layout](doc/thistle_bias_layout.png)

Each drawn block has a configuration of kind analog with one row on its extraction: signoff/thistle_core.toml (core_inl), signoff/thistle_buffer.toml (buffer_pm, bench buffer_loop) and signoff/thistle_bias.toml (bias_startup, bench bias_startup). The buffer's bench is fed by the bias's extraction and the bias's bench is loaded by the buffer's bias input, as in thistle_dac. The core's bench reads the buffer and bias from their extractions.

## Using it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, OpenVAF, Tcl 8.6, GNU make, Magic, Netgen, KLayout with a Python that imports klayout (`PYTHON_EXE`), and `signoff`, which is a required tool. `make study` and `make plots` also need gnuplot (Debian's gnuplot-nox), and CI runs neither. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | the calibration and code sweep (bench linearity) and the whole-circuit transient (bench function) at tt, printing the words, INL and DNL |
| `make model` | compiles model/thistle_dac.va into build/model/thistle_dac.osdi |
| `make test` | the Tcl tests under tests/, the route check, then `signoff run` on each configuration in signoff/, side by side, printing each one's wall time and each bench's |
| `make layout` | draws every block into build/layout/, with the core's route report |
| `make extract` | extracts every drawn block and merges its parallel fingers |
| `make crossings` | the shortest benches at the crossings, written to doc/crossings.md |
| `make layout-plot` | the layout pictures in doc/ |
| `make sim BENCH=noise CORNER=ss_cold` | one bench at one corner while designing |
| `make lengths` | the nodal solution that sizes the ladder's resistor lengths |
| `make study` | the model's INL after calibration against calibration length over random resistor draws, written to doc/study.md |
| `make plots` | the datasheet's plots in doc/plots/, from the last `signoff run` |

.ci/run installs the Debian packages it uses and calls `make test`.

## Documents

- doc/datasheet.md is the datasheet, with the calibration procedure as a tester runs it.
- doc/study.md holds the calibration-length study.
- doc/design_review.rst keeps the design review's findings with the test or run that covers each one.
- doc/failures/ holds a short note on each design failure met, with its cause and fix.
- doc/crossings.md holds the crossings run.

On the chip the reference and the control pins must not rise ahead of the supply. The bit switches' PMOS devices then forward-bias into an unpowered n-well, and the benches that power up ramp the reference with the supply for that reason.

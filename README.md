# Thistle-trim

Thistle-trim is a 10-bit voltage-output DAC hard macro for IHP SG13G2. It sets the reference of a buck or LDO loop from a 1.2 V reference, on a 3.0 to 3.6 V supply from -40 to 125 C, with every device on sg13_hv. Its linearity comes from a digitally calibrated R-2R ladder. The four most significant legs are each split into two rppd halves, and a 5-bit calibration ladder referenced to that leg's switch node drives the midpoint through an attenuator, so one trim step moves the output by a quarter of an LSB (1.172 mV) and the trim follows its bit. A Tcl procedure finds the four trim words at 3.3 V and 27 C, and they are then held as static fuse-bank pins.

```
 vref ──1 Ω──┐
             │       thistle_core                          thistle_buffer
 code[9:0] ──┤  bit switches (TG to vref or vss)          PMOS-input two-stage Miller
 trim6..9 ───┤  10-bit R-2R ladder ── ladder ───────────► inp        out ───┬── out (10 pF)
 pd ─────────┤  4 calibration ladders + attenuators                         │
             └──────────────────────────────                 pd ─► pull-down to vss
                                                                  ibias ▲
 pd ──► thistle_bias: beta multiplier, start-up, power-down ── ibias ──┘
```

## Blocks and pins

Each block is one hand-written SPICE file under ip/. thistle_dac only wires the three leaf blocks.

| Block | File | Function |
|---|---|---|
| thistle_core | ip/thistle_core.spice | ladder, calibration ladders, attenuators, bit and trim switches with their drivers |
| thistle_buffer | ip/thistle_buffer.spice | unity-gain buffer into 10 pF, power-down and output pull-down |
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

Figures are from ngspice on the schematic with estimated wire loads, at the corners of signoff/thistle.toml (tt is 3.3 V and 27 C, ss_cold is ss at 3.0 V and -40 C with worst-case passives, ff_hot is ff at 3.6 V and 125 C with best-case passives). The linearity figures come from `signoff sim signoff/thistle.toml linearity` (at tt with its 16 samples, then `--corner ss_cold,ff_hot`), and the others from `signoff run signoff/thistle.toml`. The linearity bench trims at 3.3 V and 27 C and sweeps at the corner with the words held.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| INL after calibration, inl_lsb | 1.0 LSB | 0.062 | no operating point | 0.105 |
| DNL after calibration, dnl_lsb | 0.75 LSB | 0.041 | no operating point | 0.038 |
| smallest step, step_min_lsb | 0 LSB or more | 0.968 | no operating point | 0.962 |
| INL, DNL on 16 mismatch samples at tt | 1.0, 0.75 LSB | 0.243, 0.354 | | |
| function, track_lsb | 1.0 LSB | 0.062 | 0.052 | 0.108 |
| noise, noise_uv | 40 uV | 12.1 | no operating point | 13.7 |
| phase margin, pm_deg | 55 deg | 71.5 | no operating point | 67.4 |
| wake, wake_us | 20 us | 1.70 | 2.11 | 1.44 |
| startup, start_us | 10 us | 0.73 | 0.94 | 0.95 |
| power-down current, ipd_ua | 1 uA | | | 0.020 |
| supply plus reference, iq_ua | 400 uA | 161 | | |
| model against transistors | 0.25 LSB | not built | not built | not built |

Before calibration the 16 samples reach 0.749 LSB of INL and 1.24 LSB of DNL, so the calibration is what brings DNL within its limit. Without mismatch the trim keeps every word at 16. Gain error is -1.60% at tt and offset 0.008 mV, both printed and not held. The bit-9 switch reads 18.3 ohm on the vref side and 18.9 ohm on the vss side at tt, and 20.3 and 23.2 ohm at ff_hot.

At ss_cold the beta multiplier's start-up has no DC operating point, so the benches that start from one (linearity, noise, loop) stop there. The transient benches ramp the supply and pass at ss_cold.

At tt the phase margin is the worst of codes 8 (88.8 deg), 512 (71.5 deg) and 1015 (71.8 deg). The supply current peaks at code 725, with the calibration words of bits 6 to 9 at 5, 11, 0 and 11, the words of highest current found at that code. In power-down at ff_hot the reference pin draws a further 0.029 uA. Rows still open are listed with their reasons in signoff/pending.

## Using it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Tcl 8.6, GNU make and `signoff`, which is a required tool. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | the calibration and code sweep (bench linearity) and the whole-circuit transient (bench function) at tt, printing the words, INL and DNL |
| `make test` | the Tcl tests under tests/, then `signoff run` on each configuration in signoff/ |
| `make sim BENCH=noise CORNER=ss_cold` | one bench at one corner while designing |
| `make lengths` | the nodal solution that sizes the ladder's resistor lengths |

.ci/run installs the Debian packages it uses and calls `make test`.

## Documents

- doc/design_review.rst keeps the design review's findings with the test or run that covers each one.
- doc/failures/ holds a short note on each design failure met, with its cause and fix.

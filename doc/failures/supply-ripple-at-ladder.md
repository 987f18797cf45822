# Supply ripple at the ladder node

The first supply-rejection run gave 43 dB at 100 kHz and 23 dB at 1 MHz at code 512, tt, falling at 20 dB per decade from 78 dB at 1 kHz.

## Cause

An .ac of the supply showed the ripple at the ladder node itself, at the same level as at out. The buffer only followed it. The input pair's bulk was tied to vdd, so that body effect would raise its source and keep its headroom at 9 mV input. Through that bulk, vdd reached the ladder node in two ways, the gate-to-well capacitance of the 400 um2 pair and the body effect, which moved the tail node by a quarter of the supply ripple and coupled through the gate-to-source capacitance. The ladder's source resistance of 24 kOhm turned that current into a voltage rising with frequency.

## Fix

The pair now sits in a well of its own, fed from vdd through about 500 kOhm of rhigh with an 8 pF MIM capacitor to vss, a pole near 40 kHz. The well draws only junction leakage, so its DC level is vdd and the headroom at 9 mV input stays. In a deck with an ideal, perfectly quiet well the rejection at 100 kHz reached 82 dB, so the filter sets it.

A first filter of 1 MOhm and 4 pF gave the same pole, but the pair's wake at pd release pulled the well 0.42 V down, and its recovery with a time constant near 6 us moved the ladder node through the gate-to-well capacitance. Twice the capacitance halves that dip.

The psrr bench in `signoff run signoff/thistle.toml`, with the three blocks extracted and the pair of the note on the step undershoot, gives 62.6, 64.4 and 59.1 dB at 100 kHz and 57.4, 53.1 and 65.6 dB at 1 MHz at tt, ss_cold and ff_hot. The lowest rejection up to 10 MHz, 38.2 to 40.6 dB near 4 MHz, comes from a path that the well does not carry.

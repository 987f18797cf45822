# Supply ripple at the ladder node

The first supply-rejection run gave 43 dB at 100 kHz and 23 dB at 1 MHz at code 512, tt, falling at 20 dB per decade from 78 dB at 1 kHz.

## Cause

An .ac of the supply showed the ripple at the ladder node itself, at the same level as at out. The buffer only followed it. The input pair's bulk was tied to vdd, so that body effect would raise its source and keep its headroom at 9 mV input. Through that bulk, vdd reached the ladder node in two ways, the gate-to-well capacitance of the 400 um2 pair and the body effect, which moved the tail node by a quarter of the supply ripple and coupled through the gate-to-source capacitance. The ladder's source resistance of 24 kOhm turned that current into a voltage rising with frequency.

## Fix

The pair now sits in a well of its own, fed from vdd through about 500 kOhm of rhigh with an 8 pF MIM capacitor to vss, a pole near 40 kHz. The well draws only junction leakage, so its DC level is vdd and the headroom at 9 mV input stays. In a deck with an ideal, perfectly quiet well the rejection at 100 kHz reached 82 dB, so the filter sets it.

A first filter of 1 MOhm and 4 pF gave the same pole, but the pair's wake at pd release pulled the well 0.42 V down, and its recovery with a time constant near 6 us moved the ladder node through the gate-to-well capacitance. Twice the capacitance halves that dip.

The psrr bench (`signoff sim signoff/thistle.toml psrr`, schematic buffer and bias, extracted core) gives 59.9, 62.0 and 56.4 dB at 100 kHz and 55.9, 52.1 and 58.9 dB at 1 MHz at tt, ss_cold and ff_hot, with the pair of the note on the step undershoot. The lowest rejection up to 10 MHz, near 38 dB around 4 MHz, comes from a path that the well does not carry.

# Noise analysis without an ac input

Bench noise printed no figure at tt, with the warning that the noise input source vrefsource has no AC value and no noise plot.

## Cause

.noise needs an input source with an ac value to compute its transfer, and the reference source of the pin file has none. ngspice then writes no noise plot.

## Fix

The bench sets `@vrefsource[acmag] = 1` before the analysis. The ac value only scales the input-referred plot, and the reference stays noiseless (ideal source, 1 ohm with noisy=0). At tt the output noise is 12.1 uV from 10 Hz to 100 kHz at code 512.

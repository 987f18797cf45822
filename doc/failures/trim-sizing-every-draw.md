# Meter-noise sizing held to every draw found no level

The first rule for the trim flow's averaging asked that no draw of the 500-draw record lose more than 0.05 LSB of INL to meter noise against the noiseless flow's words on the same draw. The record (`make trimflow`, model equations) found no averaged noise that met it. At 10 uV a setting the worst draw lost 0.112 LSB and 27 draws lost more than 0.05 LSB. With the flow's first keep-16 score, a separate run of the same draws still had one such draw at 1 uV.

## Cause

The search aims bit 9 at 512 LSB_ref, and LSB_ref is (V(127) - V(64))/63, so bit 9's target carries 512/63 times sqrt(2), or 11.5 times, the averaged noise of one setting. At 10 uV that moves bit 9's word on 146 of the 500 draws, and the other bits' targets follow bit 9's word. A draw whose target lies near a decision flips at any noise, and a flip near a tie can cost about 0.14 LSB. Averaging codes 64 and 127 enough to match the other settings would take (512/63) squared, 66 times as many acquisitions, which no reading budget allows.

## Fix

The rule holds the population instead. A level meets it when the mean and the worst INL over the 500 draws each exceed the noiseless flow's mean and worst by at most 0.05 LSB. The record gives 30 uV a setting, which trimflow::sigma_setting holds, and it still prints the excess of single draws beside it.

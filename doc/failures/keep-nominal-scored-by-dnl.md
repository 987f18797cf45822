# Keeping words 16 by INL and DNL raised the worst INL

The trim flow keeps word 16 on any bit where its own readings predict no worse linearity. Its first score was the larger of the predicted INL over 1.0 LSB and the predicted DNL over 0.75 LSB. Over the 500 model draws of `make trimflow` without noise the flow then left a worst INL of 0.272 LSB, where the full plan's words, chosen bit by bit with no such rule, left 0.241 LSB.

## Cause

The prediction knows only the search's readings, so it takes bits 0 to 5 at LSB_ref each. Their real errors add to INL and DNL at the carries alike, and a set chosen for a lower predicted DNL could give up INL that the prediction did not see.

## Fix

The flow scores each set by its predicted INL alone and keeps the set with the most words at 16 among those of lowest score. A scratch run of the same 500 noiseless draws gave a mean INL of 0.131 LSB and a worst of 0.241 LSB with the INL score, against 0.133 and 0.272 LSB with the first score and 0.135 and 0.241 LSB with no rule, and a worst DNL of 0.343 LSB against 0.341 LSB.

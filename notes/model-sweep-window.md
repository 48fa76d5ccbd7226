# The model bench's threshold sweep missed the lower threshold at fast

## Failure

With the new comparator the model bench stopped at fast_1p32V_85C: "the comparator output crosses
0.66 V 0 times in a sweep, not once".

## Cause

The bench sweeps VOUT 30 mV either side of 3.0 V at code 16 to find both thresholds. The new
comparator's untrimmed thresholds lie lower (the whole rail's mean at code 16 was 2.967 V at fast),
so the falling sweep ended before the lower one.

## Fix

Both sweeps reach 150 mV either side of 3.0 V. The bench then gave model_efficiency 7.08 % at fast.

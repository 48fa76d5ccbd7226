# Comparator bench: a slow ramp overstates the hysteresis

## Failure

Ramped at 2 mV/us at VOUT (0.4 mV/us at the tap) through the thresholds, the comparator showed
16.6 mV of hysteresis at code 16 where the static thresholds are 15.1 mV apart (typical, VIN
1.08 V), 15.5 against 12.8 mV at slow, and 1.36 mV in test mode (2.5 mV at slow), where the static
thresholds are 0.003 mV apart: over the 1 mV of the test-memory row.

## Cause

At a ramp the overdrive grows from zero, and s2 integrates it: the trip comes when gm k r t^2 / 2
reaches C dV, about 0.4 us after the crossing here, so each threshold reads late by
sqrt(2 C dV r / (gm k)) at the input, growing as the square root of the rate r. The 30 ns delay at
2 mV overdrive says nothing about it. A four times slower ramp halves it and costs four times the
run.

## Fix

The lag is measured and taken out. The bench first finds the run-state threshold vt statically, by
dc sweeps in test mode; one transient then ramps through vt up and down with test high (both
crossings lag vt, by the same chain as in run mode), drops test, and ramps again through both run
thresholds, each corrected by the lag of its direction. At code 16 the corrected hysteresis is
within 0.2 mV of a dc sweep through the fold where that sweep converged (typical and slow). The
uncorrected ramp figure is printed as hyst_c16_ramp_mv.

# Comparator hysteresis spreads with corner and mismatch

## Failure

With the cross-coupled loads 17 % wider than the diodes (0.35 um against 0.3 um), the hysteresis
was 2.6 mV at typical but 4.5 mV at slow, over the 4 mV budget, and 0.2 mV at fast (comp bench,
schematic). With the final width of 0.345 um, eight mismatch samples at typical (VIN 1.2 V) gave
hysteresis from 0.2 to 6.9 mV and thresholds from -14 to +18 mV.

## Cause

The hysteresis comes from the current ratio of the cross-coupled and diode devices, less the output
conductance of these short devices. At 2 mV of hysteresis the net ratio is only a few percent, so
the corner's current (the bias spreads from about 0.55 to 1.9 times typical) and the output
conductance move it strongly, and the mismatch of 0.3 um / 0.15 um devices (about 10 mV of
threshold each) is larger than the ratio itself. The first ramp of the bench also ran too fast
(5 mV/us), so the switching delay was read as about 0.7 mV of extra hysteresis, and its range of
+-12 mV missed the offsets of some samples.

## Fix

The cross-coupled width is now 0.345 um: 1.5 mV at typical, 3.2 mV at slow and 0.2 mV at fast.
The bench ramps at 2 mV/us over +-30 mV. The spread under mismatch is not fixed. The offset is
trimmed out with the divider, but the hysteresis can reach about 7 mV at the input (35 mV at VOUT)
in some samples, which the ripple budget does not allow. Setting the hysteresis by a current
switched from the output (hysteresis = current / gm) instead of a width ratio would make it
follow a ratio of bias currents, but it changes the architecture and is not done here.

## Later: the whole rail in a mismatch sample

In the whole rail's mismatch sample 8 (trim bench, typical corner) the comparator switched at tap
voltages 19 mV apart, against the 0.2 to 6.9 mV of the comparator bench's own eight samples (a
different draw). The rail's limit cycle there took 1.66 us with 139 mV peak to peak at 10 uA
(notes on sample 8's long cycle). The ripple row holds at the three corners without mismatch; over
mismatch it would not hold in that sample. Still open: the comparator is unchanged.

## Later: hysteresis by a current ratio

The comparator was redesigned as the second plan asks. The cross-coupled loads are gone. A current
i_h, four bias units in series (a quarter unit), sinks from the diode load a while out is high (the
run state) or test is high, against a tail of five such units, so h = i_h / gm = 2 (1/20) n U_T at
the input with the pair (8 um / 0.4 um, w/l 20) in weak inversion. The comp bench now measures the
hysteresis at VOUT through the real divider at codes 0, 16 and 31 (static thresholds; notes on the
ramp lag and on the fold):

| corner | code 0 | code 16 | code 31 | at the input | delay, 2 mV |
|---|---|---|---|---|---|
| typ_1p20V_27C | 14.4 mV | 15.7 mV | 17.2 mV | 3.18 mV | 15.5 ns |
| slow_1p08V_m20C | 11.9 mV | 13.0 mV | 14.2 mV | 2.56 mV | 24.7 ns |
| fast_1p32V_85C | 17.8 mV | 19.4 mV | 21.3 mV | 3.92 mV | 12.4 ns |

Eight mismatch samples at typical (one draw): 12.6 to 18.4 mV at VOUT over the three codes, 2.99 to
3.36 mV at the input, against 0.2 to 6.9 mV at the input before. What spreads it is mostly the
temperature (U_T) and the code; mismatch moves it by about 10 %. In test mode the rising and falling
thresholds are 0.003 mV apart, and lie within 0.1 mV of the run-state threshold.


# The start-up figure is a first entry into the band

## Failure

The datasheet gave the start-up row as "en to VOUT within 2 %" without saying which 2 %. The
startup bench measures the first rise of VOUT through 98 % of the mean of the second of two whole
limit cycles after the start-up burst. At slow_1p08V_m20C VOUT overshoots after that entry and
its limit cycle drifts down for some microseconds, so against the settled mean VOUT leaves the
band once more.

## Run

The startup deck (10 uA, VIN 1.08 V, en at 0.3 us) run on to 14 us at slow_1p08V_m20C with VOUT
and cmp written out (`ngspice` on a copy of the sign-off's deck, 2026-12-27, 0.2 ns largest
step, 751 CPU s): settled mean 2.9942 V over the seven whole cycles from 9.36 to 13.50 us; first
entry into its 2 % band 5.14 us after the enable edge, peak 3.068 V against the band's 3.054 V,
and VOUT within the band from 5.71 us on. The bench's own figure at slow is 5.19 us (final value
3.005 V).

## Fix

None to the circuit or the bench. The datasheet says what the row measures and gives the overshoot
and the time after which VOUT stays in the band of its settled mean; the specification's 10 us
holds either way.

# The hysteresis stack's inner node rose to 2.2 V at a wake

## Failure

The first sign-off run with the new comparator gave lv_rating 2.105 V at fast_1p32V_85C (own row,
1.65 V): drain to bulk of xmh4, the lowest of the four series units that set the hysteresis
current. The typical and slow runs stayed at 1.47 V and below.

## Cause

A copy of the comparator bench's deck, shut down for 2 us and woken at fast, showed it at the wake:
h3, the node between xmh3 and xmh4, rose from 1.24 V to 2.21 V within 1 ns, and fell back to 0.6 V
in the next nanosecond. In shutdown vs and the bias float up to about VIN. At the wake the foot
pulls vs down in about 0.5 ns, hb follows it through the switches' capacitance while they are still
off, and xmh4's channel forms. Its charge is drawn from h3, a node of a few fF. The tail had the same
trouble on cs, which the mos cap xmcc holds.

One long device (1 um by 16 um) in place of the stack has no inner node, but its channel charge then
came from the diode load's node a, which rose to 2.12 V in the same deck.

## Fix

A mos cap from h3 to vs (1 um by 4 um, gate on h3), depleted while the comparator runs, as xmcc is
on cs. In the same deck every node of the comparator then stayed below 1.36 V, h3 at 1.22 V; the
stress bench at fast gave lv_rating 1.530 V. The comparator bench's figures did not move
(hysteresis at VOUT 17.8 to 21.3 mV and delay 12.0 ns at fast, 11.9 to 14.2 mV and 24.5 ns at slow).

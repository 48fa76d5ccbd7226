# Divider code steps settle in 2 to 5.5 us, not 0.3 us

## Failure

The divider bench steps the trim pins from code 31 to code 0, the largest step (110 mV at the tap
with VOUT at 3.00 V), and measures the time until the tap stays within 0.1 mV of the operating-point
value of the new code. Schematic, ar_comp on the tap:

| corner | 31 to 0, 0.1 mV | 31 to 0, 1 mV | 16 to 17, 0.1 mV |
|---|---|---|---|
| typ_1p20V_27C | 3.35 us | 1.89 us | 1.61 us |
| slow_1p08V_m20C | 5.49 us | 3.23 us | 2.38 us |
| fast_1p32V_85C | 2.03 us | 1.15 us | 0.97 us |

The budget is 0.3 us. It is not met.

## Cause

A code step moves the tap and the mux nodes, and the charge for everything on the tap (xct, xcb, the
comparator input, the mux: about 150 fF, 15 fC for the largest step) can only come through the
string, whose Thevenin resistance at the taps is 0.7 MOhm at typical and 1 MOhm at slow. The
compensation caps supply it at first, so the deficit spreads over them (about 20 mV at the tap
0.1 us after the step, typical) and then decays with the divider's own time constant (0.6 us at
typical). Reaching 0.1 mV takes about five time constants.

Larger compensation caps lower the first error but lengthen the time constant, and smaller ones
let the tap lag VOUT: scratch variants between the two ends settled in 2 to 7 us at typical. A
string without compensation caps (mux 1/0.5 um, only a 24 fF cap from vout to the tap) still
needed 1.6 us at typical, while its tap lagged VOUT by 200 ns, because the string's own
capacitance to the substrate (about 130 fF) and the mux load take their charge through the same
0.7 MOhm. A tap settling time of 0.3 us needs a string of about 0.4 MOhm (7 uA at 3 V), or less
than about 60 fF in all on the tap and the string.

## Fix

None in the divider: the string current and the tap lag take precedence. The trim search
(rtl/ar_trim.sv) holds each code for SETTLE clock cycles, 10 by default (0.5 us at 20 MHz). At the
trim conditions (27 C, 1.20 V, about the typical corner) the tap is within 1 mV (5 mV at VOUT)
1.9 us after the largest step and within 0.1 mV after 3.4 us, so SETTLE = 80 (4 us) covers the
0.1 mV criterion at the trim conditions. With SETTLE = 10 an early decision sees the tap up to about
10 mV low, which reads as VOUT up to 50 mV low.

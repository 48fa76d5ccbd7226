# Divider tap lags VOUT by 0.5 us through the tap mux

## Failure

The first cut of ar_divider had mux devices of 2/1 um, a 24 fF cap_cmim from vout to the tap and
no caps on the string. A scratch transient at the typical corner (schematic, ar_comp on the tap,
100 pF decap, 30 mV step through 100 Ohm) gave a tap lag of 504 ns, a hundred times the 5 ns
budget. In AC the ratio at t16 was already 9% low at 100 kHz.

## Cause

In a binary tree 31 devices conduct at any code (16 + 8 + 4 + 2 + 1), and all of them hang their
channel charge on the string or on its mux nodes, about 750 fF at 2/1 um. Added to the string's own
capacitance to the substrate (about 130 fF) behind a Thevenin resistance of 0.7 MOhm, this put the
string's pole near 100 kHz. The cap on the tap could not help, because the mux (100 kOhm to 2 MOhm
at slow) lies between the tap and the string.

## Fix

The mux devices are 0.5/0.5 um, an eighth of the channel charge. The string is compensated in its
own ratio: three caps across the upper string, which meet the lower cap at t16, with the mux load
counted in the lower side. The tap has its own divider (xct from vout, xcb to vss) in the same
ratio, with the comparator input, the mux and the wire counted in its lower side, so the tap does
not need the mux to follow VOUT. The divider bench now gives a worst tap lag of -0.2 ns at
typical, -1.5 ns at slow and 0.6 ns at fast (codes 0, 16 and 31).

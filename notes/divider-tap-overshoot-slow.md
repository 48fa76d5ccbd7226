# Divider tap overshoots twice its change at slow

## Failure

A scratch variant balanced the tap divider with one 34 fF cap_cmim from vout to the tap against the
comparator input and the mux alone, and the string's lower side against the mux load alone, both
sized at the typical corner. At typical the tap followed a 30 mV VOUT step within 5%. At slow
(ss, 1.08 V, -20 C, schematic) it jumped to 2.3 times its final change within 25 ns at
code 0, and to 1.3 to 1.7 times at codes 16 and 31, then fell back over about 1 us.

## Cause

Both lower sides were parasitic and depend on bias. The comparator input changes by several times
between its states (one input device carries the tail current or none of it) and with the
inversion level, from about 20 to 130 fF. The mux channel charge shrinks at slow, where the devices
pass 0.6 to 0.66 V with only 1.08 V on their gates. At slow both lower sides shrank and the upper
caps won.

## Fix

Each divider has an explicit lower cap, xcb (100 fF) at the tap and xcc4 (300 fF) at t16, so the
varying part is a minority, and the upper caps were scaled to match. The divider bench now gives a
largest tracking error (tap fraction less vout fraction, within 2 us of the step) of 9.8% at
typical, 19.9% at slow and 14.2% at fast. The larger caps cost settling time (see the note on code
settling).

# Comparator too slow at 2 mV overdrive

## Failure

The first cut of ar_comp (input pair 4 um / 4 um, diode and cross-coupled loads 1 um / 1 um, tail
0.9 uA) took 165 ns to switch for an input 2 mV beyond its threshold (comp bench, typical corner,
VIN 1.08 V, schematic). The budget is 30 ns.

## Cause

Before the step the off-side load node sits about 0.3 V above the diode level, because its
cross-coupled device runs in triode. Once the input passes the threshold, that node falls only by
the excess input current, gm times the overdrive (about 20 nA), into about 20 fF, and the weak
positive feedback of a ratio near 1 adds little. More tail current helped only as its square root,
because a long pair needs a wide device for the same gm, and its overlap and junction capacitance
sit on the same node.

## Fix

All capacitance on the load nodes was cut: loads of 0.3 um / 0.15 um, a gain stage at half the
load current, an input pair of 1 um / 1 um and a tail of nine 0.3 uA units. The pair's threshold
rises by about 50 mV against 4 um, which the headroom still covers (96 mV at slow, -20 C, VIN
1.08 V, against 50 mV). The delay is now 21.7 ns at typical (VIN 1.2 V) and 28.6 ns at slow, for
3.8 uA at typical.

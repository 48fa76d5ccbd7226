# Comparator gate leaked in shutdown

## Failure

The first version of the comparator's thin gate (s3 = not (s2 and en)) had its own en device in
the nmos stack, to vss. With en = 0 the comparator drew 1.03 nA at fast_1p32V_85C, 5 us after en
fell, against 0.32 nA for the previous comparator in the same test.

## Cause

That en device held off the full VIN, drain to source, as a thin 0.13 um device at 85 C.

## Fix

The gate's nmos returns to vs, behind the thick enable foot like every other nmos source of the
block, and the en device is gone: in shutdown the foot alone holds off VIN. The same test gave
0.54 nA at 5 us, and the comp bench, 15 to 20 us after en falls, 0.165 nA at fast_1p32V_85C (0.09 nA
for the previous comparator there, in the same test) and 0.086 nA at fast with VIN 1.08 V. What is
left above the previous cell is junction leakage of the wider input pair.

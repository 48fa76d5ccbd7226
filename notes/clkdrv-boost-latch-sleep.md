# The boost latches drifted in a long shutdown

## Failure

After a few milliseconds of sleep at fast_1p32V_85C the shutdown current rose from about 10 nA to
1.29 uA. The sleep bench (VIN ramped with en low, every other pin static, 40 ms at a 2 us largest
step) gave 1288.6 nA over 30 to 40 ms (`signoff sim` at fast_1p32V_85C, 2026-12-27), with each
boost latch of ar_clkdrv at ya 0.802 V and yb 1.315 V. The shutdown bench had met its row
(68.2 nA), since it averages VIN's current 7 to 9 us after en falls, long before the drift.

The sleep bench first stopped during VIN's ramp ("timestep too small" at 0.54 us with a 2 us
largest step, at 0.81 us with a 10 ns print step, and at 0.54 us with a 100 ns largest step); a
10 ns largest step ran through. VIN's ramp is now written in 100 ns pieces: ngspice takes a short
step after each corner, and the 2 us largest step serves over the rest of the 40 ms.

## Cause

In shutdown the gated rail vg is at 0, so both inputs of each ar_clkdrv_boost (e and eb) are low
and neither side of its cross-coupled sg13_hv pair is driven. The latch starts with ya at vb2
(= VIN in shutdown) and yb low, but yb is held only by the off currents of xpb and xnb, and at
85 C xpb's wins: yb rises over about 5 ms until xpa turns off, ya falls to about 0.8 V, and the
inverter xip/xin of each stage conducts (1.28 uA in the two). b1n and b2n stay high, so no other
node shows it.

## Fix

Each boost stage has a small sg13_hv NMOS (0.3 um by 0.6 um) from yb to vss, gated by enb, so
while en = 0 yb is held low as eb holds it between bursts, and ya stays at vb2. The sleep bench
then gave 6.44 nA over 30 to 40 ms, with ya at 1.32 V and yb at 0.16 uV in both stages (same
run, after the fix). The sleep bench stays as the own row shutdown_current_sleep at the fast
corner. After the fix, at one corner each (`signoff sim`, 2026-12-27): the shutdown bench at fast
gave 68.07 nA (68.2 nA before), the start-up 4.785, 5.187 and 4.735 us at typical, slow and fast
(as before), the stress bench at fast 3.145 V on sg13_hv, 1.522 V on sg13_lv and 3.032 V on
cap_cmim, top_reg at typical a mean of 2.978 V, 55.0 mV of ripple and 99.99 uA.

The efficiency bench's wake at fast then stopped at its 0.2 ns step ("timestep too small" at
0.602 us, as xbo2's latch flipped at the end of a boost window); the same deck without the new
device ran on. The efficiency bench now takes 0.1 ns, as top_reg and the stress bench do (notes on
the efficiency windows).

In the CI run of 2026-12-27 04:13 (clean clone of d6731a2) the sleep bench gave 6.44 nA at fast
and every row held at each corner; the stress deck at typical stopped at its 0.1 ns step in the
run before it and now runs again at 0.07 ns where it stops (sg13_hv 3.08, 3.15 and 3.15 V,
sg13_lv 1.47, 1.29 and 1.52 V, cap_cmim 3.04, 3.07 and 3.03 V at typical, slow and fast).

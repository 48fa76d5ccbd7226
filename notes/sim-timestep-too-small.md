# Whole-circuit transients stop with "timestep too small"

## Failure

top_reg, startup, eff, shutdown, stress and trim at typ_1p20V_27C (schematic) stopped at random
points between 1 and 12 us with "Timestep too small ... trouble with node vref". The same deck
stopped at a different time whenever anything in the netlist changed, even a recompiled copy of
the kit's model with one print statement added.

## Cause

The solution becomes NaN: with `set ngdebug`, ngspice reports "non-convergence, node ck is nan"
for the first node of the list, and every node after it is NaN too. The node named in the error
is only the first one in the list. Runs with one part changed at a time (typical, same stimulus)
narrowed it down:

| change | first stop |
|---|---|
| none (clock driver and pump, cmp from a pulse source) | 17.3 us |
| every rhigh a linear resistor, or every cap_cmim an ideal capacitor, or no level shifter | 3.3 to 5.4 us (top_reg) |
| no pump at all, clock driver only | 6.6 us |
| clock driver without its reservoir capacitor | 0.34 us |
| header as a 1 ohm resistor | none in 100 us |
| header sg13_hv_pmos at 0.8 um instead of 0.4 um | none in 30 us |
| every sg13_hv_pmos at 0.5 um or more (top_reg, eff) | none |
| and every sg13_hv_nmos at 0.6 um (startup at VIN 1.08 V) | none |

Simulator settings only moved the stop: KLU, trap, `maxord=1` or 2, `trtol=1` or 3, `itl4=100`,
`pivrel=1e-2`, `gmin=1e-10`, `rshunt=1e10`, `reltol` from 1e-4 to 1e-2, `abstol=1e-9 vntol=1e-4`,
`cshunt`, and a largest step of 0.5 or 0.7 ns all stopped somewhere. The kit's PSP 103.6 model at
the minimum lengths of sg13_hv (0.4 um PMOS, 0.45 um NMOS) is the part that produces the NaN.

## Fix

No sg13_hv device is drawn at its minimum length: PMOS at 0.5 um (the header at 0.8 um), NMOS at
0.6 um, with the widths scaled to keep each device's resistance. The configuration's [spice]
options are `reltol=3e-3 method=gear rshunt=1e12`. The shunt puts 1 pA/V from every node to
ground. It adds to the shutdown current (a few hundred nodes at up to 3.8 V: at most about 1 nA
against 100 nA), so it makes that figure pessimistic, and to nothing else that the rows measure.

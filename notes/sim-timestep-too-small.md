# Whole-circuit transient stops with "timestep too small"

## Failure

top_reg at typ_1p20V_27C (schematic, options `reltol=3e-3 method=gear`) stopped at 2.90 us with
"Timestep too small ... trouble with node vref", at the first rise of cmp after the `.ic` start.
An earlier whole-circuit run from power-up had stopped the same way at 8.36 us (node vin).

## Cause

Not isolated. The step collapses to 1e-21 s at a fast regenerative edge (the comparator's output
flipping and the clock driver waking), where ngspice names the node with the largest error, not
the one at fault. The same deck to 3.4 us passed with any one of: `method=trap`, `reltol=1e-3`,
`rshunt=1e12`, or `vntol=1e-5 abstol=1e-11`; it failed again with `maxord=2 xmu=0.4`. Run to the
full 8 us, `vntol=1e-5 abstol=1e-11` and `method=trap rshunt=1e12` stopped at 5.5 us (the first
level-shifter edge), while `rshunt=1e12` with gear finished, in 2 min 51 s.

## Fix

The configuration's [spice] options are `reltol=3e-3 method=gear rshunt=1e12`. The shunt puts
1 pA/V from every node to ground. It adds to the shutdown current (a few hundred nodes at up to
3.8 V: at most about 1 nA against 100 nA), so it makes that figure pessimistic, and to nothing
else that the rows measure.

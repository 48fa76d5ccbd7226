# Whole-circuit transients stop with "timestep too small"

## Failure

Whole-circuit benches (top_reg, startup, eff, shutdown, stress, trim) and once the divider bench
stop at random points with "Timestep too small ... trouble with node vref" (or ck, vout). The
first full sign-off run (schematic, 3 corners, 8 trim samples) finished only top_reg, trim and
stress at typical, one trim sample, and the block benches; 16 whole-circuit runs stopped between
0.2 and 30 us. The same deck stops at the same time on every run, and at another time as soon as
anything in the netlist changes.

## Cause

With `set ngdebug`, ngspice reports "non-convergence, node ck is nan": the solution is NaN, and
the node named in the error is only the first of the list. A diagnostic copy of the kit's PSP 103.6
Verilog-A source, compiled with OpenVAF outside the project with a print added whenever a terminal
lies beyond 8 V, showed where it starts: at clock edges and at en and cmp edges, the first Newton
iterates put nodes of the clock driver's inverter chains at tens to thousands of volts, with signs
alternating along the chain. PSP has no voltage limiting, so the gate-tunnelling and junction
currents overflow at such biases and the iterate becomes NaN. Once it has, every retry at a
smaller step fails too, down to 1e-21 s. Most such iterates recover; a fraction do not.

Tried on the failing decks (typical unless stated), each with the first stop it gave:

| change | result |
|---|---|
| options: KLU, trap, `maxord=1` or 2, `trtol=1` or 3, `itl4` 3 to 100, `pivrel=1e-2`, `gmin=1e-10`, `rshunt=1e10`, no `rshunt`, `reltol` 1e-4 to 1e-2, `abstol=1e-9 vntol=1e-4`, `vntol=1e-3`, `cshunt`, `nodedamping`, `newtrunc`, largest step 0.5 or 0.7 ns | every one stops somewhere (0.3 to 12 us) |
| every rhigh as a linear resistor, every cap_cmim as an ideal capacitor, no level shifter | stops at 3.3 to 5.4 us |
| clock driver alone, cmp from a pulse source | stops at 6.6 us |
| the same with its header replaced by 1 ohm, or by an sg13_hv PMOS of 0.8 um | no stop in 100 us and 30 us |
| every sg13_hv PMOS at 0.5 um or more, every sg13_hv NMOS at 0.6 um | top_reg finished at typical; eff, startup, stress and trim still stop at other corners |
| clock edges of 1 ns instead of 0.5 ns | stops at 0.43 us |

## Fix

A largest internal step of 0.1 ns on the .tran line of every whole-circuit transient (top_reg,
eff, startup, shutdown, stress and the trim bench's regulation), as the kit notes found. With it,
every whole-circuit bench finished at every corner in the bench runs of 2026-12-24 (schematic
blocks, pump core extracted once drawn). Cost: about 45 CPU seconds per simulated microsecond, and
it is hardly cheaper at 0.5 ns, because the step is cut at every clock edge anyway.

What finishes where:

| run | step | result |
|---|---|---|
| trim search (test mode), en rising with VIN | 5 ns, 2 ns, 1 ns, 0.5 ns | stopped at 0.19 us, the end of the ramp |
| trim search, en and test rising at 0.3 us after VIN | 5 ns | stopped at 0.32 us, 20 ns after the en edge |
| the same with a train of breakpoints every 50 ps over 0.3 to 0.5 us | 5 ns | finished the 21.7 us search in 6.5 CPU minutes |

ngspice cannot change the largest step within one transient, but a breakpoint train on a source
that drives only its own resistor holds the step near one edge, and costs nothing elsewhere. The
trim bench's search uses it over its wake; in test mode the pump and the doubler are stopped, so
the search's only edges are the clock input chain's. The shutdown bench no longer needs a long
quiet stretch: the gated clock rail, VOUT and the pump's upper nodes are pulled down in shutdown,
so the current settles within a few microseconds and the bench runs 13 us at 0.1 ns.

Ripple against the step, top_reg at typ_1p20V_27C, code 16, 10 uA, pump core extracted:
0.1 ns gave 56.96 mV (mean 3.0124 V), 0.05 ns gave 56.91 mV (mean 3.0127 V): within 0.1 %, so
the 0.1 ns step has converged for the ripple figure (bench runs of 2026-12-24, the 0.05 ns one
run by hand on the same deck, since it needed more than the bench's 30 minutes).

The [[spec]] options stay `reltol=3e-3 method=gear rshunt=1e12`. The shunt puts 1 pA/V from every
node to ground, which adds at most about 1 nA to the shutdown current against 100 nA.

## Later: the start-up deck at VIN 1.20 V

The plots' copy of benches/startup.sp, run at typ_1p20V_27C with VIN at the corner's 1.20 V
instead of the row's 1.08 V (`make plots`, 2026-12-25), stopped with "timestep too small" at
6.0026 us at a 0.1 ns largest step, with the run ending at 8 us and at 10 us alike, and finished at
0.07 ns (3.94 us start-up). The sign-off's startup row runs at VIN 1.08 V, where the deck finishes
at every corner; VIN 1.20 V is not a condition of that row, so no row hides a stop, but the 0.1 ns
step is not a guarantee at every supply.

## Later: the shutdown bench at 0.2 ns

The step sets the cost: at 0.1 ns, 86 to 96 % of the steps of a whole-rail run are the largest one,
with the pump running or not (notes on the breakpoint train's cost). The shutdown bench's figure
is a leakage averaged from 11 to 13 us, 7 us after the shutdown, so it now takes a 0.2 ns largest
step. It finished at typ_1p20V_27C (22.36 nA against 22.26 nA at 0.1 ns, 576 CPU s against 1053 s)
and at fast_1p32V_85C, the row's corner (67.89 nA against 67.8 nA in the CI run, 592 CPU s). The
other whole-rail benches keep 0.1 ns: their figures are peaks and peak to peak, which the kit
notes found moving by 17 to 31 % with the step, or were not tried at 0.2 ns.
